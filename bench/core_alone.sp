Slivet core alone: filtered core output against die temperature at three supplies

* bias outputs into diode loads like the blocks' bias inputs, vtemp into the gain stage's input
xcore vdd_core 0 vtemp ready ib_gain ib_comp ib_test slivet_core
xload_gain ib_gain ib_gain 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_comp ib_comp ib_comp 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_test ib_test ib_test 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cload vtemp 0 1p

vsupply vdd 0 dc {vdd}
vcore vdd vdd_core dc 0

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
