loop_delay: INT threshold crossing to the copy swap at IOUT, both thresholds and slopes
* ------------------------------------------------------------------------------
* loop_delay.sp  comparator, latch and copy delay from INT to IOUT
* ------------------------------------------------------------------------------
.include $ROOT/cells/bias.sp
.include $ROOT/cells/input_stage.sp
.include $ROOT/cells/updown_copy.sp
.include $ROOT/cells/comparator.sp
.include $ROOT/cells/bounce_latch.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* INT starts at 0.9 V, runs up through VTH to 1.5 V, down through VTL to
* 0.3 V and back, first at 0.1 V/us from tslow, then at 1 V/us from tfast.
.param tslow=5u tfast=35u stop=40u
.csparam tslow={tslow} tfast={tfast} stop={stop}

* ------------------------------------------------------------------------------
* Supply, bias and references
* ------------------------------------------------------------------------------
VSUPPLY  VDDS    0       {vdd}
RVDD     VDDS    VDD     0.5
RVSS     VSS     0       0.5

IIBIAS   VDD     IBIAS   1u
RIBIAS   VDD     IBIAS   10Meg
CIBIAS   VDD     IBIAS   0.2p
XBIAS    IBIAS NB PB VDD VSS                    bias

VVB      VBS     0       0.4
RVB      VBS     VB      1k
CVB      VB      0       10p
VVTL     VTLS    0       0.4
RVTL     VTLS    VTL     1k
CVTL     VTL     0       10p
VVTH     VTHS    0       1.4
RVTH     VTHS    VTH     1k
CVTH     VTH     0       10p

* ------------------------------------------------------------------------------
* INT, as the integrator output
* ------------------------------------------------------------------------------
VINT     INTS    0       PWL(0 0.9
+ {tslow} 0.9 {tslow+6u} 1.5 {tslow+18u} 0.3 {tslow+24u} 0.9
+ {tfast} 0.9 {tfast+0.6u} 1.5 {tfast+1.8u} 0.3 {tfast+2.4u} 0.9)
RINT     INTS    INT     1k

* ------------------------------------------------------------------------------
* Controls, with the 1 ns edges of the logic bridges
* ------------------------------------------------------------------------------
VRST     RST     0       PWL(0 {vdd} 1u {vdd} 1.001u 0)
VINTEG   INTEG   0       PWL(0 0 2u 0 2.001u {vdd})

* ------------------------------------------------------------------------------
* Input stage and copy at 100 nA
* ------------------------------------------------------------------------------
XPD      VSS     PDJ     sky130_fd_pr__photodiode area=2500 perim=200
IPH      PDJ     VSS     100n
VPDSENSE PD      PDJ     0
RATEST   ATEST   0       100Meg
CATEST   ATEST   0       10p
RTM      TM      0       1k

* IOUT held as the integrator holds VG
VIOUTS   IOUTS   0       0.4
VIOUT    IOUTS   IOUT    0

XINPUT   PD ATEST TM VB GP VDD VSS              input_stage
XCOPY    GP SW SWB INTEG IOUT VB VDD VSS        updown_copy

* ------------------------------------------------------------------------------
* Comparators and latch, as in the channel
* ------------------------------------------------------------------------------
XUPPER   INT VTH UP NB PB VDD VSS               comparator
XLOWER   VTL INT DOWN NB PB VDD VSS             comparator
XLATCH   UP DOWN RST INTEG SW SWB VDD VSS       bounce_latch

.control
set num_threads=1

* Gear integration, because the trapezoidal rule rings in the current of the
* IOUT source after each swap. The tight truncation tolerance resolves the
* comparator and latch edges within 0.01 ns of a 0.1 ns step limit.
option method=gear reltol=1e-4 trtol=0.1
save v(int) v(sw) i(viout)
tran 0.1n $&stop 0 5n

* ------------------------------------------------------------------------------
* Delays
* ------------------------------------------------------------------------------
* The rise copy is on before each VTH crossing and the fall copy after it.
* Each swap is taken where the IOUT current crosses half way between them,
* and its delay runs from INT crossing the threshold's source value. Both
* times are absolute, and meas keeps seven digits, so the delay carries
* 0.01 ns of rounding.
let fails = 0
let i_rise = 0
let i_fall = 0
let t_a = tslow - 1u
let t_b = tslow - 0.1u
meas tran i_rise avg i(viout) from=$&t_a to=$&t_b
let t_a = tslow + 10u
let t_b = tslow + 11u
meas tran i_fall avg i(viout) from=$&t_a to=$&t_b
let i_mid = (i_rise + i_fall) / 2
if i_rise < 50n
  let fails = fails + 1
end
if i_fall > -50n
  let fails = fails + 1
end

let n = 0
foreach tag vth_slow vtl_slow vth_fast vtl_fast
  let t_cross = -1
  let t_swap = -1
  if n < 2
    let t_seg = tslow
  else
    let t_seg = tfast
  end
  if n = 0
    meas tran t_cross when v(int)=1.4 rise=1 from=$&t_seg
    meas tran t_swap when i(viout)=$&i_mid fall=1 from=$&t_cross
  end
  if n = 2
    meas tran t_cross when v(int)=1.4 rise=1 from=$&t_seg
    meas tran t_swap when i(viout)=$&i_mid fall=1 from=$&t_cross
  end
  if n = 1
    meas tran t_cross when v(int)=0.4 fall=1 from=$&t_seg
    meas tran t_swap when i(viout)=$&i_mid rise=1 from=$&t_cross
  end
  if n = 3
    meas tran t_cross when v(int)=0.4 fall=1 from=$&t_seg
    meas tran t_swap when i(viout)=$&i_mid rise=1 from=$&t_cross
  end
  let delay = t_swap - t_cross
  if t_cross < 0
    let fails = fails + 1
  end
  if t_swap < 0
    let fails = fails + 1
  end
  if delay <= 0
    let fails = fails + 1
  end
  let d_$tag = delay * 1e9
  let n = n + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let i_rise_na = i_rise * 1e9
let i_fall_na = -i_fall * 1e9
echo "copy currents rise $&i_rise_na nA, fall $&i_fall_na nA"
if fails = 0
  let slow = d_vth_slow
  if d_vtl_slow > slow
    let slow = d_vtl_slow
  end
  let fast = d_vth_fast
  if d_vtl_fast > fast
    let fast = d_vtl_fast
  end
  echo "loop_delay_vth_slow_ns = $&d_vth_slow"
  echo "loop_delay_vtl_slow_ns = $&d_vtl_slow"
  echo "loop_delay_vth_fast_ns = $&d_vth_fast"
  echo "loop_delay_vtl_fast_ns = $&d_vtl_fast"
  echo "loop_delay_slow_ns = $&slow"
  echo "loop_delay_fast_ns = $&fast"
else
  echo "$&fails measures failed"
end
rusage time tranpoints
.endc
.end
