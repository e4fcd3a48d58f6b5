Design failures
===============

Each entry is a failure met while bringing the channel up, with its cause and the fix.

Charge amplifier gain short without a boost
   The first folded cascode had 54 to 57 dB of open-loop gain against the 66 dB planned.
   The sg13_lv NMOS keeps gds/Id of 0.3 to 0.5 per volt even at L = 8 um with 0.2 to 0.3 V
   across it, so the fold side set the output resistance. A five-transistor PMOS-input boost
   amplifier now regulates the cascode on the output side, which gives 80 to 83 dB.

Gain read low from the loop-gain drive
   The open-loop gain taken from the VREF_AMP drive of the stability bench came out 14 dB low,
   because that drive also moves the input common mode. The DC gain is now taken with the AC
   drive on VB and VREF_AMP held still.

Read-loop operating point at a rail
   With S_rst open the READ node has no DC path, and ngspice put VOUT at 0.04 to 0.14 V.
   A bench-side 100 MΩ resistor from VOUT to READ fixes the operating point. A 1 GH choke in its
   place did not, because ngspice reaches this operating point only through its transient
   fallback, which does not settle the choke.

Hold resistor noise in the read term
   The 100 MΩ DC path added about 20 uV to the read-loop term below 100 kHz. It is marked
   noiseless, since it stands for no device of the channel.

Leaf included twice
   dp_array was included by a bench and by dp_channel. dp_channel now includes dp_array, and
   benches include only dp_channel.
Cosimulation port wider than 32 bits
   ngspice's Icarus bridge (ivlng) stalls on a port of more than 32 bits, and the controller
   drives 35 analog lines. The wrapper now has one input vector and two output vectors, the
   32 select lines and a 16-bit status word.

Packed arrays in the controller
   Icarus does not take the assignment of one unpacked array to another, which the read queue
   used. The queue and the history are packed two-dimensional arrays.

Cosimulation time step
   With a 20 ps maximum step, a run with the controller stopped with 'timestep too small' at
   the falling SCLK edge of a crossing with TRIGGER high. It runs with steps of 0.1 ns and
   more, so no bench with the controller forces a finer step.
Write bench too slow at a fine step
   The first write deck limited the step to 0.05 ns over 35 crossings and had not finished
   one corner after 18 minutes. It now runs 26 crossings with a 0.2 ns step limit.

Stored samples wrong at a coarse step
   With a 1 ns step limit the stored samples were off by up to 2.2 mV against a 0.05 ns run,
   which showed as a false overshoot at leads of 3 to 4 ns and stopped the time-constant fit.
   The 0.2 ns limit stays within 0.06 mV of the fine run.

SCLK_D too long at the slow corner
   With a 40 um rppd the SCLK_D delay reached 7.7 ns at slow_cold, close to where it would eat
   into the hold of the bottom plate. A 36 um resistor gives 3.53 ns at fast_hot and 7.09 ns
   at slow_cold.

Triggers in consecutive crossings
   The channel stimulus wrote one TRIGGER pulse per crossing, so the pulses of the triggers in
   20 to 23 overlapped and ngspice warned of PWL points out of order. Consecutive triggers are
   now one pulse.

Reads not reset between cells
   The first matching stimulus gave the amplifier 40 ns of reset between reads, and the gain
   spread came out at 20 to 25%. One crossing of reset was still short: after a read at 0.65 V
   the output slews back at about 1.6 V/us and ended 8 mV above the reset level, while the
   first read of each pass, after a long reset, did not. That showed as one cell 1% off in gain.
   A read slot now has two crossings of reset, as the controller gives, and two of transfer.

Operating point of the whole channel
   The operating point converges only through ngspice's transient fallback, after gmin
   stepping fails, and took about 70 s of a channel run. The benches now start from a power-up
   transient (uic) and begin writing after two crossings.

Channel bench simulated twice
   With .meas cards in the deck beside a control block that runs the transient, ngspice ran
   the whole transient a second time, and the Icarus bridge refused to start again, so the run
   ended in an error after the first pass had finished. The power is now measured in the post
   script from the supply current, and the deck has no .meas card.

Per-device noise totals of OSDI devices
   In ngspice's integrated-noise plot the total printed for each PSP (OSDI) device did not
   match the sum of its own sources, and some were 27 times the whole output noise. The noise
   split is now summed from the named sources (idid, igig, flicker and the rest), whose sum
   agrees with onoise_total.

Tail gate filter delayed the bias
   A 210 kΩ and 1.35 pF filter on the MT gate took about 0.3 us to charge from the settle
   bench's zero initial state, so the first read ran on a partial tail and settle_ns reached
   425 ns at slow_hot. The filter gained only 3 uV in the read term and was removed.

