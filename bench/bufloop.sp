Slivet bufloop: test buffer loop gain into the tester load, by injection

.include blocks.spice

vsupply vdd 0 dc {vdd}
vgain vtemp_gain vtemp dc 0
vinject vtemp_buffer vtemp dc 0 ac 1

* test mode on vtemp, TRIM 16, TRIP 8; the high levels follow the supply
etest_en test_en_drive 0 vdd 0 1
vtsel tsel_drive 0 dc 0
vtrim0 trim0_drive 0 dc 0
vtrim1 trim1_drive 0 dc 0
vtrim2 trim2_drive 0 dc 0
vtrim3 trim3_drive 0 dc 0
etrim4 trim4_drive 0 vdd 0 1
vtrip0 trip0_drive 0 dc 0
vtrip1 trip1_drive 0 dc 0
vtrip2 trip2_drive 0 dc 0
etrip3 trip3_drive 0 vdd 0 1

* the follower's error input is in against sense, and sense is the pad itself, so
* test over the difference is the open-loop gain; the mux's pole stays outside it
.control
save xtestbuf.in test
ac dec 20 1 100meg
let loop = v(test) / (v(xtestbuf.in) - v(test))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_buffer.dat loop_re loop_im
.endc

.end
