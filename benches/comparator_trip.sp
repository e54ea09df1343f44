comparator_trip: trip points, delays and current of the comparator at both thresholds
* ------------------------------------------------------------------------------
* comparator_trip.sp  comparator trip points, delay and current
* ------------------------------------------------------------------------------

.include $ROOT/cells/bias.sp
.include $ROOT/cells/comparator.sp

* ------------------------------------------------------------------------------
* Supply, bias and thresholds
* ------------------------------------------------------------------------------
VSUP  vsup   0      {vdd}
RSUP  vsup   vdd    0.5

IREF  vdd    ibias  1u
RREF  vdd    ibias  10meg
CREF  vdd    ibias  0.2p
XBIAS ibias  nb     pb     vdd    0      bias

VVTH  vths   0      1.4
RVTH  vths   vth    1k
CVTH  vth    0      10p
VVTL  vtls   0      0.4
RVTL  vtls   vtl    1k
CVTL  vtl    0      10p

* ------------------------------------------------------------------------------
* INT drives
* ------------------------------------------------------------------------------
* Each drive holds mid-rail for the current reading, then runs a 2 mV/us ramp
* for the trip point, a 1 V/us ramp and a 10 mV/us ramp for the delays.
VINTU intus  0      PWL(0 0.9   2u 0.9   3u 1.39   5u 1.39   15u 1.41   16u 1.30
+                       18u 1.30   18.2u 1.50   19.2u 1.38   21u 1.38   25u 1.42)
RINTU intus  intu   1k
VINTL intls  0      PWL(0 0.9   2u 0.9   3u 0.41   5u 0.41   15u 0.39   16u 0.50
+                       18u 0.50   18.2u 0.30   19.2u 0.42   21u 0.42   25u 0.38)
RINTL intls  intl   1k

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------
VIU   vdd    vddu   0
VIL   vdd    vddl   0
XUP   intu   vth    up     nb     pb     vddu   0      comparator
XDN   vtl    intl   down   nb     pb     vddl   0      comparator

* latch input gate loads
XLNU  lu     up     0      0      sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPU  lu     up     vdd    vdd    sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLND  ld     down   0      0      sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPD  ld     down   vdd    vdd    sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CLU   lu     0      5f
CLD   ld     0      5f

.control
set num_threads=1
save v(up) v(down) v(intus) v(intls) v(vdd) i(viu) i(vil)
tran 0.1n 25u 0 2n

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Every result starts at a sentinel, because a failed measure leaves the
* vector as it was.
let fails = 0
let vdd_avg = -1
let iu_mid = -1
let il_mid = -1
let tu_slow = -1
let tl_slow = -1
let tu_fast = -1
let tl_fast = -1
let tu_int_fast = -1
let tl_int_fast = -1
let tu_ten = -1
let tl_ten = -1
let tu_int_ten = -1
let tl_int_ten = -1

meas tran vdd_avg avg v(vdd) from=1u to=2u
let half = vdd_avg / 2
meas tran iu_mid avg i(viu) from=1u to=2u
meas tran il_mid avg i(vil) from=1u to=2u

* trip points on the 2 mV/us ramps
meas tran tu_slow when v(up)=$&half rise=1 from=4u to=16u
meas tran tl_slow when v(down)=$&half rise=1 from=4u to=16u

* delays on the 1 V/us ramps
meas tran tu_int_fast when v(intus)=1.4 rise=1 from=17.9u to=18.3u
meas tran tl_int_fast when v(intls)=0.4 fall=1 from=17.9u to=18.3u
meas tran tu_fast when v(up)=$&half rise=1 from=17.9u to=19u
meas tran tl_fast when v(down)=$&half rise=1 from=17.9u to=19u

* delays on the 10 mV/us ramps
meas tran tu_int_ten when v(intus)=1.4 rise=1 from=20.9u to=25u
meas tran tl_int_ten when v(intls)=0.4 fall=1 from=20.9u to=25u
meas tran tu_ten when v(up)=$&half rise=1 from=20.9u to=25u
meas tran tl_ten when v(down)=$&half rise=1 from=20.9u to=25u

foreach name vdd_avg iu_mid il_mid tu_slow tl_slow tu_fast tl_fast tu_int_fast tl_int_fast tu_ten tl_ten tu_int_ten tl_int_ten
  let value = $name
  if value < 0
    echo "measure $name failed"
    let fails = fails + 1
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if fails = 0
  meas tran vu_trip find v(intus) at=$&tu_slow
  meas tran vl_trip find v(intls) at=$&tl_slow
  let trip_high = (vu_trip - 1.4) * 1000
  let trip_low = (vl_trip - 0.4) * 1000
  let spacing = (vu_trip - vl_trip - 1.0) * 1000
  let delay_up = (tu_fast - tu_int_fast) * 1e9
  let delay_down = (tl_fast - tl_int_fast) * 1e9
  let delay_fast = delay_up
  if delay_down > delay_up
    let delay_fast = delay_down
  end
  let delay_up_ten = (tu_ten - tu_int_ten) * 1e9
  let delay_down_ten = (tl_ten - tl_int_ten) * 1e9
  let delay_slow = delay_up_ten
  if delay_down_ten > delay_up_ten
    let delay_slow = delay_down_ten
  end
  let idd = iu_mid * 1e6
  if il_mid > iu_mid
    let idd = il_mid * 1e6
  end
  echo "delay_up_ns_at_1v = $&delay_up"
  echo "delay_down_ns_at_1v = $&delay_down"
  echo "trip_high_mv = $&trip_high"
  echo "trip_low_mv = $&trip_low"
  echo "spacing_error_mv = $&spacing"
  echo "delay_fast_ns = $&delay_fast"
  echo "delay_slow_ns = $&delay_slow"
  echo "idd_ua = $&idd"
end
rusage time tranpoints
.endc

.end
