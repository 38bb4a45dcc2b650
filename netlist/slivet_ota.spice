.subckt slivet_ota vdd vss inp inn out ib en

* enable
XMeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static only, vt 0.99 at l 0.5, 27 C
XMeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only, vt 0.62 at l 0.5, 27 C
XMbiassw ib en nbias vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 21.7, vgs 0.50 at 0.5 uA/um: drops a few mV with en high
XMbiasoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only, vt 0.62 at l 0.5, 27 C
XMstageoff x en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only, vt 0.99 at l 0.5 keeps leakage low at 150 C

* bias diode, two units
XMb1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.6, gm/gds 286 at 0.25 uA/um, vgs 0.62
XMb2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.6, gm/gds 286 at 0.25 uA/um, vgs 0.62

* tail, ib
XMt1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.6 at 0.25 uA/um, so vdsat near 0.1 V; the tail keeps 0.24 V at vcm 0.62, ff 150 C
XMt2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.6, gm/gds 286 at 0.25 uA/um

* input pair, ib/2 each
XM1 x inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/id 22.2, gm/gds 191 at 0.06 uA/um; 32 um2 cuts the 3.3 mV offset sigma that w 4 l 2 gave
XM2 m inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/id 22.2, gm/gds 191, vgs 0.43 at 0.06 uA/um

* mirror load
XM3 m m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/id 6.8, gm/gds 186, vsg 0.76 at 0.5 uA/um; strong enough that m4 keeps vsd near 0.3 V at ff 150 C
XM4 x m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/id 6.8, gm/gds 186 at 0.5 uA/um (120 at 150 C)

* second stage, 4 ib
* m6 is built from copies of m4 and not one wide device, because the narrow-width shift of vt alone gave 1.4 mV of offset at 150 C
XM6a out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight copies of m4 at the same 0.5 uA/um: gm/id 6.8, gm 27 us
XM6b out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/id 6.8 at 0.5 uA/um
XM6c out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/id 6.8 at 0.5 uA/um
XM6d out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/id 6.8 at 0.5 uA/um
XM6e out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/id 6.8 at 0.5 uA/um
XM6f out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/id 6.8 at 0.5 uA/um
XM6g out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/id 6.8 at 0.5 uA/um
XM6h out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/id 6.8 at 0.5 uA/um
XM7a out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.6, gm/gds 286 at 0.25 uA/um; sinks 1.3 uA at 150 C
XM7b out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.6 at 0.25 uA/um
XM7c out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.6 at 0.25 uA/um
XM7d out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.6 at 0.25 uA/um
XM7e out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.6 at 0.25 uA/um
XM7f out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.6 at 0.25 uA/um
XM7g out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.6 at 0.25 uA/um
XM7h out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.6 at 0.25 uA/um

* miller compensation
XRz x cz vss sky130_fd_pr__res_high_po w=0.35 l=39.17 $ 40 kohm, near 1/gm6 at 27 C (37 kohm from gm/id 6.8 at 4 uA) so the zero sits far out
XCc cz out sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pf: gbw near gm1/cc = 11 us / 0.6 pf, 2.9 MHz

.ends slivet_ota
