.subckt slivet_comp vdd vss inp inn ib clr out

* bias mirror from ib
XMbias ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/id 19.9, vgs 0.48 at 2.5e-7 A/um (l 2, 27 C)
XMsink pbias ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of bias, 1 uA into pbias
XMpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/id 11.5, vsg 0.60 at 2.5e-7 A/um (l 2, 27 C)
XMtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA tail, gm/gds 140 at 2.5e-7 A/um (l 2, 27 C)
XMsource second pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA second stage, same density as pbias

* input pair
* wells go to vdd, not to the tail: with wells on the tail the pair's vsg falls below 0.1 V at ff and 145 C and its drains
* leave saturation below 0.37 V common mode; the body effect lifts the tail enough to reach 0.2 V
XMp0 left inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weak inversion, gm/id 17.6 at 2.8e-8 A/um (l 1, 27 C), 16.2 at 9.2e-9 (150 C)
XMp1 left inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair unit
XMp2 left inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair unit
XMp3 left inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair unit
XMn0 right inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair unit
XMn1 right inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair unit
XMn2 right inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair unit
XMn3 right inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair unit

* release units, switched onto the inn side while tripped
* four units against seven offset the release by n ut ln(7/4), about 32 mV at 110 C, ten degrees of vamp near
* the middle of the trip range
XMx0 extra inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair unit
XMx1 extra inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair unit
XMx2 extra inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair unit
XMhold extra trip right vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, vt 0.73 at l 0.15, 27 C; vgs above 0.95 V when on

* mirror load and second stage
XMloadr right right vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/id 22.1, vgs 0.45 at 1.25e-7 A/um (l 2, 27 C)
XMloadl left right vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of loadr
* two units carry the whole tail current, so left trips where right sits
XMgain0 second left vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25e-7 A/um like loadr at the trip point
XMgain1 second left vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25e-7 A/um like loadr at the trip point

* logic: trip = second and not clr
XMinvp secondb second vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vt 1.03 at l 1, 27 C; long to limit crowbar while second is slow
XMinvn secondb second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vt 0.59 at l 1, 27 C; long like invp
XMnorp0 stack clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, vt 0.73 at l 0.15, 27 C
XMnorp1 trip secondb stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, vt 0.73 at l 0.15, 27 C
XMnorn0 trip clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, vt 0.73 at l 0.15, 27 C
XMnorn1 trip secondb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, vt 0.73 at l 0.15, 27 C

* output driver, 120 fF
XMbufp tripb trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, vt 0.73 at l 0.15, 27 C
XMbufn tripb trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, vt 0.73 at l 0.15, 27 C
XMoutp out tripb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfet twice the nfet; 10-90 % edges about 1.5 ns into 120 fF
XMoutn out tripb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet twice the nfet; 10-90 % edges about 1.5 ns into 120 fF
.ends slivet_comp
