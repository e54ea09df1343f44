model loop: static trip points and loop delay at 0.1 and 1 V/us
* ------------------------------------------------------------------------------
* loop.sp  trip points and loop delay for the model
* ------------------------------------------------------------------------------
.include $ROOT/cells/bias.sp
.include $ROOT/cells/input_stage.sp
.include $ROOT/cells/updown_copy.sp
.include $ROOT/cells/comparator.sp
.include $ROOT/cells/bounce_latch.sp

* ------------------------------------------------------------------------------
* INT schedule
* ------------------------------------------------------------------------------
* Static trip points on 2 mV/us ramps through each threshold, 10 mV either
* side, so that slope times delay stays near 0.1 mV and a comparator offset
* of up to 10 mV is caught. Then the loop at 0.1 V/us from tslow and at
* 1 V/us from tfast, up through VTH to 1.5 V, down through VTL to 0.3 V.
.param tslow=28u tfast=54u stop=57u
.csparam tslow={tslow} tfast={tfast} stop={stop} vdd={vdd}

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

VINT     INTS    0       PWL(0 0.9
+ 3u 0.9 4u 1.39 14u 1.41 15u 0.41 25u 0.39 26u 0.9
+ {tslow} 0.9 {tslow+6u} 1.5 {tslow+18u} 0.3 {tslow+24u} 0.9
+ {tfast} 0.9 {tfast+0.6u} 1.5 {tfast+1.8u} 0.3 {tfast+2.4u} 0.9)
RINT     INTS    INT     1k

* controls with the 1 ns edges of the logic bridges
VRST     RST     0       PWL(0 {vdd} 1u {vdd} 1.001u 0)
VINTEG   INTEG   0       PWL(0 0 2u 0 2.001u {vdd})

* input stage and copy at 100 nA, IOUT held as the integrator holds VG
XPD      VSS     PDJ     sky130_fd_pr__photodiode area=2500 perim=200
IPH      PDJ     VSS     100n
VPDSENSE PD      PDJ     0
RATEST   ATEST   0       100Meg
CATEST   ATEST   0       10p
RTM      TM      0       1k
VIOUTS   IOUTS   0       0.4
VIOUT    IOUTS   IOUT    0

XINPUT   PD ATEST TM VB GP VDD VSS              input_stage
XCOPY    GP SW SWB INTEG IOUT VB VDD VSS        updown_copy
XUPPER   INT VTH UP NB PB VDD VSS               comparator
XLOWER   VTL INT DOWN NB PB VDD VSS             comparator
XLATCH   UP DOWN RST INTEG SW SWB VDD VSS       bounce_latch

.control
set num_threads=1
* Gear, because the trapezoidal rule rings in the IOUT source current
option method=gear reltol=1e-4 trtol=0.1
save v(int) v(up) v(down) i(viout)
tran 0.1n $&stop 0 5n

* Every measure starts at a sentinel, because a failed one keeps its value.
let half = vdd / 2
let i_rise = 0
let i_fall = 0
let t_up = -1
let t_down = -1
meas tran i_rise avg i(viout) from=26.5u to=27.5u
meas tran i_fall avg i(viout) from=14.3u to=14.8u
meas tran t_up when v(up)=$&half rise=1 from=4u to=14u
meas tran t_down when v(down)=$&half rise=1 from=15u to=25u
* meas rounds to about six digits, so trip points are read against the
* thresholds and each delay is one trig and targ measure
let v_up = -1
let v_down = -1
let above_vth = v(int) - 1.4
let above_vtl = v(int) - 0.4
if t_up > 0
  meas tran v_up find above_vth at=$&t_up
end
if t_down > 0
  meas tran v_down find above_vtl at=$&t_down
end
echo "measure i_rise = $&i_rise"
echo "measure i_fall = $&i_fall"
let failed = 0
if t_up < 0
  let failed = failed + 1
end
if t_down < 0
  let failed = failed + 1
end
echo "measure failed = $&failed"

* echo keeps six digits, so differences are taken here
let trip_high = v_up
let trip_low = v_down
echo "measure trip_high = $&trip_high"
echo "measure trip_low = $&trip_low"

* INT crossing 1.4 V or 0.4 V to the swap at mid current
let i_mid = (i_rise + i_fall) / 2
let n = 0
foreach tag vth_slow vtl_slow vth_fast vtl_fast
  let t_cross = -1
  let delay = -1
  if n < 2
    let t_seg = tslow
  else
    let t_seg = tfast
  end
  if n = 0
    meas tran t_cross when v(int)=1.4 rise=1 from=$&t_seg
    meas tran delay trig v(int) val=1.4 rise=1 td=$&t_seg targ i(viout) val=$&i_mid fall=1 td=$&t_cross
  end
  if n = 2
    meas tran t_cross when v(int)=1.4 rise=1 from=$&t_seg
    meas tran delay trig v(int) val=1.4 rise=1 td=$&t_seg targ i(viout) val=$&i_mid fall=1 td=$&t_cross
  end
  if n = 1
    meas tran t_cross when v(int)=0.4 fall=1 from=$&t_seg
    meas tran delay trig v(int) val=0.4 fall=1 td=$&t_seg targ i(viout) val=$&i_mid rise=1 td=$&t_cross
  end
  if n = 3
    meas tran t_cross when v(int)=0.4 fall=1 from=$&t_seg
    meas tran delay trig v(int) val=0.4 fall=1 td=$&t_seg targ i(viout) val=$&i_mid rise=1 td=$&t_cross
  end
  let slope = 0
  if t_cross > 0
    let t_a = t_cross - 20n
    let t_b = t_cross + 20n
    meas tran v_a find v(int) at=$&t_a
    meas tran v_b find v(int) at=$&t_b
    let slope = (v_b - v_a) / 40n
  end
  echo "measure slope_$tag = $&slope"
  echo "measure delay_$tag = $&delay"
  let n = n + 1
end
rusage time tranpoints
.endc
.end
