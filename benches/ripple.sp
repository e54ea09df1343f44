* ripple: shift of the 100 nA result under supply ripple
* ------------------------------------------------------------------------------
* ripple.sp  supply ripple against the 100 nA result
* ------------------------------------------------------------------------------
.include $ROOT/benches/common/channel_harness.sp

* schedule
* the second conversion runs with a 50 mV, 10 MHz square ripple on VDD
.param start1={1u}
.param start2={start1 + 115u}
* ripple_delay moves the ripple's phase against CLK, 0 in the rows
.param ripple_delay=0
.param rippleon={ripple_delay + start2 - 1u}
.param stop={start2 + 110u}
.csparam stop={stop}

* stimulus
* ripple, 50 mV peak to peak, 2 ns edges
* VRIPPLEOFF cancels the square wave's low level until it starts
VRIPPLE    VDDR  VRIPMID PULSE(-25m 25m {rippleon} 2n 2n 48n 100n)
VRIPPLEOFF VRIPMID VDDS  PWL(0 25m {rippleon} 25m {rippleon+2n} 0)
IPH      PDJ     VSS     100n
IATEST   ATESTN  0       0
VTM      TMS     0       0
VCLKRATE CLKRATE 0       PWL(0 1 {start1+110u} 1 {start1+110.1u} 0 {start2-3u} 0 {start2-2.9u} 1 {start2+110u} 1 {start2+110.1u} 0)
VSTART   STARTA  0       PWL(0 0 {start1} 0 {start1+1n} {vdd} {start1+200n} {vdd} {start1+201n} 0 {start2} 0 {start2+1n} {vdd} {start2+200n} {vdd} {start2+201n} 0)

.control
set num_threads=1
save v(integ) v(res) v(max) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0) i(vpdsense) i(vsupply) i(vatsense) v(sw) v(xdut.up) v(xdut.down)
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
foreach tag clean ripple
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
rusage time tranpoints
.endc
.end
