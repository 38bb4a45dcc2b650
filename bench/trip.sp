Slivet trip: rising and falling trip temperature of each code after the 27 C trim

.include fixture.spice
.include nodeset_hot.spice

* from the node sets a hot point converges in a few hundred newton steps; the default limit
* falls back to gmin stepping at every point, which is ten times slower
.option itl1=2000 itl2=2000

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

* Every point of a dc sweep starts from the node sets, so each comparator's state is set there.
* The channel's own comparator starts untripped, with vamp above every tap, and gives the rising
* trip. A second comparator watches the same vtrip, and vamp through 1 ohm, from the tripped
* state with its input low, and gives the release. Its bias is a copy of the core's ib outputs.
.nodeset v(xch.vamp)=1.2
xrelease vdd 0 xch.vtrip vamp_release ib_release xch.clr ot_release slivet_comp
rrelease xch.vamp vamp_release 1
.nodeset v(vamp_release)=0.2
xreleasea release_source xch.xcore.pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreleaseb release_source xch.xcore.pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreleasec ib_release xch.xcore.vcp release_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cot_release ot_release 0 120f
.nodeset v(xrelease.second)=1.6 v(xrelease.secondb)=0 v(xrelease.trip)=1.6 v(xrelease.tripb)=0 v(ot_release)=1.6

.csparam mismatch = {MC_MM_SWITCH}

.include trim.spice

* Each code is bisected from a bracket reaching 15 C above its trip. The run at tt without mismatch
* takes all 16 codes to 0.2 C; the other corners and the mismatch runs take codes 0, 8 and 15 to
* 0.4 C, because
* a point costs several seconds there and the tap tree's wiring does not change with the corner.
* The mismatch runs bisect the trip only, since their release would come from another draw.
.control
save ot ot_release
setplot new
set keep = $curplot
let half = vdd_corner / 2
let run_mismatch = mismatch
print run_mismatch > trip_mismatch.txt
let points = 8
set codes = ( 0 8 15 )
if mismatch = 0
  if vdd_corner = 1.8
    let points = 9
    set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
  end
end
foreach code $codes
  alter vtrip0 dc = vdd_corner * ($code - 2 * floor($code / 2))
  alter vtrip1 dc = vdd_corner * (floor($code / 2) - 2 * floor($code / 4))
  alter vtrip2 dc = vdd_corner * (floor($code / 4) - 2 * floor($code / 8))
  alter vtrip3 dc = vdd_corner * floor($code / 8)
  let nominal = 85 + 4 * $code

  set sides = ( 0 1 )
  if mismatch > 0
    set sides = ( 0 )
  end
  foreach side $sides
    if $side = 0
      let low = nominal - 8
      let high = nominal + 15
    else
      let low = nominal - 20
      let high = nominal + 15
    end
    let record_t = vector(points)
    let record_v = vector(points)
    let k = 0
    while k < points
      if k = 0
        let point = low
      else
        if k = 1
          let point = high
        else
          let point = (low + high) / 2
        end
      end
      set temp_point = "$&point"
      dc temp $temp_point $temp_point 1
      if $side = 0
        let level = v(ot)
      else
        let level = v(ot_release)
      end
      set level_point = "$&level"
      setplot $keep
      let record_t[k] = $temp_point
      let record_v[k] = $level_point
      if k > 1
        if record_v[k] > half
          let high = record_t[k]
        else
          let low = record_t[k]
        end
      end
      let k = k + 1
    end
    let temp_axis = record_t
    setscale temp_axis
    if $side = 0
      wrdata trip_rise{$code}.dat record_v
    else
      wrdata trip_fall{$code}.dat record_v
    end
  end
end
.endc

.end
