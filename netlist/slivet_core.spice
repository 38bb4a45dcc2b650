.subckt slivet_core vdd vss vtemp ready ib_gain ib_comp ib_test

* threshold pair, both in the L 8..20 um, W 7 um bins
XM1a d1 g m1b vss sky130_fd_pr__nfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ stack of 3 x L14: 2 uA at vov 0.33 (table L8 W7: 7.9 uA at vgs 0.80, scaled by L 8/42)
XM1b m1b g m1c vss sky130_fd_pr__nfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM1c m1c g vss vss sky130_fd_pr__nfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2a d2 g m2b vss sky130_fd_pr__nfet_01v8_lvt w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5 x L14 and 1 x L7: beta 0.55 of m1 puts x near 3.3 at 27 C, corner shift about 3 mV
XM2b m2b g m2c vss sky130_fd_pr__nfet_01v8_lvt w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2c m2c g m2d vss sky130_fd_pr__nfet_01v8_lvt w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2d m2d g m2e vss sky130_fd_pr__nfet_01v8_lvt w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2e m2e g m2f vss sky130_fd_pr__nfet_01v8_lvt w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2f m2f g vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58

* nmos cascodes
XMc1 g vcn d1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ vov about 0.1 at 2.2 uA (table L8 W7: 2 uA at vov 0.12), low vgs keeps d1 high
XMc2 pg vcn d2 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58

* pmos mirror, lvt diode on the m2 branch
XP2a sp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 x W8/L8 per side: vov about 0.24 at 2.2 uA (table L8 W7: 2.1 uA at vsg 0.80); a larger vsg keeps pc2 saturated at ff and 150 C
XP2b sp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2c sp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2d sp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPc2 pg vcp sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ L2 for the supply shift, vsg near vt
XP1a sp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1b sp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1c sp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1d sp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPc1 g vcp sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* nmos cascode bias, d1 and d2 settle near vt of nfet_01v8 plus 0.08
XPn1 sn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two mirror units, 1.1 uA
XPn2 sn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPcn vcn vcp sn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbna vcn vcn nb vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ half of mc at half the current, same vgs
XMbnb nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ vov 0.08 at 1 uA (table lvt L8 W7: 0.97 uA at vgs 0.50), lvt keeps d2 low enough for mc2 at -40 C and 1.62 V

* pmos cascode bias
XMbps vcp g vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 uA from the cell's gate voltage
XPbp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ vov about 0.5 at 1.4 uA (table L8 W7: 1 uA at vsg 0.70), puts about 0.2 V across the mirror and keeps pc2 out of triode at 150 C

* bias outputs, 1.1 uA each
XPga sg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPgb sg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPcg ib_gain vcp sg vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPca sc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPcb sc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPcc ib_comp vcp sc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPta st pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPtb st pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPct ib_test vcp st vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* high-vt pull-up, off once the cell's gate is up; ten L20 in series hold it under 1% of the cell current at ff and 150 C
XMpu1 pu1 g vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=20 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W0.42 at L20 has a negative pclm at ss
XMpu2 pu2 g pu1 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=20 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMpu3 pu3 g pu2 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=20 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMpu4 pu4 g pu3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=20 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMpu5 pu5 g pu4 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=20 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMpu6 pu6 g pu5 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=20 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMpu7 pu7 g pu6 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=20 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMpu8 pu8 g pu7 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=20 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMpu9 pu9 g pu8 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=20 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMpu10 sense g pu9 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=20 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMpd sense g vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinj1 pg sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinj2 vcp sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready, a 1.8 pF ramp from a 35 nA copy
XMrdy rdycap pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCrdy rdycap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMrdyrst rdycap sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1p rdyb rdycap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1n rdyb rdycap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2p ready rdyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi2n ready rdyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output filter, 200 kohm and 10 pF
XRf1 g f1 vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRf2 f1 f2 vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRf3 f2 f3 vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRf4 f3 vtemp vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XCf1 vtemp vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCf2 vtemp vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCf3 vtemp vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCf4 vtemp vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends slivet_core
