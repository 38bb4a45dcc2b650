Slivet trip: rising and falling trip temperature of every code after the 27 C trim

.include fixture.spice

vsupply vdd 0 dc {vdd}
vtest_en test_en_drive 0 dc 0
vtsel tsel_drive 0 dc 0
vtrim0 trim0_drive 0 dc 0
vtrim1 trim1_drive 0 dc 0
vtrim2 trim2_drive 0 dc 0
vtrim3 trim3_drive 0 dc 0
vtrim4 trim4_drive 0 dc 0
vtrip0 trip0_drive 0 dc 0
vtrip1 trip1_drive 0 dc 0
vtrip2 trip2_drive 0 dc 0
vtrip3 trip3_drive 0 dc 0

.include trim.spice

* heat from well below release to above the trip, then cool back
.control
save v(ot)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vtrip0 dc = vdd_corner * ($code - 2 * floor($code / 2))
  alter vtrip1 dc = vdd_corner * (floor($code / 2) - 2 * floor($code / 4))
  alter vtrip2 dc = vdd_corner * (floor($code / 4) - 2 * floor($code / 8))
  alter vtrip3 dc = vdd_corner * floor($code / 8)
  let cold = 69 + 4 * $code
  let hot = 93 + 4 * $code
  dc temp $&cold $&hot 0.1
  wrdata trip_rise{$code}.dat v(ot)
  dc temp $&hot $&cold -0.1
  wrdata trip_fall{$code}.dat v(ot)
end
.endc

.end
