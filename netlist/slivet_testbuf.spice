.subckt slivet_testbuf vdd vss vtemp vamp test ib test_en tsel

* enable and select logic
XMi1p enb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static only
XMi1n enb test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only, vt 0.62 at l 0.5, 27 C
XMi2p tselb tsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static only
XMi2n tselb tsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only
XMt1pa ta enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nor2 stack, doubled width
XMt1pb seltemp tsel ta vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nor2 stack, doubled width
XMt1na seltemp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only
XMt1nb seltemp tsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only
XMa1pa aa enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nor2 stack, doubled width
XMa1pb selamp tselb aa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nor2 stack, doubled width
XMa1na selamp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only
XMa1nb selamp tselb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only

* input mux
* nmos switches only: each drain junction on vtemp leaks about 40 pA at ff 150 C, and 1 nA moves vtemp 0.2 mV
* through its 200 kohm filter; a pmos beside XMman would add little, as only gates follow the mux
XMmt vtemp seltemp in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest junction; vgs at least 1.3 V up to 0.32 V
XMman vamp selamp in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; 115 kohm at 0.75 V, ss -40 C, 1.62 V
XMinoff in enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds in at vss while off: left floating, a plain op of the channel could land on a false state

* sense taken at the pad on its own wire, so the output path sits inside the loop
Xamp vdd vss in test test ib test_en enb slivet_testbuf_amp

.ends slivet_testbuf

.subckt slivet_testbuf_amp vdd vss in sense out ib en enb

* bias input and shutdown
XMsw ib en nb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens ib when off; at most 6 mV across it
XMnboff nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only
XMpboff pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only
XMxoff x en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only, standard vt so it does not load x at 150 C
XMib nb nb vss vss sky130_fd_pr__nfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ l 8, 27 C: gm/id 22.3 at 21 nA/um; low density so the fold sinks match

* bias branches
XMnp pb nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half the ib diode, 0.5 uA
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ l 4, 27 C: gm/id 15.2 at 62 nA/um
XMnpc pc nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half the ib diode, 0.5 uA
XMpc pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ l 4, 27 C: gm/id 8.0 at 0.33 uA/um; leaves 0.15 to 0.31 V on the top mirror
XMpnc nc pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of pb, 0.5 uA
XMnc nc nc vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l 8, 27 C: gm/id 10.5 at 0.52 uA/um; fold nodes at 0.12 to 0.25 V

* input pair
* wells go to vdd: the body effect lifts the tail enough to keep the drains saturated at 0.1 V in, ff 150 C
XMtail tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four times pb, 2 uA; 65 mV over vdsat at 0.75 V in, ss -40 C, 1.62 V
XMinp fr in tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ lvt for 0.75 V in at 1.62 V; l 8, 27 C: gm/id 17.4 at 6.4 nA/um; area for offset
XMinn fl sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ matches XMinp

* folded cascode
* the top mirror is standard vt: an lvt mirror's vsg fell to 0.15 V at ff 150 C, too little for it and its cascode
XMbotl fl nb vss vss sky130_fd_pr__nfet_01v8 w=60 l=8 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 1.25 uA at the ib diode's density; 480 um2 for matching
XMbotr fr nb vss vss sky130_fd_pr__nfet_01v8 w=60 l=8 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches XMbotl
XMcnl m nc fl vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l 1, 27 C: gm/id 23.3 at 62 nA/um
XMcnr x nc fr vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMcnl
XMcpl m pc tl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l 1, 27 C: gm/id 16.5 at 64 nA/um
XMcpr x pc tr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMcpl
XMtopl tl m vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ l 8, 27 C: gm/id 16.7 at 16 nA/um; vsg 0.84 V at 150 C
XMtopr tr m vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMtopl

* output stage
* the header, not the lvt device, holds TEST off: a standard vt pmos leaks about 1 nA at ff 150 C where the lvt one leaks tens
XMhead hs enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ triode when on, under 20 mV across it
XMout out x hs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l 1, 27 C: gm/id 7.4 at 2 uA/um; dense, so x stays low enough for XMcpr at ff 150 C
XMsink1 out nb vss vss sky130_fd_pr__nfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ copy of the ib diode, 1 uA; saturated down to 0.1 V
XMsink2 out nb vss vss sky130_fd_pr__nfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ copy of the ib diode, 1 uA

* miller compensation
XRz1 x rz1 vss sky130_fd_pr__res_high_po w=0.35 l=49.21 $ 50 kohm; three place the zero near the load pole
XRz2 rz1 rz2 vss sky130_fd_pr__res_high_po w=0.35 l=49.21 $ 50 kohm
XRz3 rz2 cz vss sky130_fd_pr__res_high_po w=0.35 l=49.21 $ 50 kohm
XCc1 cz out sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF; with XCc2, unity gain 50 to 500 kHz
XCc2 cz out sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF
.ends slivet_testbuf_amp
