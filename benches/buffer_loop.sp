buffer_loop: residue buffer loop gain into 5 pF
* ------------------------------------------------------------------------------
* buffer_loop.sp  residue buffer phase margin at three input levels
* ------------------------------------------------------------------------------

.include $ROOT/cells/bias.sp
.include $ROOT/cells/residue_buffer.sp

* ------------------------------------------------------------------------------
* One follower with its own bias and the RES load
* ------------------------------------------------------------------------------

* The follower closes its loop inside the cell, on OUT. With unity feedback
* OUT = T (INP - OUT), so the loop gain is read from the pins as
* v(OUT) / (v(INP) - v(OUT)), and INP is probed at the pin so that the source
* impedance drops out.
.subckt follower INP OUT VDD VSS vin=0.9
XBIAS IBIAS NB    PB    VDD   VSS   bias
IBIAS VDD   IBX   1u
RBIAS IBX   IBIAS 10meg
CBIAS IBIAS VDD   0.2p

VIN   INX   VSS   DC {vin} AC 1
RIN   INX   INP   1k
XBUF  INP   OUT   NB    PB    VDD   VSS   residue_buffer
CRES  OUT   VSS   5p
.ends follower

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------

VSUP  VSUPX 0     {vdd}
RSUP  VSUPX VDD   0.5

XLOW  INL   OUTL  VDD   0     follower vin=0.35
XMID  INM   OUTM  VDD   0     follower vin=0.9
XHIGH INH   OUTH  VDD   0     follower vin=1.45

.control
set num_threads=1
save v(inl) v(outl) v(inm) v(outm) v(inh) v(outh)
ac dec 40 1k 1g

let t_l  = v(outl)/(v(inl)-v(outl))
let t_m  = v(outm)/(v(inm)-v(outm))
let t_h  = v(outh)/(v(inh)-v(outh))
let db_l = db(t_l)
let db_m = db(t_m)
let db_h = db(t_h)
let ph_l = 180/pi*ph(t_l)
let ph_m = 180/pi*ph(t_m)
let ph_h = 180/pi*ph(t_h)

* crossover and phase there
meas ac fu_l when db_l=0 fall=1
meas ac fu_m when db_m=0 fall=1
meas ac fu_h when db_h=0 fall=1
meas ac pc_l find ph_l at=fu_l
meas ac pc_m find ph_m at=fu_m
meas ac pc_h find ph_h at=fu_h
meas ac a_l find db_l at=1k
meas ac a_h find db_h at=1k

let pm_l = 180+pc_l
let pm_m = 180+pc_m
let pm_h = 180+pc_h
let pm_w = pm_l
if pm_m < pm_w
  let pm_w = pm_m
end
if pm_h < pm_w
  let pm_w = pm_h
end
let fl_mhz = fu_l/1e6
let fm_mhz = fu_m/1e6
let fh_mhz = fu_h/1e6

echo "pm_035_deg = $&pm_l"
echo "pm_090_deg = $&pm_m"
echo "pm_145_deg = $&pm_h"
echo "unity_035_mhz = $&fl_mhz"
echo "unity_090_mhz = $&fm_mhz"
echo "unity_145_mhz = $&fh_mhz"
echo "phase_margin_deg = $&pm_w"
rusage time
.endc
.end
