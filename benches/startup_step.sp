* startup_step: input stage and rise copy after a step from 1 uA to 200 pA
* ------------------------------------------------------------------------------
* startup_step.sp  input stage recovery from bright light to 200 pA
* ------------------------------------------------------------------------------
.include $ROOT/cells/input_stage.sp
.include $ROOT/cells/updown_copy.sp
.include $ROOT/benches/common/copy_harness.sp

* schedule
* The stage settles at 1 uA for 1 ms, then the light falls to 200 pA in
* 0.1 us and the rise copy follows for 60 ms.
.param tstep=1m span=61m
.csparam tstep={tstep} span={span}

VSUPPLY  VDDS    0       {vdd}
IPH      PDJ     VSS     PWL(0 1u {tstep} 1u {tstep+0.1u} 200p)
VSWS     SWS     0       0

.control
set num_threads=1

* Gear integration, because on 20 us steps the trapezoidal rule makes the
* diode current alternate by half and the copy current by 0.4% from one
* point to the next.
option method=gear
save i(viout) i(vpdsense)
tran 10u $&span 0 20u

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------
* As in the start-up testbench, the rise copy is judged against its own
* final current (the last 5 ms), and that current must hold within 0.1%
* across those 5 ms.
let fails = 0
let final = 0
let early = 0
let late = 0
let t_cross = -1
let t_end = span
let t_tail = span - 5m
let t_mid = span - 2.5m
meas tran final avg i(viout) from=$&t_tail to=$&t_end
meas tran early avg i(viout) from=$&t_tail to=$&t_mid
meas tran late avg i(viout) from=$&t_mid to=$&t_end
meas tran diode avg i(vpdsense) from=$&t_tail to=$&t_end
if final <= 0
  let fails = fails + 1
end
let drift = abs(late / early - 1)
if drift > 1e-3
  let fails = fails + 1
  echo "rise copy still drifts by $&drift over the last 5 ms"
end
let rel = abs(i(viout) / final - 1)
meas tran t_cross when rel=0.01 cross=LAST
if t_cross < tstep
  let fails = fails + 1
end
let ratio = final / diode
echo "step_rise_ratio_end = $&ratio"
if fails = 0
  let settle = 1000 * (t_cross - tstep)
  echo "step_settle_ms = $&settle"
else
  echo "$&fails measures failed"
end
rusage time tranpoints
.endc
.end
