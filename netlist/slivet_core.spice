.subckt slivet_core vdd vss vtemp ready ib_gain ib_comp ib_test

* threshold pair
XM1a g g m1_1 vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3 x L8 in series: 1.96 uA is 0.59 uA/um at L8, gm/id 10 (table nfet_01v8 L8), so g sits near 0.73 V
XM1b m1_1 g m1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1c m1_2 g vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_0 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ten W10 L4: 0.028 uA/um, gm/id 24 (table nfet_01v8_lvt L4), weak inversion against m1's moderate
XM2_1 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_2 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_3 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_4 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_5 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_6 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_7 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_8 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_9 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR0 s r1 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 1.31 mohm in all, 32 strips: s near 0.36 V gives 0.28 uA
XR1 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR2 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR3 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR4 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR5 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR6 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR7 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR8 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR9 r9 r10 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR10 r10 r11 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR11 r11 r12 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR12 r12 r13 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR13 r13 r14 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR14 r14 r15 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR15 r15 r16 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR16 r16 r17 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR17 r17 r18 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR18 r18 r19 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR19 r19 r20 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR20 r20 r21 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR21 r21 r22 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR22 r22 r23 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR23 r23 r24 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR24 r24 r25 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR25 r25 r26 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR26 r26 r27 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR27 r27 r28 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR28 r28 r29 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR29 r29 r30 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR30 r30 r31 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR31 r31 vss vss sky130_fd_pr__res_high_po w=0.35 l=40

* cascode on m2's drain
XMc2 pg vcn d2 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 0.0055 uA/um, gm/id 27: its source sits 0.43 V under vcn, so m2 keeps 0.14 V or more

* pmos mirror, cascoded
XPda spd pg pd_1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit: 2 x W6 L20 in series, 0.092 uA/um at L20, gm/id 7 (table pfet_01v8_lvt L20); 240 um2 for about 0.2% of current sigma
XPdb pd_1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPcd pg vcp spd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/id 16 at 0.046 uA/um (table pfet_01v8_lvt L2)
XP1_0_a sp1 pg p1_0__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ eight units: m1's branch carries 8 times m2's current
XP1_0_b p1_0__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1_1_a sp1 pg p1_1__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1_1_b p1_1__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1_2_a sp1 pg p1_2__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1_2_b p1_2__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1_3_a sp1 pg p1_3__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1_3_b p1_3__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1_4_a sp1 pg p1_4__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1_4_b p1_4__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1_5_a sp1 pg p1_5__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1_5_b p1_5__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1_6_a sp1 pg p1_6__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1_6_b p1_6__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1_7_a sp1 pg p1_7__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1_7_b p1_7__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPc1 vcn vcp sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XRx0 vcn rx1 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 93 kohm in four: vcn sits 0.2 V above g, the gate bias of both nmos cascodes
XRx1 rx1 rx2 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRx2 rx2 rx3 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRx3 rx3 g vss sky130_fd_pr__res_high_po w=0.35 l=25

* reference branch and sinks
XPra spr pg pr_1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one unit: reference for the nmos sinks
XPrb pr_1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPcr nr vcp spr vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnr nr nr vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.069 uA/um, gm/id 20 (table nfet_01v8 L8)
XMs3 top nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the reference: 0.12 uA holds the follower in weak inversion and keeps 0.11 V over this sink at ss and -40 C
XMsv vcp nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* two spare units, on vdd, complete the mirror's common-centroid array
XPxa0 vdd pg px0 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPxb0 px0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPxa1 vdd pg px1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPxb1 px1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pmos cascode bias
XPvcpa vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.13 uA in W0.6 L20: vcp leaves the units 0.06 V over vdsat and the diode-side cascode saturated at ff and 150 C

