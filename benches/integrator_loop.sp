integrator_loop: integrator loop gain in reset and in integration
* ------------------------------------------------------------------------------
* integrator_loop.sp  integrator phase margin, reset and integrate feedback
* ------------------------------------------------------------------------------

.include $ROOT/cells/bias.sp
.include $ROOT/cells/int_cap.sp
.include $ROOT/cells/integrator.sp
.include $ROOT/cells/comparator.sp
.include $ROOT/cells/residue_buffer.sp

* ------------------------------------------------------------------------------
* One loop with its own bias, references and loads
* ------------------------------------------------------------------------------

* The loop is probed at the inverting input (VGA side is the amplifier gate,
* VGC side is the int_cap node). One copy takes the series voltage, the other
* the shunt current, and the two are combined in the control section. LFB
* with VLEV holds INT at vint at DC when the MIM is the only feedback, and is
* open from well below the band.
.subckt loop VSS rst=0 integ=0 vint=0.4 vac=0 iac=0 lfb=0
* own supply, 0.5 ohm
* Each copy has its own, because a shared 0.5 ohm couples the AC current of
* one copy's comparators into the others and corrupts the combined loop gain.
VSUP  VSUPX VSS   {vdd}
RSUP  VSUPX VDD   0.5

XBIAS IBIAS NB    PB    VDD   VSS   bias
IBIAS VDD   IBX   1u
RBIAS IBX   IBIAS 10meg
CBIAS IBIAS VDD   0.2p

VTLS  VTLX  VSS   0.4
RVTL  VTLX  VTL   1k
CVTL  VTL   VSS   10p
VBS   VBX   VSS   0.4
RVB   VBX   VB    1k
CVB   VB    VSS   10p

VRST  RST   VSS   {rst*vdd}
VINTG INTEG VSS   {integ*vdd}
VINTB INTEGB VSS  {vdd-integ*vdd}

XAMP  VTL   VGA   INT   FB    NB    PB    VDD   VSS   integrator
XCAP  VGC   FB    IOUT  RST   INTEG VB    VDD   VSS   int_cap

* comparators, latch inputs and buffer on INT
VTHS  VTHX  VSS   1.4
RVTH  VTHX  VTH   1k
CVTH  VTH   VSS   10p
XUP   INT   VTH   UP    NB    PB    VDD   VSS   comparator
XDN   VTL   INT   DOWN  NB    PB    VDD   VSS   comparator
XLUN  LU    UP    VSS   VSS   sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XLUP  LU    UP    VDD   VDD   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLDN  LD    DOWN  VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLDP  LD    DOWN  VDD   VDD   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBUF  INT   RES   NB    PB    VDD   VSS   residue_buffer
CRES  RES   VSS   5p

* copy output: drain capacitance and the park gate to VB
XCIO  IOUT  VSS   sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XPKN  IOUT  INTEGB VB   VSS   sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPKP  IOUT  INTEG  VB   VDD   sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* probe
VPRB  VGA   VGC   DC 0 AC {vac}
IPRB  VSS   VGA   DC 0 AC {iac}

* DC feedback for integration only
VLEV  INT   NL    {lfb*(vint-0.4)}
RLFB  NL    NLF   {1+1e12*(1-lfb)}
LFB   NLF   VGC   1G
.ends loop

* ------------------------------------------------------------------------------
* Configurations
* ------------------------------------------------------------------------------

* reset: unity feedback through the closed reset switch
XRV   0     loop rst=1 integ=0 vac=1 iac=0
XRI   0     loop rst=1 integ=0 vac=0 iac=1

* integration: MIM feedback at the ends and middle of the INT swing
XLV   0     loop rst=0 integ=1 vint=0.35 lfb=1 vac=1 iac=0
XLI   0     loop rst=0 integ=1 vint=0.35 lfb=1 vac=0 iac=1
XMV   0     loop rst=0 integ=1 vint=0.9  lfb=1 vac=1 iac=0
XMI   0     loop rst=0 integ=1 vint=0.9  lfb=1 vac=0 iac=1
XHV   0     loop rst=0 integ=1 vint=1.45 lfb=1 vac=1 iac=0
XHI   0     loop rst=0 integ=1 vint=1.45 lfb=1 vac=0 iac=1

