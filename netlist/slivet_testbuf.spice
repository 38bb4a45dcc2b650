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
XMt2p seltempb seltemp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static only
XMt2n seltempb seltemp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only
XMa1pa aa enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nor2 stack, doubled width
XMa1pb selamp tselb aa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nor2 stack, doubled width
XMa1na selamp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only
XMa1nb selamp tselb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only
XMa2p selampb selamp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static only
XMa2n selampb selamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only

* input mux
* both gates open while test_en is low, so vtemp sees only junction and subthreshold leakage in normal operation
XMmtn vtemp seltemp in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only, vt 0.62 at l 0.5, 27 C
XMmtp vtemp seltempb in vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vtemp 1.0 v at 1.62 v; l 1 at 150 C: 2.0 na/um at vsg 0
XMman vamp selamp in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only, vt 0.62 at l 0.5, 27 C
XMmap vamp selampb in vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 1 at 150 C: 2.0 na/um at vsg 0

* sense taken at the pad on its own wire, so the output path sits inside the loop
Xamp vdd vss in test test ib test_en enb slivet_testbuf_amp

.ends slivet_testbuf

.subckt slivet_testbuf_amp vdd vss in sense out ib en enb

* bias input and shutdown
XMsw ib en nb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens ib when off; vgs 0.95 v at ss -40 C
XMnboff nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only
XMpboff pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only
XMxoff x en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only, standard vt so it does not load x at 150 C
XMib nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ l 4, 27 C: gm/id 20.1 at 0.126 ua/um; 1 ua in 8 um

* bias branches
XMnp pb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with the ib diode, gm/id 20.1
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ l 4, 27 C: gm/id 15.0 at 0.035, 9.9 at 0.175 ua/um; 1 ua in 16 um gives 13
XMnpc pc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the ib diode, 0.5 ua
XMpc pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 4, 27 C: gm/id 5.0 at 1.13 ua/um; 20x the cascode density leaves 0.2 v on the top sources
XMpnc nc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of pb, 0.5 ua
XMnc nc nc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 8, 27 C: gm/id 5.0 at 2.16, 10.0 at 0.58 ua/um; 1.2 ua/um leaves 0.2 v on the bottom mirror

* input pair
XMtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the ib diode; gm/id 20.1 saturates near 0.1 v
XMinp fr in tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ l 4, -40 C: vt 0.49, gm/id 19.8 at 0.255 ua/um; at 5 na/um vgs stays near 0.45 v for vtemp 0.55 v at ss
XMinn fl sense tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches XMinp

* folded cascode
* the diode side of the bottom mirror is on the left, so in drives x down and out up
XMtopl fl pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirrors XMpb, 1 ua; l 4 for ro, gm/gds 243 at gm/id 15
XMtopr fr pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirrors XMpb, 1 ua
XMcpl m pc fl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ l 2, 27 C: gm/id 15.2 at 0.077 ua/um, gm/gds 129; 0.8 ua in 8 um
XMcpr x pc fr vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMcpl
XMcnl m nc bl vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ l 2, 27 C: gm/id 20.2 at 0.24 ua/um, gm/gds 171; 0.1 ua/um
XMcnr x nc br vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMcnl
XMbotl bl m vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l 4, 27 C: gm/id 15.1 at 0.43, 20.1 at 0.126 ua/um; 0.8 ua in 4 um gives 18
XMbotr br m vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMbotl

* output stage
* the header, not the lvt device, holds TEST off: a standard vt pmos leaks about 1 na at ff 150 C where the lvt one leaks tens
XMhead hs enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ l 1, 150 C: 0.4 na/um at vsg 0.46 v, far less at 0; triode at 15 ua
XMout out x hs vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l 1: gm/id 10.1 at 0.83, 5.0 at 5.15 ua/um; 3 ua/um keeps vsg above 0.43 v at 150 C (vt 0.245)
XMsink1 out nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with the ib diode, gm/id 20.1
XMsink2 out nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with the ib diode
XMsink3 out nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with the ib diode
XMsink4 out nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with the ib diode

* miller compensation
XRz x cz vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 41 kohm, zero into the left half plane
XCc cz out sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6.1 pf; 7.2 pf slows enable at ff 150 C, 5 pf leaves 52 deg at ss
.ends slivet_testbuf_amp
