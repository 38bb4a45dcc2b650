* one-point trim as the tester finds it: 27 C, 1.80 V, test mode, TSEL high, TRIM 16
.control
alter vsupply dc = 1.8
alter vtest_en dc = 1.8
alter vtsel dc = 1.8
alter vtrim4 dc = 1.8
dc temp 27 27 1
let trim_reading = v(test)
let trim = 16 - floor((trim_reading - slivet_vamp27) / (0.5 * abs(slivet_slope)) + 0.5)
if trim < 0
  let trim = 0
end
if trim > 31
  let trim = 31
end
echo "trim_reading_v = $&trim_reading"
echo "trim_code = $&trim"

alter vtrim0 dc = vdd_corner * (trim - 2 * floor(trim / 2))
alter vtrim1 dc = vdd_corner * (floor(trim / 2) - 2 * floor(trim / 4))
alter vtrim2 dc = vdd_corner * (floor(trim / 4) - 2 * floor(trim / 8))
alter vtrim3 dc = vdd_corner * (floor(trim / 8) - 2 * floor(trim / 16))
alter vtrim4 dc = vdd_corner * floor(trim / 16)
alter vtest_en dc = 0
alter vtsel dc = 0
alter vsupply dc = vdd_corner
.endc
