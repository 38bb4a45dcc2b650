Slivet trip: rising trip and release of each code after the 27 C trim, decided by the channel's comparator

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

* soft start of VREF: a second source through its own 100 ohm beside the fixture's, so that VREF
* is the mean of the two. It moves from start times vref to vref over tramp, then holds. A start
* of 1.4 puts VREF 20% high, which keeps vtrip above vamp's power-up overshoot: the comparator
* leaves clear untripped and decides as vtrip comes down, a rising decision. A start of -1 puts
* VREF at zero: the comparator trips once ready rises and stays tripped only above the release.
* The fixture's source stays in: with VREF driven by the controlled source alone, the optran
* power-up ended with vtemp at 2.3 V, above the supply.
.param tramp = 150u
vstart start 0 dc 1
vramp ramp_source 0 dc 10
rramp ramp_source ramp {9.5 * tramp / 1n}
cramp ramp 0 1n
breference vref_soft 0 v = {vref} * (v(start) + (1 - v(start)) * min(1, v(ramp)))
rsoft vref_soft vref 100

.csparam mismatch = {MC_MM_SWITCH}
.csparam vref_nominal = {vref}

.include trim.spice

.control
* Every operating point is a power-up at one die temperature: optran ramps every source over 5 us
* and runs 200 us, 50 us past the end of VREF's soft start. Its first 0 skips the plain Newton
* try, which after a ramped point could converge at once on the all-zero state and return it with
* no message; plain operating points of this channel also fell back to a 10 us transient at some
* temperatures.

* analog crossings of vamp and each tap centre the brackets of the decisions; the release sits
* lower by the release offset, about 40 mV at 115 C and growing like ut, over the local slope
save v(xch.vamp) v(xch.xtripdac.tap0) v(xch.xtripdac.tap1) v(xch.xtripdac.tap2) v(xch.xtripdac.tap3) v(xch.xtripdac.tap4) v(xch.xtripdac.tap5) v(xch.xtripdac.tap6) v(xch.xtripdac.tap7) v(xch.xtripdac.tap8) v(xch.xtripdac.tap9) v(xch.xtripdac.tap10) v(xch.xtripdac.tap11) v(xch.xtripdac.tap12) v(xch.xtripdac.tap13) v(xch.xtripdac.tap14) v(xch.xtripdac.tap15)
optran 0 0 0 2u 200u 5u
foreach attempt 1 2
  dc temp 80 155 25
  set sweep_plot = $curplot
  let sweep_bad = 0
  if vecmin(v(xch.vamp)) < 0.2
    let sweep_bad = 1
  end
  if vecmax(v(xch.vamp)) > 1.4
    let sweep_bad = 1
  end
  set sweep_bad_text = "$&sweep_bad"
  if $sweep_bad_text = 0
    break
  end
end
setplot $sweep_plot
set keep = $curplot
let sweep_t = 80 + 25 * vector(4)
let rise_center = 85 + 4 * vector(16)
let release_center = rise_center - 10
let code = 0
while code < 16
  set tap = "v(xch.xtripdac.tap$&code)"
  let gap = v(xch.vamp) - $tap
  let i = 1
  while i < 4
    if gap[i - 1] < 0
      if gap[i] >= 0
        let slope = (gap[i] - gap[i - 1]) / 25
        let rise_center[code] = sweep_t[i - 1] - gap[i - 1] / slope
        let release_center[code] = rise_center[code] - 40m * (rise_center[code] + 273.15) / 388.15 / slope
      end
    end
    let i = i + 1
  end
  let code = code + 1
end
let half = vdd_corner / 2
let run_mismatch = mismatch
print run_mismatch > trip_mismatch.txt
let code_axis = vector(16)
setscale code_axis
wrdata trip_centers.dat rise_center release_center
setscale sweep_t

set rise_codes = ( 0 8 15 )
set release_codes = ( 0 8 15 )
if mismatch = 0
  set rise_codes = ( 0 4 8 12 15 )
end

