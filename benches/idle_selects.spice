* Select lines that the static benches hold low through their 200 ohm drivers: every write select,
* and every read select but cell 0's, which each bench drives itself.
rwsel0 0 wsel0 200
rwsel1 0 wsel1 200
rwsel2 0 wsel2 200
rwsel3 0 wsel3 200
rwsel4 0 wsel4 200
rwsel5 0 wsel5 200
rwsel6 0 wsel6 200
rwsel7 0 wsel7 200
rwsel8 0 wsel8 200
rwsel9 0 wsel9 200
rwsel10 0 wsel10 200
rwsel11 0 wsel11 200
rwsel12 0 wsel12 200
rwsel13 0 wsel13 200
rwsel14 0 wsel14 200
rwsel15 0 wsel15 200
rrsel1 0 rsel1 200
rrsel2 0 rsel2 200
rrsel3 0 rsel3 200
rrsel4 0 rsel4 200
rrsel5 0 rsel5 200
rrsel6 0 rsel6 200
rrsel7 0 rsel7 200
rrsel8 0 rsel8 200
rrsel9 0 rsel9 200
rrsel10 0 rsel10 200
rrsel11 0 rsel11 200
rrsel12 0 rsel12 200
rrsel13 0 rsel13 200
rrsel14 0 rsel14 200
rrsel15 0 rsel15 200
