Slivet startup: core current and start-up share after a supply ramp

.include fixture.spice

.csparam ramp = {ramp}
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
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

.control
save @m.xch.xcore.xm1c.msky130_fd_pr__nfet_01v8[id]
save @m.xch.xcore.xm2_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xch.xcore.xm2_1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xch.xcore.xm2_2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xch.xcore.xm2_3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xch.xcore.xm2_4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xch.xcore.xm2_5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xch.xcore.xm2_6.msky130_fd_pr__nfet_01v8_lvt[id] @m.xch.xcore.xm2_7.msky130_fd_pr__nfet_01v8_lvt[id] @m.xch.xcore.xm2_8.msky130_fd_pr__nfet_01v8_lvt[id] @m.xch.xcore.xm2_9.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xch.xcore.xmpua.msky130_fd_pr__pfet_01v8[id]
save @m.xch.xcore.xminj1.msky130_fd_pr__nfet_01v8[id] @m.xch.xcore.xminj2.msky130_fd_pr__nfet_01v8[id]
let settle = 300u
let tend = ramp + settle
let tmax = tend / 500
tran $&tmax $&tend
let branch = @m.xch.xcore.xm2_0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xch.xcore.xm2_1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xch.xcore.xm2_2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xch.xcore.xm2_3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xch.xcore.xm2_4.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xch.xcore.xm2_5.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xch.xcore.xm2_6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xch.xcore.xm2_7.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xch.xcore.xm2_8.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xch.xcore.xm2_9.msky130_fd_pr__nfet_01v8_lvt[id]
let cell = @m.xch.xcore.xm1c.msky130_fd_pr__nfet_01v8[id] + branch
let helper = abs(@m.xch.xcore.xmpua.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xch.xcore.xminj1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xch.xcore.xminj2.msky130_fd_pr__nfet_01v8[id])
let from = tend - 50u
meas tran cell_a avg cell from=$&from to=$&tend
meas tran helper_a avg helper from=$&from to=$&tend
let core_ua = cell_a * 1e6
let share_pct = 100 * helper_a / cell_a
print core_ua share_pct
.endc

.end