Linearity read before the transfer settled
   With the larger amplifier load the linearity bench, which sampled 190 ns into the transfer,
   read 0.9 V about 15 mV low, and its first read came before the amplifier had powered up.
   The bench now reads as the controller does, sampling 3.5 crossings into the transfer, and
   every bench that starts from a power-up transient begins its crossings after six crossings.

Fold branches starved at fast_hot
   The fold sinks carry 11 units of the IBIAS mirror against a tail of 18 units of another, so
   the cascode branches carry only what is left: 3.6 uA at typical, 7 uA at the slow corners
   and 1.5 uA at fast_hot (operating point of dp_amp alone). The amplifier then slews at well
   under 1 V/us, and at fast_hot the read settles in 376 ns and the channel reads 9.7 mV off.
   The sinks need a fixed excess over the half tail, at a cost in noise from the mirror. The
   entry "Fold branches starved at fast_hot, mended" below gives the fix.

First read of a pass off by 3 mV
   With two crossings of reset the matching bench still read the first cell of each pass
   about 3 mV away from the cells that follow a read, in two of eight mismatch samples (gain
   spread 1.15% at worst). The slow amplifier is still moving 190 ns into the transfer, so the
   sample depends on the state that the previous read left. The redesigned amplifier settles
   well before the controller's instant, where the matching bench now reads, and two samples
   on the extracted array gave a gain spread of 0.19 to 0.23%.

Sink reference off its tail replica
   The replica of a pair device that holds the sink reference at the tail's V_SD was first
   drawn as one 37.5 um finger against the pair's 12.5 um fingers. Its V_SG came out 0.19 V
   higher, so the replica tail sat 0.19 V closer to VDD than TAIL and went into triode. At
   slow_cold the sinks then carried less than the half tail and the fold branches were dead.
   The replica now has the pair's finger width, and its node tracks TAIL within 6 mV at every
   corner.

