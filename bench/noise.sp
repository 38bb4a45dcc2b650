Slivet noise: noise at the comparator input, 1 Hz to 1 MHz, estimated from .noise

.include fixture.spice
.include nodeset.spice

vsupply vdd 0 dc {vdd}
vtest_en test_en_drive 0 dc 0
vtsel tsel_drive 0 dc 0
vtrim0 trim0_drive 0 dc 0
vtrim1 trim1_drive 0 dc 0
vtrim2 trim2_drive 0 dc 0
vtrim3 trim3_drive 0 dc 0
vtrim4 trim4_drive 0 dc {vdd}
vtrip0 trip0_drive 0 dc 0
vtrip1 trip1_drive 0 dc 0
vtrip2 trip2_drive 0 dc 0
vtrip3 trip3_drive 0 dc 0

.control
dc temp 22 32 1
let slope = (v(xch.vamp)[10] - v(xch.vamp)[0]) / 10
set slope_text = "$&slope"

alter @vreference[acmag] = 1
noise v(xch.vamp, xch.vtrip) vreference dec 20 1 1meg
setplot noise2
let rms_v = onoise_total
let rms_c = onoise_total / abs($slope_text)
print rms_v rms_c
.endc

.end
