Slivet core: filtered core output against die temperature at three supplies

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
save xch.vtemp
dc temp -40 150 5
wrdata core_nominal.dat v(xch.vtemp)
alter vsupply dc = 1.62
dc temp -40 150 5
wrdata core_low.dat v(xch.vtemp)
alter vsupply dc = 1.98
dc temp -40 150 5
wrdata core_high.dat v(xch.vtemp)
.endc

.end
