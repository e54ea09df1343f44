* startup: input stage and rise copy after a VDD ramp at 200 pA
* ------------------------------------------------------------------------------
* startup.sp  input stage start-up from a VDD ramp at 200 pA
* ------------------------------------------------------------------------------
.include $ROOT/cells/input_stage.sp
.include $ROOT/cells/updown_copy.sp
.include $ROOT/benches/common/copy_harness.sp

.param span=60m
.csparam span={span}

* supply ramp, 10 us
VSUPPLY  VDDS    0       PWL(0 0 10u {vdd})
IPH      PDJ     VSS     200p
VSWS     SWS     0       0

.control
set num_threads=1
save i(viout) i(vpdsense)
tran 10u $&span 0 20u

* The rise copy settles to its own static ratio, which the dim testbench
* judges as a gain term, so settling is taken against the copy's final
* current (the last 5 ms).
let t_end = $&span
let t_tail = t_end - 5m
meas tran final avg i(viout) from=$&t_tail to=$&t_end
meas tran diode avg i(vpdsense) from=$&t_tail to=$&t_end
let rel = abs(i(viout) / final - 1)
let t_last = t_end
meas tran t_cross when rel=0.01 cross=LAST
if t_cross > 0
  let t_last = t_cross
end
let settle = 1000 * t_last
let ratio = final / diode
echo "settle_ms = $&settle"
echo "rise_ratio_end = $&ratio"
rusage time tranpoints
.endc
.end
