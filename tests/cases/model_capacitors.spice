* extracted capacitors of a test array: cell 3 drawn 18.0 um wide
X100 top0 bot0 cap_cmim l=18.2u w=18.2u
X101 top1 bot1 cap_cmim l=18.2u w=18.2u
X102 top2 bot2 cap_cmim l=18.2u w=18.2u
X103 top3 bot3 cap_cmim l=18.2u w=18.0u
X104 top4 bot4 cap_cmim l=18.2u w=18.2u
X105 top5 bot5 cap_cmim l=18.2u w=18.2u
X106 top6 bot6 cap_cmim l=18.2u w=18.2u
X107 top7 bot7 cap_cmim l=18.2u w=18.2u
X108 top8 bot8 cap_cmim l=18.2u w=18.2u
X109 top9 bot9 cap_cmim l=18.2u w=18.2u
X110 top10 bot10 cap_cmim l=18.2u w=18.2u
X111 top11 bot11 cap_cmim l=18.2u w=18.2u
X112 top12 bot12 cap_cmim l=18.2u w=18.2u
X113 top13 bot13 cap_cmim l=18.2u w=18.2u
X114 top14 bot14 cap_cmim l=18.2u w=18.2u
X115 top15 bot15 cap_cmim l=18.2u w=18.2u
X200 READ VOUT cap_cmim l=18.2u w=18.2u
X201 READ VOUT cap_cmim l=18.2u w=18.2u
X202 xclock_dly VSS cap_cmim l=14u w=14u
Cw33 READ top0 1.323e-17
