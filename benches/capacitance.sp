capacitance: effective integration capacitance, switch charge and leakage
* ------------------------------------------------------------------------------
* capacitance.sp  int_cap and integrator with a known current
* ------------------------------------------------------------------------------

.include $ROOT/cells/bias.sp
.include $ROOT/cells/int_cap.sp
.include $ROOT/cells/integrator.sp

* tight charge tolerance for the sub-fC steps
* gmin is lowered because the default 1e-12 S across every junction alone
* puts about 6 pA onto VG, thirty times the real leakage.
.options reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-17 gmin=1e-15

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

VSUP  VSUPX 0     {vdd}
RSUP  VSUPX VDD   0.5

XBIAS IBIAS NB    PB    VDD   0     bias
IBIAS VDD   IBX   1u
RBIAS IBX   IBIAS 10meg
CBIAS IBIAS VDD   0.2p

VTLS  VTLX  0     0.4
RVTL  VTLX  VTL   1k
CVTL  VTL   0     10p
VBS   VBX   0     0.4
RVB   VBX   VB    1k
CVB   VB    0     10p

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* RESET 0 to 2 us, a current-free INTEG pulse 4 to 6 us for the hold charge,
* then the measured ramp from 8 us and HOLD from 20 us to 125 us
VRST  RST   0     PWL(0 {vdd} 2u {vdd} 2.001u 0)
VINTG INTEG 0     PWL(0 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0 8u 0 8.001u {vdd} 20u {vdd} 20.001u 0)

* copy park gate, opening with INTEG and closing 1 ns after it falls
VPKN  PARKN 0     PWL(0 {vdd} 4u {vdd} 4.001u 0 6.001u 0 6.002u {vdd} 8u {vdd} 8.001u 0 20.001u 0 20.002u {vdd})
VPKP  PARKP 0     PWL(0 0 4u 0 4.001u {vdd} 6.001u {vdd} 6.002u 0 8u 0 8.001u {vdd} 20.001u {vdd} 20.002u 0)
VEN   EN    0     PWL(0 0 7.5u 0 7.6u 1)

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XAMP  VTL   VG    INT   FB    NB    PB    VDD   0     integrator
XCAP  VG    FB    IOUT  RST   INTEG VB    VDD   0     int_cap

* comparators and buffer on INT
XCL   INT   0     sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85

* copy model: 100 nA sunk from IOUT, parked at VB while INTEG = 0
* The current stops just above 1.45 V, so that every MIM corner reaches the
* top window without driving the amplifier into its rail.
BCOPY IOUT  0     I = 100n*v(en)*(0.5-0.5*tanh((v(int)-1.47)/5m))
XCIO  IOUT  0     sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XPKN  IOUT  PARKN VB    0     sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPKP  IOUT  PARKP VB    VDD   sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(int) v(fb) v(vg)
tran 2n 125u 0 5n

* effective capacitance, INT windows on the ramp
* The windows start at 0.43 V, because VG takes the integrator's ramp
* following error (about 3 mV at 0.1 V/us) in the first 0.3 us, which is a
* charge that returns at hold and no capacitance.
meas tran t043 when v(fb)=0.43 rise=1 from=8u
meas tran t050 when v(fb)=0.50 rise=1 from=8u
meas tran t085 when v(fb)=0.85 rise=1 from=8u
meas tran t095 when v(fb)=0.95 rise=1 from=8u
meas tran t135 when v(fb)=1.35 rise=1 from=8u
meas tran t140 when v(fb)=1.40 rise=1 from=8u
meas tran t145 when v(fb)=1.45 rise=1 from=8u
let c040 = 100n*(t050-t043)/0.07*1e12
let c090 = 100n*(t095-t085)/0.10*1e12
let c140 = 100n*(t145-t135)/0.10*1e12
let cful = 100n*(t140-t043)/0.97*1e12
let cwin = 100*(c040/cful-1)

* switch charge from the INT step across each opening edge
meas tran vr0 find v(fb) at=1.95u
meas tran vr1 find v(fb) at=3.5u
meas tran vh0 find v(fb) at=5.95u
meas tran vh1 find v(fb) at=7.4u
let qr = -c090*(vr1-vr0)*1000
let qh = -c090*(vh1-vh0)*1000

* leakage into VG from the hold drift, positive into VG
meas tran vl0 find v(fb) at=25u
meas tran vl1 find v(fb) at=125u
let lk = -c090*1e-12*(vl1-vl0)/100u*1e15

meas tran vgr0 find v(vg) at=9u
meas tran vgr1 find v(vg) at=18u
let vgr = 1000*(vgr1-vgr0)

echo "cap_040_pf = $&c040"
echo "cap_090_pf = $&c090"
echo "cap_140_pf = $&c140"
echo "cap_full_pf = $&cful"
echo "cap_window_pct = $&cwin"
echo "q_reset_fc = $&qr"
echo "q_hold_fc = $&qh"
echo "leak_fa = $&lk"
echo "vg_ramp_mv = $&vgr"
rusage time
.endc
.end
