* trip string and tap tree, typed out by scripts/tripdac.py
.subckt slivet_tripdac vdd vss vref vtrip code0 code1 code2 code3

* top end, 12 x 3.256 kohm, above tap15 at 1.0041 V, 145 C
XRtop0 vref top1 vss sky130_fd_pr__res_high_po w=1.41 l=12.91 $ unit segment, near one step
XRtop1 top1 top2 vss sky130_fd_pr__res_high_po w=1.41 l=12.91 $ unit segment, near one step
XRtop2 top2 top3 vss sky130_fd_pr__res_high_po w=1.41 l=12.91 $ unit segment, near one step
XRtop3 top3 top4 vss sky130_fd_pr__res_high_po w=1.41 l=12.91 $ unit segment, near one step
XRtop4 top4 top5 vss sky130_fd_pr__res_high_po w=1.41 l=12.91 $ unit segment, near one step
XRtop5 top5 top6 vss sky130_fd_pr__res_high_po w=1.41 l=12.91 $ unit segment, near one step
XRtop6 top6 top7 vss sky130_fd_pr__res_high_po w=1.41 l=12.91 $ unit segment, near one step
XRtop7 top7 top8 vss sky130_fd_pr__res_high_po w=1.41 l=12.91 $ unit segment, near one step
XRtop8 top8 top9 vss sky130_fd_pr__res_high_po w=1.41 l=12.91 $ unit segment, near one step
XRtop9 top9 top10 vss sky130_fd_pr__res_high_po w=1.41 l=12.91 $ unit segment, near one step
XRtop10 top10 top11 vss sky130_fd_pr__res_high_po w=1.41 l=12.91 $ unit segment, near one step
XRtop11 top11 tap15 vss sky130_fd_pr__res_high_po w=1.41 l=12.91 $ unit segment, near one step

* steps, from each tap to the next one down
XRstep15 tap15 tap14 vss sky130_fd_pr__res_high_po w=1.41 l=12.09 $ tap15 1.0041 V at 145 C
XRstep14 tap14 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=12.19 $ tap14 0.9888 V at 141 C
XRstep13 tap13 tap12 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ tap13 0.9734 V at 137 C
XRstep12 tap12 tap11 vss sky130_fd_pr__res_high_po w=1.41 l=12.41 $ tap12 0.9578 V at 133 C
XRstep11 tap11 tap10 vss sky130_fd_pr__res_high_po w=1.41 l=12.51 $ tap11 0.9421 V at 129 C
XRstep10 tap10 tap9 vss sky130_fd_pr__res_high_po w=1.41 l=12.6 $ tap10 0.9263 V at 125 C
XRstep9 tap9 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=12.67 $ tap9 0.9103 V at 121 C
XRstep8 tap8 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=12.73 $ tap8 0.8943 V at 117 C
XRstep7 tap7 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=12.77 $ tap7 0.8783 V at 113 C
XRstep6 tap6 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=12.8 $ tap6 0.8622 V at 109 C
XRstep5 tap5 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=12.83 $ tap5 0.8460 V at 105 C
XRstep4 tap4 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=12.84 $ tap4 0.8298 V at 101 C
XRstep3 tap3 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=12.85 $ tap3 0.8136 V at 97 C
XRstep2 tap2 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=12.86 $ tap2 0.7974 V at 93 C
XRstep1 tap1 tap0 vss sky130_fd_pr__res_high_po w=1.41 l=12.86 $ tap1 0.7812 V at 89 C

* bottom end, 48 x 3.187 kohm, below tap0 at 0.7650 V, 85 C
XRbottom0 tap0 bottom1 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom1 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom2 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom3 bottom3 bottom4 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom4 bottom4 bottom5 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom5 bottom5 bottom6 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom6 bottom6 bottom7 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom7 bottom7 bottom8 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom8 bottom8 bottom9 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom9 bottom9 bottom10 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom10 bottom10 bottom11 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom11 bottom11 bottom12 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom12 bottom12 bottom13 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom13 bottom13 bottom14 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom14 bottom14 bottom15 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom15 bottom15 bottom16 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom16 bottom16 bottom17 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom17 bottom17 bottom18 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom18 bottom18 bottom19 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom19 bottom19 bottom20 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom20 bottom20 bottom21 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom21 bottom21 bottom22 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom22 bottom22 bottom23 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom23 bottom23 bottom24 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom24 bottom24 bottom25 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom25 bottom25 bottom26 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom26 bottom26 bottom27 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom27 bottom27 bottom28 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom28 bottom28 bottom29 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom29 bottom29 bottom30 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom30 bottom30 bottom31 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom31 bottom31 bottom32 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom32 bottom32 bottom33 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom33 bottom33 bottom34 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom34 bottom34 bottom35 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom35 bottom35 bottom36 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom36 bottom36 bottom37 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom37 bottom37 bottom38 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom38 bottom38 bottom39 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom39 bottom39 bottom40 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom40 bottom40 bottom41 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom41 bottom41 bottom42 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom42 bottom42 bottom43 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom43 bottom43 bottom44 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom44 bottom44 bottom45 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom45 bottom45 bottom46 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom46 bottom46 bottom47 vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step
XRbottom47 bottom47 vss vss sky130_fd_pr__res_high_po w=1.41 l=12.61 $ unit segment, near one step

