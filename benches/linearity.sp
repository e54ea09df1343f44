* linearity: errors at 1 nA, 10 nA and 1 uA against the 100 nA line
* ------------------------------------------------------------------------------
* linearity.sp  transfer error and supply current
* ------------------------------------------------------------------------------
.include $ROOT/benches/common/channel_harness.sp

* schedule
* Conversions run from dim to bright. A rising photocurrent settles the input
* stage within a few time constants of the new current, so each wait covers
* the settling of the next current, and the first conversion starts from the
* operating point.
.param wait10n=600u wait100n=100u wait1u=30u
.param start1={1u}
.param start2={start1 + 110u + wait10n}
.param start3={start2 + 110u + wait100n}
.param start4={start3 + 110u + wait1u}
.param stop={start4 + 110u}
.csparam stop={stop}

* stimulus
VRIPPLE  VDDR    VDDS    0
IPH      PDJ     VSS     PWL(0 1n {start1+110u} 1n {start1+110.1u} 10n {start2+110u} 10n {start2+110.1u} 100n {start3+110u} 100n {start3+110.1u} 1u)
IATEST   ATESTN  0       0
VTM      TMS     0       0
VCLKRATE CLKRATE 0       PWL(0 1 {start1+110u} 1 {start1+110.1u} 0 {start2-3u} 0 {start2-2.9u} 1 {start2+110u} 1 {start2+110.1u} 0 {start3-3u} 0 {start3-2.9u} 1 {start3+110u} 1 {start3+110.1u} 0 {start4-3u} 0 {start4-2.9u} 1 {start4+110u} 1 {start4+110.1u} 0)
VSTART   STARTA  0       PWL(0 0 {start1} 0 {start1+1n} {vdd} {start1+200n} {vdd} {start1+201n} 0 {start2} 0 {start2+1n} {vdd} {start2+200n} {vdd} {start2+201n} 0 {start3} 0 {start3+1n} {vdd} {start3+200n} {vdd} {start3+201n} 0 {start4} 0 {start4+1n} {vdd} {start4+200n} {vdd} {start4+201n} 0)

.control
set num_threads=1
save v(integ) v(sw) v(xdut.vg) v(vtl) v(res) v(max) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0) i(vpdsense) i(vsupply) i(vatsense) v(xdut.up) v(xdut.down)
tran 10n $&stop 0 2u

* conversion records
let code = (v(count7) gt 0.8)*128 + (v(count6) gt 0.8)*64 + (v(count5) gt 0.8)*32 + (v(count4) gt 0.8)*16 + (v(count3) gt 0.8)*8 + (v(count2) gt 0.8)*4 + (v(count1) gt 0.8)*2 + (v(count0) gt 0.8)
let flag = v(max) gt 0.8
* turns and the comparator pulses that explain them
* An UP pulse counts only if it starts while SW is low, a DOWN pulse only
* while SW is high, so that chatter after a turn explains no edge.
let points = length(time)
let upper_high = v(xdut.up) gt 0.9
let lower_high = v(xdut.down) gt 0.9
let sw_high = v(sw) gt 0.9
let set_start = upper_high[1,points-1] * (1 - upper_high[0,points-2]) * (1 - sw_high[0,points-2])
let clear_start = lower_high[1,points-1] * (1 - lower_high[0,points-2]) * sw_high[0,points-2]
let sw_edge = abs(sw_high[1,points-1] - sw_high[0,points-2])
let stamp = time[1,points-1]
let n = 0
foreach tag 1n 10n 100n 1u
  let n = n + 1
  let t_on = -1
  let t_off = -1
  meas tran t_on when v(integ)=0.8 rise=$&n
  meas tran t_off when v(integ)=0.8 fall=$&n
  let t_ref = t_on - 10n
  let t_read = t_off + 2u
  meas tran k find code at=$&t_read
  meas tran mx find flag at=$&t_read
  meas tran vref find v(res) at=$&t_ref
  meas tran vhold find v(res) at=$&t_read
  meas tran idiode avg i(vpdsense) from=$&t_on to=$&t_off
  meas tran supply avg i(vsupply) from=$&t_on to=$&t_off
  meas tran ipin avg i(vatsense) from=$&t_on to=$&t_off
  let inside = (stamp gt t_on) * (stamp lt t_off)
  let pulses_up = length(inside) * mean(set_start * inside)
  let pulses_down = length(inside) * mean(clear_start * inside)
  let sw_edges = length(inside) * mean(sw_edge * inside)
  let idd = -supply
  echo "conversion $tag k=$&k max=$&mx vref=$&vref vhold=$&vhold idiode=$&idiode idd=$&idd ipin=$&ipin up=$&pulses_up down=$&pulses_down sw=$&sw_edges"
end
* virtual ground between turns at 1 uA
* VG is read half way along five rising and five falling ramps from 20 us
* into the 1 uA conversion, where the kick of each turn has settled and VG
* sits at the offset that the ramp slope sets.
meas tran t_on4 when v(integ)=0.8 rise=4
let t_skip = t_on4 + 20u
let vg_rise = 0
let vg_fall = 0
let m = 0
while m < 5
  let m = m + 1
  meas tran t_up when v(sw)=0.9 rise=$&m td=$&t_skip
  meas tran t_down when v(sw)=0.9 fall=1 td=$&t_up
  let t_mid = (t_up + t_down)/2
  meas tran vg_mid find v(xdut.vg) at=$&t_mid
  meas tran vtl_mid find v(vtl) at=$&t_mid
  let vg_fall = vg_fall + (vg_mid - vtl_mid)/5
  meas tran t_down when v(sw)=0.9 fall=$&m td=$&t_skip
  meas tran t_up when v(sw)=0.9 rise=1 td=$&t_down
  let t_mid = (t_up + t_down)/2
  meas tran vg_mid find v(xdut.vg) at=$&t_mid
  meas tran vtl_mid find v(vtl) at=$&t_mid
  let vg_rise = vg_rise + (vg_mid - vtl_mid)/5
end
let vg_rise_mv = 1000*vg_rise
let vg_fall_mv = 1000*vg_fall
echo "vg_rise_1u_mv = $&vg_rise_mv"
echo "vg_fall_1u_mv = $&vg_fall_mv"
rusage time tranpoints
.endc
.end