* rise: bracket of 0.6 C on the crossing, stepped out by 1 C when both ends agree, 5 decisions
* at most; release: 1.2 C on its crossing, halved once, stepped out by 1.5 C, 6 at most. To keep
* a run within its 3 minutes at ff_hot, the rise is decided at codes 0, 4, 8, 12 and 15 and the
* release at codes 0, 8 and 15; the analog crossings of every code are recorded.
save v(ot) v(vdd) v(vref) v(xch.ready) v(xch.vamp) v(xch.vtrip)
let decisions = 0
foreach side 0 1
  if $side = 0
    set codes = ( $rise_codes )
    let start = 1.4
    let width = 0.3
    let step_out = 1
    let goal = 0.6
    let limit = 5
  else
    set codes = ( $release_codes )
    let start = -1
    let width = 0.6
    let step_out = 1.5
    let goal = 0.6
    let limit = 6
  end
  foreach code $codes
    alter vtrip0 dc = vdd_corner * ($code - 2 * floor($code / 2))
    alter vtrip1 dc = vdd_corner * (floor($code / 2) - 2 * floor($code / 4))
    alter vtrip2 dc = vdd_corner * (floor($code / 4) - 2 * floor($code / 8))
    alter vtrip3 dc = vdd_corner * floor($code / 8)
    if $side = 0
      let center = rise_center[$code]
    else
      let center = release_center[$code]
    end
    let low = center - width
    let high = center + width
    let have_low = 0
    let have_high = 0
    let record_t = vector(limit)
    let record_ot = vector(limit)
    let record_vamp = vector(limit)
    let record_vtrip = vector(limit)
    let n = 0
    while n < limit
      if have_low = 1
        if have_high = 1
          if high - low <= goal + 1e-6
            break
          end
        end
      end
      let probe = 2
      let point = (low + high) / 2
      if have_high = 0
        let probe = 1
        let point = high
      end
      if have_low = 0
        let probe = 0
        let point = low
      end
      set point_text = "$&point"
      set start_text = "$&start"
      alter vstart dc = $start_text
      foreach attempt 1 2
        dc temp $point_text $point_text 1
        set ot_text = "$&v(ot)"
        set vdd_text = "$&v(vdd)"
        set vref_text = "$&v(vref)"
        set ready_text = "$&v(xch.ready)"
        set vamp_text = "$&v(xch.vamp)"
        set vtrip_text = "$&v(xch.vtrip)"
        setplot $keep
        let decisions = decisions + 1

        * a point that did not power up is tried once more 0.01 C higher, then recorded as -1,
        * which the measurement refuses; at ff_hot a few power-ups ended with vamp at the
        * supply, twice at the same point, where a plain transient of that point settles
        let level = $ot_text
        if abs($vdd_text - vdd_corner) > 0.01 * vdd_corner
          let level = -1
        end
        if $ready_text < half
          let level = -1
        end
        if abs($vref_text - vref_nominal) > 5m
          let level = -1
        end
        if $vamp_text < 0.2
          let level = -1
        end
        if $vamp_text > 1.4
          let level = -1
        end
        if level > -0.5
          break
        end
        echo "trip_retry at $point_text C"
        let point = point + 0.01
        set point_text = "$&point"
      end
      let record_t[n] = point
      let record_ot[n] = level
      let record_vamp[n] = $vamp_text
      let record_vtrip[n] = $vtrip_text
      let n = n + 1
      if level < -0.5
        break
      end

      if level > half
        let high = point
        let have_high = 1
        if have_low = 0
          let low = point - step_out
        end
      else
        let low = point
        let have_low = 1
        if have_high = 0
          if probe = 1
            let high = point + step_out
          end
        end
      end
    end
    let temp_axis = record_t[0, n - 1]
    let ot_axis = record_ot[0, n - 1]
    let vamp_axis = record_vamp[0, n - 1]
    let vtrip_axis = record_vtrip[0, n - 1]
    setscale temp_axis
    if $side = 0
      wrdata trip_rise{$code}.dat ot_axis vamp_axis vtrip_axis
    else
      wrdata trip_release{$code}.dat ot_axis vamp_axis vtrip_axis
    end
    setscale sweep_t
  end
end
echo "trip_decisions = $&decisions"
.endc

.end