* code complements
XMinv0p codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static only, vt 0.99 at l 0.5, 27 C keeps leakage low at 150 C
XMinv0n codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only, vt 0.62 at l 0.5, 27 C
XMinv1p codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static only, vt 0.99 at l 0.5, 27 C keeps leakage low at 150 C
XMinv1n codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only, vt 0.62 at l 0.5, 27 C
XMinv2p codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static only, vt 0.99 at l 0.5, 27 C keeps leakage low at 150 C
XMinv2n codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only, vt 0.62 at l 0.5, 27 C
XMinv3p codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static only, vt 0.99 at l 0.5, 27 C keeps leakage low at 150 C
XMinv3n codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only, vt 0.62 at l 0.5, 27 C

* tree level 0
XMn0_0 sel0_0 codeb0 tap0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_0 sel0_0 code0 tap0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_1 sel0_0 code0 tap1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_1 sel0_0 codeb0 tap1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_2 sel0_1 codeb0 tap2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_2 sel0_1 code0 tap2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_3 sel0_1 code0 tap3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_3 sel0_1 codeb0 tap3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_4 sel0_2 codeb0 tap4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_4 sel0_2 code0 tap4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_5 sel0_2 code0 tap5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_5 sel0_2 codeb0 tap5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_6 sel0_3 codeb0 tap6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_6 sel0_3 code0 tap6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_7 sel0_3 code0 tap7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_7 sel0_3 codeb0 tap7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_8 sel0_4 codeb0 tap8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_8 sel0_4 code0 tap8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_9 sel0_4 code0 tap9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_9 sel0_4 codeb0 tap9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_10 sel0_5 codeb0 tap10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_10 sel0_5 code0 tap10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_11 sel0_5 code0 tap11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_11 sel0_5 codeb0 tap11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_12 sel0_6 codeb0 tap12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_12 sel0_6 code0 tap12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_13 sel0_6 code0 tap13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_13 sel0_6 codeb0 tap13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_14 sel0_7 codeb0 tap14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_14 sel0_7 code0 tap14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_15 sel0_7 code0 tap15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_15 sel0_7 codeb0 tap15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C

* tree level 1
XMn1_0 sel1_0 codeb1 sel0_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_0 sel1_0 code1 sel0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_1 sel1_0 code1 sel0_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_1 sel1_0 codeb1 sel0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_2 sel1_1 codeb1 sel0_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_2 sel1_1 code1 sel0_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_3 sel1_1 code1 sel0_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_3 sel1_1 codeb1 sel0_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_4 sel1_2 codeb1 sel0_4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_4 sel1_2 code1 sel0_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_5 sel1_2 code1 sel0_5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_5 sel1_2 codeb1 sel0_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_6 sel1_3 codeb1 sel0_6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_6 sel1_3 code1 sel0_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_7 sel1_3 code1 sel0_7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_7 sel1_3 codeb1 sel0_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C

* tree level 2
XMn2_0 sel2_0 codeb2 sel1_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp2_0 sel2_0 code2 sel1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn2_1 sel2_0 code2 sel1_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp2_1 sel2_0 codeb2 sel1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn2_2 sel2_1 codeb2 sel1_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp2_2 sel2_1 code2 sel1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn2_3 sel2_1 code2 sel1_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp2_3 sel2_1 codeb2 sel1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C

* tree level 3
XMn3_0 vtrip codeb3 sel2_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp3_0 vtrip code3 sel2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn3_1 vtrip code3 sel2_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp3_1 vtrip codeb3 sel2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C

.ends slivet_tripdac