* curvature correction: divider from g and follower
XRd0 g dv1 vss sky130_fd_pr__res_high_po w=0.35 l=37.5 $ 84 strips of 35 kohm, tap at 64: a ratio of 0.762 balances m1's bow against m3's
XRd1 dv1 dv2 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd2 dv2 dv3 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd3 dv3 dv4 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd4 dv4 dv5 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd5 dv5 dv6 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd6 dv6 dv7 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd7 dv7 dv8 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd8 dv8 dv9 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd9 dv9 dv10 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd10 dv10 dv11 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd11 dv11 dv12 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd12 dv12 dv13 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd13 dv13 dv14 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd14 dv14 dv15 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd15 dv15 dv16 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd16 dv16 dv17 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd17 dv17 dv18 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd18 dv18 dv19 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd19 dv19 tap vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd20 tap dv21 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd21 dv21 dv22 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd22 dv22 dv23 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd23 dv23 dv24 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd24 dv24 dv25 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd25 dv25 dv26 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd26 dv26 dv27 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd27 dv27 dv28 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd28 dv28 dv29 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd29 dv29 dv30 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd30 dv30 dv31 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd31 dv31 dv32 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd32 dv32 dv33 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd33 dv33 dv34 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd34 dv34 dv35 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd35 dv35 dv36 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd36 dv36 dv37 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd37 dv37 dv38 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd38 dv38 dv39 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd39 dv39 dv40 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd40 dv40 dv41 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd41 dv41 dv42 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd42 dv42 dv43 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd43 dv43 dv44 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd44 dv44 dv45 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd45 dv45 dv46 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd46 dv46 dv47 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd47 dv47 dv48 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd48 dv48 dv49 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd49 dv49 dv50 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd50 dv50 dv51 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd51 dv51 dv52 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd52 dv52 dv53 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd53 dv53 dv54 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd54 dv54 dv55 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd55 dv55 dv56 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd56 dv56 dv57 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd57 dv57 dv58 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd58 dv58 dv59 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd59 dv59 dv60 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd60 dv60 dv61 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd61 dv61 dv62 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd62 dv62 dv63 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd63 dv63 dv64 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd64 dv64 dv65 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd65 dv65 dv66 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd66 dv66 dv67 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd67 dv67 dv68 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd68 dv68 dv69 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd69 dv69 dv70 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd70 dv70 dv71 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd71 dv71 dv72 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd72 dv72 dv73 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd73 dv73 dv74 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd74 dv74 dv75 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd75 dv75 dv76 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd76 dv76 dv77 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd77 dv77 dv78 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd78 dv78 dv79 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd79 dv79 dv80 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd80 dv80 dv81 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd81 dv81 dv82 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd82 dv82 dv83 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd83 dv83 vss vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XM3_0_a d3 tap top vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ eight W50 L2: 15 nA each, gm/id 27, deep weak inversion; its threshold cancels most of m1's at ss and ff. Its source junctions leak 24 nA at ff and 150 C, which bends the hot end down
XM3_1_a d3 tap top vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM3_2_a d3 tap top vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM3_3_a d3 tap top vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM3_4_a d3 tap top vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM3_5_a d3 tap top vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM3_6_a d3 tap top vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM3_7_a d3 tap top vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMc3 vdd vcn d3 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ gm/id 28 at 0.0024 uA/um (table nfet_01v8_lvt L1): m3 keeps 0.37 V or more

* start-up
XMpua sense vcn mpu_1 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=20 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pull-up off once vcn is up: 8 nA through five L20 at ff and 150 C against 3.3 uA in the cell; on g it drew 39 nA there
XMpub mpu_1 vcn mpu_2 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=20 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMpuc mpu_2 vcn mpu_3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=20 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMpud mpu_3 vcn mpu_4 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=20 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMpue mpu_4 vcn vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=20 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMpd sense g vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds sense low while g is up
XMinj1 pg sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pg and vcp down while the cell is off
XMinj2 vcp sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready
XPrdya rdycap pg rdy_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ five W0.6 L20 in series into 7.2 pF: ready rises 150 us or more after power-up at every corner, when vamp's power-up overshoot has fallen under 1 mV
XPrdyb rdy_1 pg rdy_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPrdyc rdy_2 pg rdy_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPrdyd rdy_3 pg rdy_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPrdye rdy_4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XCrdy rdycap vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XMrdyrst rdycap sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1p rdyb rdycap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1n rdyb rdycap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2p ready rdyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi2n ready rdyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias outputs
XPb_gain0_a sb_gain pg pb_gain0__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four units: 1.1 uA at 27 C
XPb_gain0_b pb_gain0__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_gain1_a sb_gain pg pb_gain1__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_gain1_b pb_gain1__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_gain2_a sb_gain pg pb_gain2__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_gain2_b pb_gain2__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_gain3_a sb_gain pg pb_gain3__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_gain3_b pb_gain3__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPcb_gain ib_gain vcp sb_gain vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XPb_comp0_a sb_comp pg pb_comp0__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_comp0_b pb_comp0__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_comp1_a sb_comp pg pb_comp1__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_comp1_b pb_comp1__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_comp2_a sb_comp pg pb_comp2__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_comp2_b pb_comp2__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_comp3_a sb_comp pg pb_comp3__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_comp3_b pb_comp3__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPcb_comp ib_comp vcp sb_comp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XPb_test0_a sb_test pg pb_test0__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_test0_b pb_test0__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_test1_a sb_test pg pb_test1__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_test1_b pb_test1__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_test2_a sb_test pg pb_test2__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_test2_b pb_test2__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_test3_a sb_test pg pb_test3__1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPb_test3_b pb_test3__1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPcb_test ib_test vcp sb_test vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58

* output filter
XRf0 top f1 vss sky130_fd_pr__res_high_po w=0.35 l=36 $ 200 kohm and 10 pF, 80 kHz
XRf1 f1 f2 vss sky130_fd_pr__res_high_po w=0.35 l=36
XRf2 f2 f3 vss sky130_fd_pr__res_high_po w=0.35 l=36
XRf3 f3 f4 vss sky130_fd_pr__res_high_po w=0.35 l=36
XRf4 f4 f5 vss sky130_fd_pr__res_high_po w=0.35 l=36
XRf5 f5 vtemp vss sky130_fd_pr__res_high_po w=0.35 l=36
XCf0 vtemp vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCf1 vtemp vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCf2 vtemp vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCf3 vtemp vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends slivet_core