Folded cascode gain short without a boost
   With the sinks tracking the tail, the gain was 45 to 57 dB. FOLD sat at 0.17 V, where the
   sinks are at the edge of triode (gds near 100 uS), and the output cascode had an intrinsic
   gain of only 18 to 22 even at L = 2 um. FOLD now sits at 0.22 V (its bias replica runs at
   the cascode's current density), and a boost on the output cascode alone, whose loop
   crosses at 65 to 110 MHz, gives 58 to 77 dB over the swing.

Read too slow at slow_hot
   With a 13.8 pF output capacitor (C_L near 17 pF with wcs capacitors) and the mirror at W/L 8
   the read loop crossed at 4.7 MHz at slow_hot, a time constant of 34 ns, and the rising read
   ramped at 2.4 V/us for 55 ns and settled in 257 ns. The capacitor is now 12.2 pF, which
   gives 30 ns, and the mirror is at W/L 24, which passes three times the fold current with X
   still above FOLDP. The ramp is 3 V/us (2.7 V/us with the mirror at W/L 8) and the read
   settles in 221 ns.

Operating point at slow_cold by transient fallback
   With the new amplifier the stability and noise decks failed gmin and source stepping at
   slow_cold and fell back to a transient operating point. The nodes that defeat Newton are
   the held top plates of the unselected cells, which float between two off switches and leak
   only femtoamperes at -20 C. Both decks now give every node 1 TOhm to ground
   (.option rshunt=1e12), 10^4 above the READ hold resistor and noiseless, and converge by
   DC methods at every corner.

Bias filter caps delayed the first read
   Caps of 2 pF on VBP and VBNC took 2 to 4 uV off the noise. They also delayed the bias after
   power-up, so at slow_hot the first linearity read started from a reset level 8 mV high, and
   INL came out at 1.87%. The caps were removed, and INL is 0.009% at slow_hot.

Fold branches starved at fast_hot, mended
   The sinks now take their reference from a replica of the tail at its own V_SD plus a fixed
   fold current. The fold branches carry 23.6 to 29.0 uA at the four corners (the least of the
   two, from the stability bench's operating points).

Clock buffer device drawn at two thirds of its width
   The first layout of dp_array drew MN2 of the clock buffer with 2 um instead of 3 um. The
   finger width was taken as w/ng in Tcl, where 3/2 is an integer division. It is now taken
   in floating point, and LVS compares every device size.

Track landing pads too close to the next track
   Via stacks with tall Metal3 pads at the landings on the 0.6 um track pitch came within
   0.08 um of the neighbouring track, and in one place joined EN to ENB in every cell. The
   landings are now single vias, enclosed by the track itself and by the line that comes down
   or up to it.

Delay resistor not recognised
   Magic writes the rppd of the clock buffer without EXTBlock (111/0), so the extraction found
   no resistor and the DLY and SCLK nets did not match. The layout build adds EXTBlock around
   the resistor's poly, 0.18 um wide, after Magic has written the GDS.

READ bus wiring above its estimate
   With READ 0.5 um wide and 0.3 um from its shields, the extracted bus came to 270 fF against
   the 200 fF that the schematic had carried. READ is now 0.3 um wide with 1 um to either
   shield, which gives 146 fF. The shared lines above the rows got an empty track between each
   two of them for the same reason.

Clock and write edges coupled onto READ and the top plates
   The first extraction of dp_array gave 3.05 fF from READ to SCLK, 0.35 fF from READ to each
   top plate, 0.71 fF from each top plate to SCLK and 1.66 fF from VOUT to each bottom plate.
   Writes go on during a read, so every such coupling puts charge on Cf, and 1 fF against a 1 V
   edge is 1 mV at VOUT. The S_r drain came down to READ 0.3 um from the gate via of the SCLK
   device next to it, and the feedback links crossed the shared tracks on Metal4. The top plate
   crossed the same tracks on Metal4, ran beside the SCLK gate drop of the PMOS row, and its risers
   in the NMOS row ran beside the SCLK riser. VOUT ran on Metal5 0.6 um from every bottom plate.

   TOP now has its own track between two VSS lines, one more VSS line parts the references
   from the clocks, and the top plate and the feedback links come down on Metal5 over a VSS plate
   on Metal4 that is tied to those lines. The clocked gates are placed last in both rows. The
   kit's generator centres the contacts of S_r, which left 30 aF between them across the gate,
   so the layout script moves the READ contact to the bottom of its strip and the TOP contact to
   the top, and VSS strips stand beside the READ drop. A VSS line on Metal5 runs between the
   bottom plates and VOUT. READ to SCLK is now below 1 aF, READ to each top plate 10 aF, each
   top plate to SCLK 12 aF, and VOUT no longer couples to the bottom plates. The shields add
   about 80 fF to SCLK, while READ stays at 147 fF.

Write bench operating point on the extracted array
   On the schematic the write bench reached its operating point by gmin stepping, but on the
   extracted array gmin and source stepping both failed and ngspice fell back to a transient,
   because every top plate floats behind off switches at power-up. Nodesets on the TOP nets
   did not help. A 1 TΩ shunt on every node (rshunt) lets gmin stepping converge, and leaks
   too little to move a stored sample within the bench.

Reads of the matching bench 6.6 mV high
   Once the matching bench read at the controller's instant, every read sat about 6.6 mV
   above its ideal value at both levels, with the gain within 0.02% of 0.5. The common shift
   is the charge that the 0.8 kΩ reset switch injects into READ as it opens. It broke the
   bench's own check that reads at 0.9 V land within 3 mV of 0.65 V. With the two-step reset
   the switch that opens last is a 1 um gate in series with a resistor, and the reads now sit
   about 2 mV high (extracted array, typical).

VIN coupled into the read through VB, RTOP and the bottom plates
   On the extracted array every write crossing put a kick of about 0.2 mV on the read output,
   which decayed over 100 ns at slow_hot, and the settle bench gave 1844 ns against 300 ns. VIN
   steps by up to 0.6 V at a crossing, and the extraction gave 35.1 fF from VIN to VB, 29.0 fF
   from VIN to RTOP, 14.7 fF from VIN to each bottom plate and 1.76 fF from VB to each bottom
   plate. VIN ran 0.9 um from VB and from RTOP along the whole row. In the sample switch every
   strip had its contact and vias over its full length and a riser of its own, so VIN and BOT
   metal alternated at the strip pitch from the device up to the tracks. The VB switch was drawn
   the same way, with VB between two BOT strips.

   VIN now has a VSS line on either side, and VIN, VB and RTOP are 0.2 um wide, which lowers
   the coupling where a riser crosses another track. The sample switch and the VB switch have
   short contacts at the strip ends, VIN and VB at the lower end and BOT at the upper end. The
   strips of one net are joined on Metal2 at their end and leave through one riser, and the BOT
   strip of the VB switch is linked on Metal3 to the BOT riser of the sample switch. Risers 6 um
   apart still couple within the extraction's halo, so a VSS line on Metal2 continues the BOT
   riser up to the VSS line below VB, and a VSS fence stands between the VIN and VB contacts.

   VIN to VB is now 0.52 fF, VIN to RTOP 0.86 fF, VIN to each bottom plate 0.76 fF and VB to
   each bottom plate 0.24 fF. VIN's own total fell from 429 fF to 155 fF, and READ stays at
   148 fF. The column is 2.4 um taller, and the read settles in 214 ns at slow_hot.

Read output ramps at fast_hot
   On the extracted array at fast_hot the read output ramped down by about 0.22 mV/us through
   the whole transfer, in both reads of the settle bench, while READ stayed within 50 uV of
   VREF_AMP and every bias node of the amplifier was still. About 228 pA flowed into READ and
   was integrated on Cf. Judged against the read's value 2 us into the transfer, a read 300 ns
   in lay 0.37 to 0.41 mV high, over the 0.2 mV that 0.1% allows.

   The settle deck was run again with a 0 V source in each branch of READ (array, amplifier,
   reset switch), and each suspect was then biased alone at fast_hot in a DC deck. All of it
   is gate current from gates far from READ's 0.45 V:

   .. list-table::
      :header-rows: 1

      * - Source
        - Into READ at fast_hot
      * - selected S_r, 1.5 x 0.2 um, gate at VDD
        - 104 pA
      * - PMOS halves of the reset switch, gates at VDD
        - 46 + 7 pA
      * - input pair, gate at 0.45 V under a 0.76 V tail
        - 32 to 39 pA
      * - total, from the branch currents less the Cf current
        - 228 pA

   The reset switch is now NMOS only. At 0.35 to 0.65 V its PMOS halves conducted almost
   nothing. The narrow switch's resistor sits on the READ side, so no gate touches READ and the
   narrow gate's charge goes to the driven VOUT. S_r is 1 x 0.13 um, with 21 pA of gate
   current and 1.5 to 16 kOhm on. The settle bench then gave 156 ns at fast_hot and 122 ns at
   ff, 1.32 V, -20 C, where it had missed with 482 ns. These figures come from ``signoff sim
   signoff/datpipe.toml settle --corner fast_hot`` and ``signoff sim crossings/datpipe.toml settle
   --corner ff_high_cold``, extracted array with the amplifier and reset switch as schematics.

   With the amplifier on its planned load (160 x 0.2 um pair) the same split gives about
   90 pA at fast_hot: 50 pA from the pair and 39 pA from the array, of which 21 pA is the
   selected S_r. VOUT ramps at 0.088 mV/us, and the following read of the settle bench ends
   0.14 mV from the 2 us reference, inside the 0.2 mV band. The pair's gate current now
   binds. A smaller pair would cut it but raise the noise, which is over its limit already.

Matching reads past the 3 mV check at fast_hot
   In the crossing runs two of the eight matching samples at fast_hot read 0.9 V at 3.3 and
   3.4 mV from 0.65 V, so the bench gave no spread for them. Every read of a sample is shifted
   alike, by the pedestal and the sample's own amplifier offset (-0.7 to +3.2 mV at 0.9 V over
   the eight samples), while the gain of every sample, those two included, lies between 0.4985
   and 0.4992. The bench's check cannot tell that common shift from a read taken too early.
   After the reset switch and S_r changes above, the same eight samples read 0.9 V between
   648.3 and 652.7 mV, within the check, and the samples that had missed moved by about 1 mV.
   We did not split that shift between the three changes.

Input offset of the resized amplifier at the hot corners
   The amplifier on its planned load first had an input offset of -1.3 mV at slow_hot,
   -1.5 mV at fast_hot and -2.8 mV at ff, 1.08 V, 85 C, against -0.6 to +0.1 mV before, and one
   slow_hot matching sample in the crossing runs read 0.9 V 3.2 mV low. The fold sinks run at
   the edge of triode at the hot corners, and the two fold nodes sat 20 to 23 mV apart: the
   boost held FOLDN above V(RN) because its MA1 neared triode against the diode MA3, and FOLDP
   sat under V(RN) because MCN ran at a lower current density than M6. The sink currents then
   differed by 1.2 to 1.7 uA. MA3 and MA4 are now 1 x 1.2 um and MCN 25.5 um, and the offset is
   -1.1 to -0.3 mV at the four corners.

A smaller S_w to cut the pedestal's growth with VDD
   The reads share a pedestal that is higher at fast_hot than at slow_hot by about 2 mV. We
   take it to be mostly the channel charge of S_w, which grows with VDD, but did not split it
   in simulation. With S_w at 2 um in place of 4 um the write time
   constant at slow_cold went from 1.7 to 6.9 ns, over the 4 ns limit, so S_w stays at 4 um.
   The split in the next entry shows that the amplifier's offset made most of that shift.

Matching reads shifted between the hot corners, split and mended
   The split used a shortened copy of the matching deck: the same controller timing, cells 0
   and 1 read at 0.9 V and cell 2 at 0.3 V, 3 us in place of 23.6 us. It was run by hand on the
   netlist that signoff writes, and is not committed. On fast_hot sample 2 it gave the matching
   bench's reads of cells 1 and 2 to within 3 uV. With nominal models it read 0.9 V at 650.83,
   650.25, 649.16 and 650.67 mV at typical, slow_cold, slow_hot and fast_hot. In the crossing
   run the eight fast_hot samples read cell 15 from 2.5 mV under to 2.4 mV over that value.

   .. list-table::
      :header-rows: 1

      * - Part of the shift
        - slow_hot
        - fast_hot
        - How it was found
      * - amplifier input offset, carried 1.5 times (1 + Cs/Cf)
        - -1.06 mV
        - -0.37 mV
        - dp_amp alone with READ tied to VOUT, operating point
      * - top plate step when S_w opens, 0.5 times at the output
        - -6.1 mV
        - -10.8 mV
        - one dp_cell with BOT held at 0.9 V and VREF through 100 Ω and 5 pF

   So the amplifier made 1.0 mV of the 1.5 mV between the two hot corners. S_w alone would make
   2.4 mV, and the gate charge of S_r and the other switches takes back all but about 0.5 mV of
   it. The cause in the amplifier: M6 had a fixed gate (VBNC) and its drain on X, which follows
   VDD (0.38 V at slow_hot, 0.69 V at fast_hot). FOLDP therefore sat 17 mV under FOLDN at
   slow_hot and 4 mV under it at fast_hot. The sinks are in triode there, with 0.22 V on their
   drains against a V_DSAT of 0.24 V, so they turned that gap into up to 1 uA between the
   sides. Tuning MCN moved both corners together and could not close the gap. With M6's gate
   driven by an ideal amplifier that holds FOLDP at V(RN), the offset was 0.00 to -0.32 mV at
   all eight corners.

   Fix: M6 has its own boost amplifier (MA0P to MA4P, 7.6 uA), so both fold nodes follow
   V(RN). The input offset is now -0.11, -0.09, -0.29 and -0.39 mV at the four corners, and
   -0.61 to +0.03 mV at the crossing corners. S_r is 1.25 um wide: its larger gate charge takes
   0.2 to 0.3 mV off every read and centres them. The shortened deck then reads 650.86, 650.58,
   650.27 and 650.38 mV with nominal models, and the eight samples lie 2.15 mV under to
   2.19 mV over 0.65 V at typical, slow_hot and fast_hot.

   Costs: the channel's power rose from 283.5 to 292.7 uW at typical. Input noise rose by 1 to
   2.4% (243.2 against 237.5 uV at fast_hot). The regulated FOLDP passes the sink's noise
   current on to the mirror as it passes the signal, and C_READ is about 2% higher with the
   wider S_r. The new boost's own noise is not the cause: with its mirror at 1 x 2.4 um the
   noise did not move. The settling improved: 148.6 ns at fast_hot and 223.8 ns at slow_hot,
   against 177.2 and 260.9 ns before (``signoff sim signoff/datpipe.toml settle --corner
   fast_hot,slow_hot``).

   In ``make crossings`` all sixteen matching samples then passed the 3 mV check. At 0.9 V they
   read 648.60 to 652.25 mV at slow_hot and 647.76 to 651.87 mV at fast_hot (cell values in
   each run's post.log).

Write time constant of the model read from the bottom plate
   The first model bench took the write time constant from the 10% and 90% points of a bottom
   plate's drop from VDD to VIN and found 0.12 ns at typical, against 0.75 ns from the write
   bench. The bottom plate falls in two stages: S_hold opens with a 0.1 V kick up, the sample
   switch then pulls the plate most of the way in 0.3 ns, and the voltage across Cs settles
   more slowly while the top plate follows S_w. The time constant is now taken from the
   voltage across Cs, from the instants at which its error falls under 50% and 5%, starting
   where the bottom plate is halfway down. It gives 0.65 ns at typical
   (``signoff sim signoff/datpipe.toml model --corner typical``).

Reset of the model bench is not one exponential
   The exponential fit that checks the read's tail stopped the model bench on the reset after
   the first read, which missed an exponential by a factor of 1.5. The wide gate clears Cf in
   crossing 0 and the narrow switch in crossing 1, so the reset has two time constants. The
   reset enters no read value, so its time constant is now taken from the 50% and 5% instants.
   The read's own tail fits one exponential of 20.1 ns within 1% over 20% to 1% of the step.

Model noise spread above its estimate
   The first noise record gave 131 uV rms at the output against an estimate of 106 uV. The
   reads cycled through the sixteen cells, so the per-cell pedestals (74 uV rms) added to the
   spread. Each read is now taken against the mean of its own cell, which gives 107.3 uV.

Icarus and Verilator on the model
   Icarus 13 compiled string case statements in the model's parameter reader and its replay
   testbench but failed on them at run time ("Net arg not a signal"), so both use if and else
   chains. Verilator 5 has no $abs for reals, so the model takes the size of a step by hand.
   $random(seed) gives different sequences in the two simulators, so the model's noise and the
   logic bench's triggers come from their own xorshift32 generators.

Planted fold-current fault not caught by the stability row
   A fold-current source typed at a tenth of its width leaves 2.9 uA in each fold branch, but
   the phase margin stayed at 69.6 deg at typical and 67.9 deg at slow_hot, because the boosted
   cascodes keep the fold poles high. The channel bench at typical catches it: a rising read is
   still moving at 20 mV/us at the ADC instant and the worst read lands 4.07 mV from its ideal
   value. The fault is therefore aimed at the function_typical row.

Controller power over its budget
   The routed controller draws 220 uW at typical in a report_power of the final design with the
   typical Liberty, and 175 uW at slow in the flow's own report, both with OpenSTA's default
   activity. The channel's power budget gives the controller 20 uA, 24 uW. Its 136 flops clock
   in every crossing: 98 uW goes into the flops, 56 uW into the clock tree and 65 uW into the
   logic. Most flops hold the 13-entry history, which shifts every crossing, and the one-hot
   selects. No fix is made yet. It needs clock gating of the registers that change only on a
   trigger or a read (held cells, queue, read sequencer, REJECTS) and a history that does not
   shift, and even then the write pointer and WSEL clock every crossing. The power row holds the
   analog channel alone, 292.7 uW at typical, and is met. The item stands in signoff/pending.

Controller outputs timed against the wrong edge
   The first constraints of the flow timed every controller output 10 ns ahead of the falling
   SCLK edge, where the cells take their samples, and the routed design showed 37 ns of setup
   slack. WSEL must however settle before SCLK_D closes the sample switches, 3.5 ns after the
   rising edge at fast_hot, and the write bench only shows the previous cell untouched with
   WSEL up to 2 ns late. Every output is now required within 1.8 ns of the rising edge, which
   leaves 0.2 ns for the channel's kit buffer. The routed controller meets it with 0.67 ns of
   setup slack at the slow corner (``make flow``).

Bias filter that added its own noise
   A 50 kΩ resistor between the MBP diode and VBP, with 2 pF to VDD, let VBP carry as much noise
   as before: the resistor's own thermal noise, 4kT/R through the filter, matched the diode's at
   1 MHz, and at fast_hot it took 14.6 uV at the input of the reset term (noise bench, groups
   by device). A filter only helps when its resistance is large enough that its own noise falls
   below the source it filters, which for VBP meant 500 kΩ and a microsecond time constant.

Start-up bypass left off by the body effect
   The first start-up path shorted the 500 kΩ VBP filter with a PMOS whose well sat on VDD. With
   its source at VBPD, 0.56 V at slow_hot, the body effect raised its threshold magnitude until
   the switch barely conducted with its gate at 0 V, and VBP lagged VBPD by 40 mV when it opened.
   VBP then crept to its value with a 3 us time constant, and the reset level moved by 3 mV over
   8 us in the start-up bench. With the well on VBPD the switch still dropped 40 mV while the
   diode charged 6.5 pF. The filter went to the boost reference instead (below), where an NMOS at
   0.23 V has 0.5 V of overdrive at every corner. The sensitivity that decided it: from the gate
   of MB2, VOUT moves by 0.19 V/V up to 1 MHz, through RN and both boosts; from the tail's gate,
   by 0.03 to 0.1 V/V.

Start-up timer shorter than the bias
   With a 1 pF timer capacitor, the switch that shorts the boost-reference filter opened 0.6 us
   after power-up at fast_hot, while RN was still falling from 0.69 V (VBP starts at 0 V and MB2
   overdrives RN at first). RNF then crept after RN with the filter's 2 us time constant, the
   reset level drifted by 0.25 mV over 8 us, and the settle bench's reads at fast_hot never
   entered their band. With 2 pF the switch opens 1.3 us (fast_hot) to 2.6 us (slow_hot) after
   power-up, after RN has settled, and RNF steps by at most 1.4 mV when it does.

Capacitors on the boost outputs raised the boost noise
   0.2 pF on VG5 and 0.1 pF on VG6 were meant to narrow the band over which the boost
   amplifiers' noise reaches OUT through the fold-node capacitance. The boost group rose
   instead, from 29.7 to 33.7 uV at slow_hot in the read configuration, as the slower boost
   suppressed less of its own noise inside the read loop's band. They were taken out.

Larger boost devices cost the boost loop its margin
   MA1 and MA2 at 16 x 1 um and MA3 and MA4 at 2 x 2.4 um, four times the gate each, halved the
   boost amplifiers' flicker and took the boost group from 32.6 to 27.8 uV at slow_hot. With a
   20 uA boost tail, the FOLDN boost loop then kept only 44 to 50 deg at slow_hot and fast_hot
   (stability bench), and the fast_hot settle read took 295 ns. The boost devices went back to
   their earlier sizes and the boost tail to 15 uA; the loop keeps 61 to 67 deg.

Reset switch charge noise grows with the load
   The reset switch's charge noise sits above kT/Cf because the amplifier follows the switch's
   noise only as far as gm·R of the reset loop allows against C_L/Cf. Raising C_L from 18.0 to
   23.0 pF (slow_hot) and lengthening the pair to 0.25 um took it from 138.2 to 139.9 uV at
   slow_hot, 1640 uV² above kT/Cf, about as much as the read-loop term lost. C_L was not raised
   further.

VBP capacitor that delayed the first read
   6 pF from VBP to VSS took the input noise at slow_hot from 200.4 to 199.8 uV, but in the
   sign-off run of 1603b4c the first linearity read, 1.2 us after power-up, landed 1.9 mV high at
   slow_hot and the linearity row failed there (0.40% against 0.25%). During the 100 ns supply
   ramp VBP overshoots to about 0.69 V, before MB1 conducts, and MB1 then pulls 8.5 pF back at
   only 4.5 uA; VBP came within 0.5 mV of its value only after 0.97 us. Without the capacitor the
   INL at slow_hot was 0.055%. A start-up branch of four more units of MBP and MB1, switched off
   by the timer, settled VBP by 0.4 us, but switching it off stepped VBP by 13 mV and RN by
   17 mV, and the linearity reads then missed at slow_cold and fast_hot (0.41% and 0.50%). The
   capacitor is 2 pF: the INL is 0.014 to 0.075% and the input noise at slow_hot 200.4 uV.

Settling time doubled by integration error at ff_high_cold
   The crossing record of ea1c731 gave 295.6 ns of settling at ff, 1.32 V and −20 C, against
   192.5 to 237.7 ns at every other corner. The settled output there moves by ±0.05 mV with the
   writes and sits near the edge of the 0.2 mV band, and at ngspice's truncation tolerance of 7
   the read after the opposite extreme landed 0.200 mV from the reference. A run at
   reltol=1e-4 with 1 ns steps lands it 0.116 mV away and settles in 152.0 ns. The settle,
   matching, linearity and droop decks now run at a tolerance of 20, which gives 150.7 ns there
   and comes closer to the reference at typical as well (first simulation-time attempt).

Reset level that remembers the last read at slow_hot
   The crossing runs of 083a59f (matching, eight samples at slow_hot and eight at fast_hot) give
   a gain spread of 0.230 to 0.405% at slow_hot, one sample over the 0.4% limit, where the
   amplifier of c0bb722 gave 0.145 to 0.321%. In every slow_hot sample the first read of the
   0.9 V pass, cell 0, lands 0.74 to 0.87 mV above the median of that pass (0.67 mV above it on
   the mean of the eight samples), and no other read stands out; typical and fast_hot show no
   such read. ngspice's truncation tolerance at 7 or 20 and a run at reltol=1e-4 with 1 ns
   steps give that sample 0.408, 0.405 and 0.406%, and moving the input step to 0.9 V one
   crossing earlier changes no read by 1 uV.

   A run of sample 8 that saved the amplifier's inner nodes (first 14.6 us) shows the cause. The
   reset level just before RTOP rises is the same within 0.04 mV after the power-up reset and
   after every read at 0.35 V, and 0.87 mV lower after a read at 0.65 V, while READ moves by only
   0.016 mV. When the output falls from 0.65 to 0.45 V in the reset, node X rises by about 370 mV
   and MIRN falls by about 200 mV, and VBNC, RN and SD dip by 4 to 5.5 mV and VBP rises by 1.5
   mV; when RTOP rises about 290 ns later, VBNC, RN and SD are still 0.18 to 0.24 mV, VBP 0.06 mV
   and X 0.3 mV from where a read at 0.35 V leaves them. After a read at 0.35 V the same lines
   move by 1 to 1.5 mV, and at RTOP they lie within 0.02 mV (X within 0.12 mV) of where the
   power-up reset leaves them. Every read of the 0.9 V pass but the first follows a read at 0.65
   V, so the first reads 0.87 mV high against the rest. The settle bench does not show it because
   its reference and its read after the opposite extreme both follow a reset that no 0.65 V read
   precedes. The amplifier has not been changed for it yet, and the item stands in
   signoff/pending.

Read memory at both slow corners
   The memory bench, run on the amplifier of f37e796, reads a mid-scale cell 0.72 mV low at
   slow_cold and 0.74 mV low at slow_hot right after a train of 0.9 V reads, against the reads
   after idle and after 0.3 V reads (0.06 and 0.05 mV at typical and fast_hot). One full-scale
   read is enough: after it the reset level sits about 0.76 mV low and grows by under 20 uV over
   the rest of the train. So the memory is not a slow-hot effect alone, and the kick held by the
   filtered boost reference is the path (design review, fourth round, R17). The filtered
   reference and the mirror-side boost were removed for it, and the output cascode's boost now
   takes an unfiltered reference (record in doc/records/memory-f37e796.rst).

Slow-ramp start-up at fast_hot
   With a 10 us supply ramp and IBIAS rising with it, the reset level of the amplifier of
   f37e796 entered its 0.1 mV band 3.06 us after the supply reached its level at fast_hot,
   against 1 us. The power-on timer that shorts the boost reference filter expires before the
   supply settles, so the filtered reference lags and VOUT follows it with a time constant of
   about 2 us. The filter and its timer were removed, and the start-up row is now met with both
   ramps.

Start-up run too short to judge
   A first start-up run of 16 us gave no figure at fast_hot, because the reset level still moved
   by 39 uV over the last 2 us, more than a fifth of its band, so its final value was not known.
   Both power-ups now run for 20 us.

Clock tree built behind every clock gate
   The first controller with kit clock gates drew 84 uW. CTS balanced each gated clock against
   SCLK with delay buffers and dummy loads that clock on every edge (26 uW), and a binary ring
   index switched about 300 nets a crossing through the history multiplexer. CTS now runs on
   SCLK alone with no insertion delay or dummy loads, and the history holds skip counts, so no
   multiplexer reads it.

RSEL late behind a second-level gate
   With the tree built on SCLK alone, one sg13g2_lgcp_1 behind a first-level gate drove all 16
   RSEL flops, and RSEL arrived 0.08 ns past its 1.8 ns window at the slow corner. RSEL has a
   gate of its own on SCLK, and the flow buffers no port, which gave 0.18 ns of slack.

Operand isolation merged away
   ``TRIGGER ? ring_index : 0`` in the RTL, meant to keep the ring index off the history
   multiplexer between triggers, was merged away by synthesis, and the index drove the
   multiplexer through placement buffers on every step. The skip-count history removed the
   multiplexer.

Flop power deck run twice
   The idle-flop deck ran its transient twice, once in batch mode and once from a ``run`` in its
   control block, and printed a second set of failed measures. The ``run`` was removed.

DC gain short again without the boosts
   With both boost loops removed and the cascode gates on a diode line, the DC gain at VOUT =
   0.35 V came to 55 to 61 dB at slow_cold against 60 dB, even with M5 up to 4 x 128 um and W/L
   36 sinks. The kit's NMOS gds hardly falls with length (about 33 uS at L = 4 um and 28 uS at
   8 um at 82 uA), as the first folded cascode had shown. The output cascode keeps one boost,
   fed from the sink replica's drain SD with no filter.

Slow boost after a reset
   A boost at half a unit of MBP driving a 64 um cascode gate let VG5 collapse to 0 V while the
   reset slewed, and it took about 100 ns to recover, which left the slow_hot read after the
   opposite extreme 1.19 mV off. M5 went back to 32 um and the boost tail to 1.5 units.

Sink mirror fingers unequal
   MSR's finger (5.51 um) was wider than the fingers of the sinks (3.77 um), and the sink mirror
   lost 13% of its ratio at slow_cold. MSR now has three fingers of the sinks' width, and MF was
   resized for the fold current.

Read error printed as if not in mV
   The channel bench's read error fell to 0.09 mV, and the sign-off took a figure that far under
   its limit as one that lacks its unit's prefix, which would have left both function rows
   unmeasured. The bench lists read_error_mv in as_printed.

Fold-current fault no longer caught by the channel reads
   With one boost and W/L 37 sinks the slew current is the half tail plus the fold current, so a
   tenth of the fold current leaves the typical reads within 0.15 mV and the stability bench at
   66.9 degrees with 3.1 uA in the fold branches. It lowers the read loop's crossing from 6.6 to
   5.2 MHz, so the slow_hot read does not settle, and the fault now expects the settling row.

Reset level after a full-scale read, without the filtered reference
   The amplifier without the filtered boost reference still reads a mid-scale cell 0.35 mV low
   at slow_hot and 0.14 mV low at slow_cold after a train of 0.9 V reads. Every bias line is back
   within a fraction of a millivolt when RTOP rises. The residue is charge left on Cf: the reset
   after a 0.65 V read slews through most of crossing 0, the mirror side cuts off (FOLDP rises
   toward TAIL and X by 0.3 V), and the narrow switch cannot clear what is left before it opens.
   Fold-node clamps halved it, and stronger clamps gained nothing (doc/attempts/memory-1.rst).
   It stands in signoff/pending.

Offset of 3.3 mV at fast_hot
   With one boost FOLDN follows SD while FOLDP follows VBNC less the cascode's gate-source
   voltage, and at fast_hot the sinks sit 11 to 26 mV out of triode, so the two fold currents
   differ by about 1.4 uA. The channel's offset is 3.3 mV there, the memory bench refuses its
   idle read, and one of two matching samples reads 0.9 V 4.66 mV from 0.65 V, outside the
   bench's check. It stands in signoff/pending.
