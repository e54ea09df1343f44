* startup: input stage and rise copy after a VDD ramp at 200 pA
* ------------------------------------------------------------------------------
* startup.sp  input stage start-up from a VDD ramp at 200 pA
* ------------------------------------------------------------------------------
.include $ROOT/cells/input_stage.sp
.include $ROOT/cells/updown_copy.sp
.include $ROOT/benches/common/copy_harness.sp

* gmin
* The default 1e-12 S across every junction holds the rise copy about 2% under
* the diode current at 200 pA, as in copy_sweep.
.options gmin=1e-14

.param span=80m
.csparam span={span}

* supply ramp, 10 us
VSUPPLY  VDDS    0       PWL(0 0 10u {vdd})
IPH      PDJ     VSS     200p
VSWS     SWS     0       0

.control
set num_threads=1

* Gear integration, because on 20 us steps the trapezoidal rule makes the
* copy current alternate by 0.5% from one point to the next, which moves the
* last crossing of a 1% band.
option method=gear
save i(viout) i(vpdsense)
tran 10u $&span 0 20u

* steady currents, the last 5 ms
let t_end = $&span
let t_tail = t_end - 5m
meas tran final avg i(viout) from=$&t_tail to=$&t_end
meas tran diode avg i(vpdsense) from=$&t_tail to=$&t_end
let ratio = final / diode
echo "rise_ratio_end = $&ratio"

* last entry into each 1% band
let error_final = abs(i(viout) / final - 1)
let error_diode = abs(i(viout) / diode - 1)
meas tran t_final when error_final=0.01 cross=LAST
let settle_final = 1000 * t_final
echo "settle_final_ms = $&settle_final"

* A copy that ends outside the diode's band crosses it last on its way out,
* so no time is printed for it.
if abs(ratio - 1) < 0.01
  meas tran t_diode when error_diode=0.01 cross=LAST
  let settle_diode = 1000 * t_diode
  echo "settle_diode_ms = $&settle_diode"
end
rusage time tranpoints
.endc
.end
