* copy_sweep: copy ratios against the IOUT level and the input current
* ------------------------------------------------------------------------------
* copy_sweep.sp  rise and fall copy ratios over IOUT and current
* ------------------------------------------------------------------------------
.include $ROOT/benches/common/copy_harness.sp

* gmin
* The default 1e-12 S across every junction draws about 1 pA from GP, IN
* and the copy drains, which moved the 1 nA ratios by up to 1.2%. At 1e-15
* the parked nodes are barely defined at 0 C and the ratios scatter by 0.2%.
.options gmin=1e-14

IPH      PDJ     VSS     100n
VSWS     SWS     0       0
VSUPPLY  VDDS    0       {vdd}

.control
set num_threads=1
foreach current 200p 1n 100n 1u
  alter IPH dc=$current

  * rise copy, SW = 0; IOUT 0.38, 0.40, 0.42 V
  alter VSWS dc=0
  dc VIOUTS 0.38 0.42 0.02
  let rise = i(viout) / i(vpdsense)
  let r_mid = rise[1]
  let r_slope = 100 * (rise[2] - rise[0]) / rise[1]
  set r_$current = "$&r_mid"
  echo "rise_ratio_$current = $&r_mid"
  echo "rise_iout_slope_$current = $&r_slope"

  * fall copy, SW = 1
  alter VSWS dc=$&vdd
  dc VIOUTS 0.38 0.42 0.02
  let fall = -i(viout) / i(vpdsense)
  let f_mid = fall[1]
  let f_slope = 100 * (fall[2] - fall[0]) / fall[1]
  set f_$current = "$&f_mid"
  echo "fall_ratio_$current = $&f_mid"
  echo "fall_iout_slope_$current = $&f_slope"
end

* above full scale, IOUT 0.35 to 0.45 V
foreach current 4u 10u
  alter IPH dc=$current

  alter VSWS dc=0
  dc VIOUTS 0.35 0.45 0.05
  let rise = i(viout) / i(vpdsense)
  let r_mid = rise[1]
  let r_low = vecmin(rise)
  set rl_$current = "$&r_low"
  echo "rise_ratio_$current = $&r_mid"

  alter VSWS dc=$&vdd
  dc VIOUTS 0.35 0.45 0.05
  let fall = -i(viout) / i(vpdsense)
  let f_mid = fall[1]
  let f_low = vecmin(fall)
  set fl_$current = "$&f_low"
  echo "fall_ratio_$current = $&f_mid"
end

* worst copy at 4 uA
compose lows values $rl_4u $fl_4u
let low_4u = vecmin(lows)
echo "ratio_4u = $&low_4u"

* spread from 1 nA up
compose rises values $r_1n $r_100n $r_1u
compose falls values $f_1n $f_100n $f_1u
let s_rise = 100 * (vecmax(rises) - vecmin(rises)) / vecmin(rises)
let s_fall = 100 * (vecmax(falls) - vecmin(falls)) / vecmin(falls)
let spread = s_rise
if s_fall > s_rise
  let spread = s_fall
end
echo "ratio_spread_pct = $&spread"
rusage time
.endc
.end
