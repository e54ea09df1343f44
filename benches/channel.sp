* channel: whole channel at 100 nA, rebuilt current over diode current
* ------------------------------------------------------------------------------
* channel.sp  gain of the whole channel at 100 nA
* ------------------------------------------------------------------------------
.include $ROOT/benches/common/channel_harness.sp

* stimulus
IPH      PDJ     VSS     100n
IATEST   ATESTN  0       0
VTM      TMS     0       0
VCLKRATE CLKRATE 0       1
VSTART   STARTA  0       PWL(0 0 1u 0 1.001u {vdd} 1.2u {vdd} 1.201u 0)

.control
set num_threads=1
save v(integ) v(res) v(max) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0) i(vpdsense) i(vsupply) i(vatsense)
tran 10n 110u

* conversion record
let code = (v(count7) gt 0.8)*128 + (v(count6) gt 0.8)*64 + (v(count5) gt 0.8)*32 + (v(count4) gt 0.8)*16 + (v(count3) gt 0.8)*8 + (v(count2) gt 0.8)*4 + (v(count1) gt 0.8)*2 + (v(count0) gt 0.8)
let flag = v(max) gt 0.8
let t_on = -1
let t_off = -1
meas tran t_on when v(integ)=0.8 rise=1
meas tran t_off when v(integ)=0.8 fall=1
let t_ref = t_on - 10n
let t_read = t_off + 2u
meas tran k find code at=$&t_read
meas tran mx find flag at=$&t_read
meas tran vref find v(res) at=$&t_ref
meas tran vhold find v(res) at=$&t_read
meas tran idiode avg i(vpdsense) from=$&t_on to=$&t_off
meas tran supply avg i(vsupply) from=$&t_on to=$&t_off
meas tran ipin avg i(vatsense) from=$&t_on to=$&t_off
let idd = -supply
echo "conversion 100n k=$&k max=$&mx vref=$&vref vhold=$&vhold idiode=$&idiode idd=$&idd ipin=$&ipin"
rusage totcputime
.endc
.end
