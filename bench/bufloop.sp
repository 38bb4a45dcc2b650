Slivet bufloop: test buffer loop gain into the tester load, by injection

.include blocks.spice

vsupply vdd 0 dc {vdd}
vgain vtemp_gain vtemp dc 0
vinject vtemp_buffer vtemp dc 0 ac 1
vtest_en test_en 0 dc {vdd}
vtsel tsel 0 dc 0
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc {vdd}
vtrip0 trip0 0 dc 0
vtrip1 trip1 0 dc 0
vtrip2 trip2 0 dc 0
vtrip3 trip3 0 dc {vdd}

.control
save vtemp_buffer test
ac dec 20 1 100meg
let loop = v(test) / (v(vtemp_buffer) - v(test))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_buffer.dat loop_re loop_im
.endc

.end
