model integrator: reset level, switch charges, lead, slope error and leakage
* ------------------------------------------------------------------------------
* integrator.sp  int_cap and integrator with known currents
* ------------------------------------------------------------------------------
.include $ROOT/cells/bias.sp
.include $ROOT/cells/int_cap.sp
.include $ROOT/cells/integrator.sp
.include $ROOT/cells/comparator.sp
.include $ROOT/cells/residue_buffer.sp
.include $ROOT/cells/input_stage.sp
.include $ROOT/cells/updown_copy.sp

* tight charge tolerance for the sub-fC steps
* gmin is lowered as in the channel testbenches, because the default puts
* several pA onto VG.
.options reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-17 gmin=1e-15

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
* Controls
* ------------------------------------------------------------------------------
* RESET to 2 us, a current-free INTEG pulse from 4 to 6 us for the hold
* charge, INTEGRATE from 8 to 20 us, then HOLD. SW picks the fall copy for
* the falling ramp, so that IOUT carries the copy's own capacitance and park.
VRST     RST     0       PWL(0 {vdd} 2u {vdd} 2.001u 0)
VINTEG   INTEG   0       PWL(0 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0 8u 0 8.001u {vdd} 20u {vdd} 20.001u 0)
VSWS     SWS     0       PWL(0 0 9.3u 0 9.301u {vdd} 10.1u {vdd} 10.101u 0)
RSW      SWS     SW      1k
XSWN     SWB     SW      VSS     VSS  sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XSWP     SWB     SW      VDD     VDD  sky130_fd_pr__pfet_01v8 W=3   L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------------------------
* Copy at 1 nA, and the known current beside it
* ------------------------------------------------------------------------------
* The copies run at 1 nA so that their switches, park and drains load IOUT
* as in the channel; their current is added to the known one below. With no
* light the input stage settles so slowly that the run took five times as
* long. 1 uA up from 8.5 us and down from 9.3 us, each for 0.8 V, then
* 100 nA up from 10.5 to 19.5 us.
XPD      VSS     PDJ     sky130_fd_pr__photodiode area=2500 perim=200
IPH      PDJ     VSS     1n
VPDSENSE PD      PDJ     0
RATEST   ATEST   0       100Meg
CATEST   ATEST   0       10p
RTM      TM      0       1k
XINPUT   PD ATEST TM VB GP VDD VSS              input_stage
XCOPY    GP SW SWB INTEG IOUT VB VDD VSS        updown_copy
ICOPY    IOUT    0       PWL(0 0 8.5u 0 8.501u 1u 9.3u 1u 9.301u -1u 10.1u -1u 10.101u 0
+                            10.5u 0 10.501u 100n 19.5u 100n 19.501u 0)

* ------------------------------------------------------------------------------
* Integrator with its loads on INT
* ------------------------------------------------------------------------------
XAMP     VTL VG INT FB NB PB VDD VSS            integrator
XCAP     VG FB IOUT RST INTEG VB VDD VSS        int_cap
XUPPER   INT VTH UP NB PB VDD VSS               comparator
XLOWER   VTL INT DOWN NB PB VDD VSS             comparator
XLUN     LU      UP      VSS     VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XLUP     LU      UP      VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLDN     LD      DOWN    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLDP     LD      DOWN    VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBUFFER  INT RES NB PB VDD VSS                  residue_buffer
CRES     RES     0       5p

.control
set num_threads=1
save v(int) v(fb) v(vg) v(vtl) i(vpdsense)
tran 2n 80u 0 5n

* Every measure starts at a sentinel, because a failed one keeps its value.
let int_reset = -99
let int_base = -99
let int_open = -99
let int_pulse0 = -99
let int_pulse1 = -99
let up_a = -99
let up_b = -99
let up_vg = -99
let up_lead = -99
let dn_a = -99
let dn_b = -99
let dn_vg = -99
let dn_lead = -99
let c0 = -99
let int_rest = -99
let up_ahead = -99
let dn_ahead = -99
let c1 = -99
let leak0 = -99
let leak1 = -99

