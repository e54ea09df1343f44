* turn: INT, FB, VG and SW around the first turns at 1 uA
* ------------------------------------------------------------------------------
* turn.sp  waveforms of the first two turns, for the datasheet
* ------------------------------------------------------------------------------
.include $ROOT/benches/common/channel_harness.sp

* INTEG rises about 4.2 us after START, and at 1 uA the first turn at VTH
* comes 1 us later and the turn at VTL 1 us after that.
.param light=1u
.param start1={1u}
.param stop={start1 + 8u}
.csparam stop={stop}

* stimulus
VRIPPLE  VDDR    VDDS    0
IPH      PDJ     VSS     {light}
IATEST   ATESTN  0       0
VTM      TMS     0       0
VCLKRATE CLKRATE 0       1
VSTART   STARTA  0       PWL(0 0 {start1} 0 {start1+1n} {vdd} {start1+200n} {vdd} {start1+201n} 0)

.control
set num_threads=1
save v(integ) v(sw) v(xdut.int) v(xdut.fb) v(xdut.vg) v(xdut.up) v(xdut.down) v(vtl) v(vth)
tran 1n $&stop 0 2n

* waveforms into the run folder
set wr_singlescale
set wr_vecnames
wrdata turn.txt v(integ) v(sw) v(xdut.int) v(xdut.fb) v(xdut.vg) v(xdut.up) v(xdut.down) v(vtl) v(vth)

* turn figures
meas tran t_on when v(integ)=0.8 rise=1
meas tran vg_low min v(xdut.vg) from=$&t_on to=$&stop
meas tran vg_high max v(xdut.vg) from=$&t_on to=$&stop
meas tran int_peak max v(xdut.int) from=$&t_on to=$&stop
meas tran fb_peak max v(xdut.fb) from=$&t_on to=$&stop
let vg_swing_mv = 1000*(vg_high - vg_low)
let int_peak_v = int_peak
let fb_peak_v = fb_peak
echo "turn_vg_swing_mv = $&vg_swing_mv"
echo "turn_int_peak_v = $&int_peak_v"
echo "turn_fb_peak_v = $&fb_peak_v"
rusage time tranpoints
.endc
.end
