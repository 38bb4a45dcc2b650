Slivet core: filtered core output against die temperature at three supplies

* core on its own metered supply, vtemp loaded by the gain stage and the test buffer; the
* comparator's bias input is its lvt diode alone, since with the comparator's latch and the
* ready inverter in the deck a plain op at -40 C and 1.62 V landed on a false state
xcore vdd_core 0 vtemp ready ib_gain ib_comp ib_test slivet_core
vcore vdd vdd_core dc 0
xgain vdd 0 vref vtemp vamp ib_gain trim0 trim1 trim2 trim3 trim4 slivet_gain
xcomp_bias ib_comp ib_comp 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtestbuf vdd 0 vtemp vamp test ib_test test_en tsel slivet_testbuf
cw_vtemp vtemp 0 40f
cw_vamp vamp 0 60f
cw_ib_gain ib_gain 0 30f
cw_ib_comp ib_comp 0 30f
cw_ib_test ib_test 0 40f
cw_test test 0 50f
rtester test 0 100k
ctester test 0 50p


vsupply vdd 0 dc {vdd}
vreference vref_source 0 dc {vref}
rreference vref_source vref 100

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

.option itl1=500

.control
save vtemp i(vcore)
alter vsupply dc = 1.8
dc temp 27 27 1
wrdata core_27.dat v(vtemp) i(vcore)

* Each temperature is its own operating point, from a reset circuit: within one dc sweep, or with
* the default 100 newton steps, an op landed on false points (at ff, 70 C and 1.80 V 49 mV high),
* which a transient from there leaves within 50 us.
setplot new
set keep = $curplot
let temps = 10 * vector(20) - 40
foreach supply 1.8 1.62 1.98
  let curve = vector(20)
  let k = 0
  while k < 20
    let point = temps[k]
    reset
    alter vsupply dc = $supply
    dc temp $&point $&point 1
    set done = $curplot
    setplot $keep
    let curve[k] = {$done}.vtemp
    let k = k + 1
  end
  setscale temps
  if $supply = 1.8
    wrdata core_nominal.dat curve
  end
  if $supply = 1.62
    wrdata core_low.dat curve
  end
  if $supply = 1.98
    wrdata core_high.dat curve
  end
end
.endc

.end