* meas rounds to about six digits, so each small step is read against a
* level taken just before it
let above_vtl = v(int) - v(vtl)
meas tran int_reset find above_vtl at=1.95u
let level = 0
meas tran level find v(int) at=1.95u
let relative = v(int) - level
meas tran int_base find relative at=1.95u
meas tran int_open find relative at=3.5u

* hold charge of the pulse, with the copy's 1 nA over its last 50 ns
meas tran level find v(int) at=5.95u
let relative = v(int) - level
meas tran int_pulse0 find relative at=5.95u
meas tran int_pulse1 find relative at=7.4u

* 1 uA ramps, past the first 0.3 us of each
let lead = v(int) - v(fb)
meas tran up_a find v(int) at=8.8u
meas tran up_b find v(int) at=9.2u
meas tran up_vg avg v(vg) from=8.8u to=9.2u
meas tran up_lead avg lead from=8.8u to=9.2u
meas tran dn_a find v(int) at=9.6u
meas tran dn_b find v(int) at=10.0u
meas tran dn_vg avg v(vg) from=9.6u to=10.0u
meas tran dn_lead avg lead from=9.6u to=10.0u
let up_slope = (up_b - up_a) / 0.4u
let dn_slope = (dn_b - dn_a) / 0.4u

* capacitance on the 100 nA ramp, from the voltage across the MIM
let vcap = v(fb) - v(vg)
meas tran c0 find vcap at=11.5u
meas tran c1 find vcap at=18.5u

* INT ahead of the charge that the current has delivered, on each 1 uA
* ramp. Charge that VG's own capacitance takes at the start of a ramp is
* delivered but not on the MIM, so it counts here and not in vg_step.
let i_diode = 0
meas tran i_diode avg i(vpdsense) from=8u to=20u
let c_est = (100n + i_diode) * 7u / (c1 - c0)
meas tran int_rest find v(int) at=8.45u
let ahead_up = v(int) - int_rest - (1u * (time - 8.5u) + i_diode * (time - 8.45u)) / c_est
let ahead_dn = v(int) - int_rest - (1u * 0.8u + i_diode * 0.85u - (1u + i_diode) * (time - 9.3u)) / c_est
meas tran up_ahead avg ahead_up from=8.8u to=9.2u
meas tran dn_ahead avg ahead_dn from=9.6u to=10.0u

* leakage from the hold drift
meas tran level find v(int) at=30u
let relative = v(int) - level
meas tran leak0 find relative at=30u
meas tran leak1 find relative at=80u

let failed = 0
foreach name int_reset int_base int_open int_pulse0 int_pulse1 up_a up_b up_vg up_lead dn_a dn_b dn_vg dn_lead c0 c1 int_rest up_ahead dn_ahead leak0 leak1
  let value = $name
  if value = -99
    echo "measure $name failed"
    let failed = failed + 1
  end
end
echo "measure failed = $&failed"

* echo also keeps six digits, so differences are taken here
let reset_level = int_reset
let reset_step = int_open - int_base
let pulse_step = int_pulse1 - int_pulse0
let pulse_copy = i_diode * 50n
let vg_step = up_vg - dn_vg
let lead_step = up_lead - dn_lead
let ahead_step = up_ahead - dn_ahead
let slope_step = up_slope - dn_slope
let cap_step = c1 - c0
let leak_step = leak1 - leak0
echo "measure reset_level = $&reset_level"
echo "measure reset_step = $&reset_step"
echo "measure pulse_step = $&pulse_step"
echo "measure up_slope = $&up_slope"
echo "measure dn_slope = $&dn_slope"
echo "measure slope_step = $&slope_step"
echo "measure vg_step = $&vg_step"
echo "measure lead_step = $&lead_step"
echo "measure ahead_step = $&ahead_step"
echo "measure cap_step = $&cap_step"
echo "measure leak_step = $&leak_step"
echo "measure cap_time = 7e-6"
echo "measure leak_time = 50e-6"
let i_ramp = 1u + i_diode
let i_cap = 100n + i_diode
echo "measure i_diode = $&i_diode"
echo "measure pulse_copy = $&pulse_copy"
echo "measure i_ramp = $&i_ramp"
echo "measure i_cap = $&i_cap"
rusage time tranpoints
.endc
.end
