Slivet core: filtered core output against die temperature at three supplies

* core on its own metered supply, loaded as in slivet_channel
xcore vdd_core 0 vtemp ready ib_gain ib_comp ib_test slivet_core
vcore vdd vdd_core dc 0
xgain vdd 0 vref vtemp vamp ib_gain trim0 trim1 trim2 trim3 trim4 slivet_gain
xcomp vdd 0 vamp vtrip ib_comp clr 0 ot slivet_comp
xready ready 0 0 vdd vdd clr sky130_fd_sc_hd__inv_1
xtestbuf vdd 0 vtemp vamp test ib_test test_en tsel slivet_testbuf
cw_vtemp vtemp 0 40f
cw_vamp vamp 0 60f
cw_ib_gain ib_gain 0 30f
cw_ib_comp ib_comp 0 30f
cw_ib_test ib_test 0 40f
cw_clr clr 0 10f
cw_ot ot 0 20f
cw_test test 0 50f
rtester test 0 100k
ctester test 0 50p
cot ot 0 100f

* the test buffer's mux node floats while test is off, and a plain op then lands on a false
* high-current solution of the whole circuit at some temperatures; 1 gohm gives it a dc path
rfloat xtestbuf.in 0 1g

vsupply vdd 0 dc {vdd}
vreference vref_source 0 dc {vref}
rreference vref_source vref 100
vtrip vtrip 0 dc 0.6

* TRIM 16, test mode off; the high bit follows the supply
etrim4 trim4_drive 0 vdd 0 1
rtrim4 trim4_drive trim4 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtest_en test_en 0 1k
rtsel tsel 0 1k

.csparam vdd_corner = {vdd}

.control
save vtemp i(vcore)
alter vsupply dc = 1.8
dc temp 27 27 1
wrdata core_27.dat v(vtemp) i(vcore)
dc temp -40 150 10
wrdata core_nominal.dat v(vtemp)
alter vsupply dc = 1.62
dc temp -40 150 10
wrdata core_low.dat v(vtemp)
alter vsupply dc = 1.98
dc temp -40 150 10
wrdata core_high.dat v(vtemp)
.endc

.end
