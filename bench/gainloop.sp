Slivet gainloop: loop gains of the gain stage and of the trim follower, by injection

.include blocks.spice

vsupply vdd 0 dc {vdd}
vinject vtemp_gain vtemp dc 0 ac 0
vbuffer vtemp_buffer vtemp dc 0
vtest_en test_en 0 dc 0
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
save vtemp_gain xgain.fb xgain.tap xgain.vofs

* gain stage: ac in the vtemp wire
alter @vinject[acmag] = 1
ac dec 20 1 100meg
let loop = v(xgain.fb) / (v(vtemp_gain) - v(xgain.fb))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_amplifier.dat loop_re loop_im

* trim follower: ac on the reference
alter @vinject[acmag] = 0
alter @vreference[acmag] = 1
ac dec 20 1 100meg
let loop = v(xgain.vofs) / (v(xgain.tap) - v(xgain.vofs))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_follower.dat loop_re loop_im
.endc

.end
