model noise_read: integrator and residue buffer noise at RES in HOLD
* ------------------------------------------------------------------------------
* noise_read.sp  integrator and buffer noise at the residue reads
* ------------------------------------------------------------------------------
.include $ROOT/cells/bias.sp
.include $ROOT/cells/int_cap.sp
.include $ROOT/cells/integrator.sp
.include $ROOT/cells/comparator.sp
.include $ROOT/cells/residue_buffer.sp

.options gmin=1e-15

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
VVTL     VTLS    0       0.4 ac 1
RVTL     VTLS    VTL     1k
CVTL     VTL     0       10p
VVTH     VTHS    0       1.4
RVTH     VTHS    VTH     1k
CVTH     VTH     0       10p

* SETTLE and HOLD: reset and hold switches open, IOUT parked at VB
VRST     RST     0       0
VINTEG   INTEG   0       0
XPKN     IOUT    VDDS    VB      VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPKP     IOUT    0       VB      VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIO     IOUT    0       sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7

* VG floats on the MIM in HOLD, so the operating point is set by a noiseless
* 10 Gohm from INT to VG, as the reset leaves it. Its pole at 16 Hz lies far
* below the 5 kHz that the difference of the two reads passes.
RVGDC    VG      INT     10G noisy=0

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
* KLU breaks .noise
option sparse
op
let level = v(res)
echo "measure res_level = $&level"
noise v(res) VVTL dec 20 1 100Meg
setplot noise1
wrdata noise_read.data onoise_spectrum
setplot noise2
echo "measure read_noise_total = $&onoise_total"
rusage time
.endc
.end
