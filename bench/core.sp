Slivet core: filtered core output against die temperature at three supplies

* The core with the blocks that load it. The gain stage's own loop converges slowly from the
* node sets at the cold end, and at dc it loads the core only through its bias input diodes,
* so those two devices stand in for it here; vtemp drives gates only.
.include nodeset_core.spice

xcore vdd 0 vtemp ready ib_gain ib_comp ib_test slivet_core
xgain_bias_a ib_gain ib_gain 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgain_bias_b ib_gain ib_gain 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomp vdd 0 vtrip vtemp ib_comp clr ot slivet_comp
xready ready 0 0 vdd vdd clr sky130_fd_sc_hd__inv_1
xtestbuf vdd 0 vtemp vtemp test ib_test test_en tsel slivet_testbuf
cw_vtemp vtemp 0 40f
cw_ib_gain ib_gain 0 30f
cw_ib_comp ib_comp 0 30f
cw_ib_test ib_test 0 40f
rtester test 0 100k
ctester test 0 50p

vsupply vdd 0 dc {vdd}
vtrip vtrip 0 dc 0.6
vtest_en test_en 0 dc 0
vtsel tsel 0 dc 0

.control
save vtemp
dc temp -40 150 5
wrdata core_nominal.dat v(vtemp)
alter vsupply dc = 1.62
dc temp -40 150 5
wrdata core_low.dat v(vtemp)
alter vsupply dc = 1.98
dc temp -40 150 5
wrdata core_high.dat v(vtemp)
.endc

.end
