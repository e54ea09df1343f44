comparator_mismatch: trip spacing of the two comparators with bias only
* ------------------------------------------------------------------------------
* comparator_mismatch.sp  trip spacing of the comparator pair
* ------------------------------------------------------------------------------

.include $ROOT/cells/bias.sp
.include $ROOT/cells/comparator.sp

* ------------------------------------------------------------------------------
* Supply, bias and thresholds
* ------------------------------------------------------------------------------
VSUPPLY  VDDS    0       {vdd}
RVDD     VDDS    VDD     0.5
RVSS     VSS     0       0.5
IIBIAS   VDD     IBIAS   1u
RIBIAS   VDD     IBIAS   10Meg
CIBIAS   VDD     IBIAS   0.2p
XBIAS    IBIAS   NBC     PBC     VDD     VSS     bias

VVTH     VTHS    0       1.4
RVTH     VTHS    VTH     1k
CVTH     VTH     0       10p
VVTL     VTLS    0       0.4
RVTL     VTLS    VTL     1k
CVTL     VTL     0       10p

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* 0.5 mV/us ramps over 8 mV either side of each threshold
* The ramp is slow so that slope times delay stays under 0.1 mV and each trip
* is the static one. The delay is judged by comparator_trip and loop_delay.
VINTU    INTUS   0       PWL(0 1.392  1u 1.392  33u 1.408  34u 1.408)
RINTU    INTUS   INTU    1k
VINTL    INTLS   0       PWL(0 0.408  1u 0.408  33u 0.392  34u 0.392)
RINTL    INTLS   INTL    1k

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------
XUP      INTU    VTH     UP      NBC     PBC     VDD     VSS     comparator
XDN      VTL     INTL    DOWN    NBC     PBC     VDD     VSS     comparator
CUP      UP      0       5f
CDN      DOWN    0       5f

.control
set num_threads=1
save v(up) v(down) v(intu) v(intl) v(vdd)
tran 2n 34u 0 10n

* Every result starts at a sentinel, because a failed measure leaves the
* vector as it was.
let fails = 0
let t_up = -1
let t_down = -1
meas tran vdd_avg avg v(vdd) from=0.5u to=1u
let half = vdd_avg / 2
meas tran t_up when v(up)=$&half rise=1 from=1u to=33u
meas tran t_down when v(down)=$&half rise=1 from=1u to=33u
if t_up < 0
  echo "measure t_up failed"
  let fails = fails + 1
end
if t_down < 0
  echo "measure t_down failed"
  let fails = fails + 1
end

if fails = 0
  meas tran v_up find v(intu) at=$&t_up
  meas tran v_down find v(intl) at=$&t_down
  let spacing = (v_up - v_down - 1.0) * 1000
  echo "spacing_error_mv = $&spacing"
end
rusage time tranpoints
.endc

.end
