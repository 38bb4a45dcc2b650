.subckt slivet_ota vdd vss inp inn out ib

* bias diode, ib pulled out of it
XMb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 14.1, vsg 0.52 at 50 nA/um, L 4, 27 C

* tail, 4 ib
XMt1 tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 16.9 at 50 nA/um, -40 C: vdsat near 0.07 V against 0.41 V of vsd at ss_cold
XMt2 tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 14.1, gm/gds 250 at 50 nA/um, 27 C
XMt3 tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 14.1 at 50 nA/um
XMt4 tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 14.1 at 50 nA/um

* input pair, 2 ib a side
* regular vt with the well on the tail: an lvt pair runs out of drain room with its gates at 0.05 V at 150 C
XM1a m inn tail tail sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/id 17.4 at 6.25 nA/um, L 4, 27 C; 1280 um2 a side: at 640 um2 the pair alone gave 0.31 mV of offset sigma
XM1b m inn tail tail sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/id 17.4, gm/gds 1313 at 6.25 nA/um
XM1c m inn tail tail sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/id 14.8, vsg 0.71 at 6.25 nA/um, 150 C
XM1d m inn tail tail sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/id 22.0, vsg 1.09 at 6.25 nA/um, -40 C
XM2a x inp tail tail sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/id 17.4 at 6.25 nA/um
XM2b x inp tail tail sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/id 17.4 at 6.25 nA/um
XM2c x inp tail tail sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/id 17.4 at 6.25 nA/um
XM2d x inp tail tail sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/id 17.4 at 6.25 nA/um

* mirror load
XM3a m m vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 22.3, vgs 0.52 at 25 nA/um, L 8, 27 C; 640 um2 a side keeps its share of the offset near 0.2 mV
XM3b m m vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 22.3, gm/gds 276 at 25 nA/um
XM3c m m vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 16.5, vgs 0.43 at 25 nA/um, 150 C
XM3d m m vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 26.3, vgs 0.58 at 25 nA/um, -40 C
XM4a x m vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 22.3 at 25 nA/um
XM4b x m vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 22.3 at 25 nA/um
XM4c x m vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 22.3 at 25 nA/um
XM4d x m vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 22.3 at 25 nA/um

* second stage, 4 ib
* m6 runs at the mirror's current density, so in saturation x rests at the voltage of m and the pair stays balanced
XM6a out x vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 22.3 at 25 nA/um, L 8, 27 C: gm 96 us
XM6b out x vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 22.3, gm/gds 276 at 25 nA/um
XM6c out x vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 22.3 at 25 nA/um
XM6d out x vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 22.3 at 25 nA/um
XM6e out x vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 22.3 at 25 nA/um
XM6f out x vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 22.3 at 25 nA/um
XM6g out x vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 22.3 at 25 nA/um
XM6h out x vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 22.3 at 25 nA/um
XM5a out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 14.1 at 50 nA/um, L 4, 27 C
XM5b out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 11.8 at 50 nA/um, 150 C: vdsat near 0.14 V
XM5c out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 14.1 at 50 nA/um
XM5d out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 14.1 at 50 nA/um

* miller compensation
XRz x cz vss sky130_fd_pr__res_high_po w=0.35 l=39.17 $ 40 kohm, above 1/gm6 (near 10 kohm at all three corners): the zero sits in the left half plane near 0.6 MHz
XCc cz out sky130_fd_pr__cap_mim_m3_1 w=65 l=65 $ 8.5 pf: the large gates that hold the offset down slow the mirror and x, and 5 pf left the follower 43 deg of phase margin

.ends slivet_ota