.control
set num_threads=1
save v(xrv.vga) v(xrv.vgc) i(v.xri.vprb) v(xrv.int)
+    v(xlv.vga) v(xlv.vgc) i(v.xli.vprb) v(xlv.int)
+    v(xmv.vga) v(xmv.vgc) i(v.xmi.vprb) v(xmv.int)
+    v(xhv.vga) v(xhv.vgc) i(v.xhi.vprb) v(xhv.int)
op
let vg_shift = 1000*(v(xhv.vga)-v(xlv.vga))
let vg_offset = 1000*(v(xrv.vga)-0.4)
echo "int_reset_v = $&v(xrv.int)"
echo "int_low_v = $&v(xlv.int)"
echo "int_high_v = $&v(xhv.int)"
echo "vg_offset_mv = $&vg_offset"
echo "vg_shift_mv = $&vg_shift"

ac dec 40 1k 1g

* loop gain from the two injections
let tv_r = -v(xrv.vgc)/v(xrv.vga)
let ri_r = i(v.xri.vprb)/(1-i(v.xri.vprb))
let t_r  = (tv_r*ri_r-1)/(tv_r+ri_r+2)
let tv_l = -v(xlv.vgc)/v(xlv.vga)
let ri_l = i(v.xli.vprb)/(1-i(v.xli.vprb))
let t_l  = (tv_l*ri_l-1)/(tv_l+ri_l+2)
let tv_m = -v(xmv.vgc)/v(xmv.vga)
let ri_m = i(v.xmi.vprb)/(1-i(v.xmi.vprb))
let t_m  = (tv_m*ri_m-1)/(tv_m+ri_m+2)
let tv_h = -v(xhv.vgc)/v(xhv.vga)
let ri_h = i(v.xhi.vprb)/(1-i(v.xhi.vprb))
let t_h  = (tv_h*ri_h-1)/(tv_h+ri_h+2)

let db_r = db(t_r)
let db_l = db(t_l)
let db_m = db(t_m)
let db_h = db(t_h)
let ph_r = 180/pi*ph(t_r)
let ph_l = 180/pi*ph(t_l)
let ph_m = 180/pi*ph(t_m)
let ph_h = 180/pi*ph(t_h)

* crossover and phase there
meas ac fu_r when db_r=0 fall=1
meas ac fu_l when db_l=0 fall=1
meas ac fu_m when db_m=0 fall=1
meas ac fu_h when db_h=0 fall=1
meas ac pc_r find ph_r at=fu_r
meas ac pc_l find ph_l at=fu_l
meas ac pc_m find ph_m at=fu_m
meas ac pc_h find ph_h at=fu_h
meas ac a0_r find db_r at=10k
meas ac a0_m find db_m at=10k

let pm_r = 180+pc_r
let pm_l = 180+pc_l
let pm_m = 180+pc_m
let pm_h = 180+pc_h
let pm_i = pm_l
if pm_m < pm_i
  let pm_i = pm_m
end
if pm_h < pm_i
  let pm_i = pm_h
end
let pm_w = pm_r
if pm_i < pm_w
  let pm_w = pm_i
end
let fu_rm = fu_r/1e6
let fu_mm = fu_m/1e6

echo "pm_reset_deg = $&pm_r"
echo "pm_int_035_deg = $&pm_l"
echo "pm_int_090_deg = $&pm_m"
echo "pm_int_145_deg = $&pm_h"
echo "pm_integrate_deg = $&pm_i"
echo "unity_reset_mhz = $&fu_rm"
echo "unity_integrate_mhz = $&fu_mm"
echo "gain_10k_reset_db = $&a0_r"
echo "phase_margin_deg = $&pm_w"
rusage time
.endc
.end
