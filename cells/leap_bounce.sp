* ------------------------------------------------------------------------------
* leap_bounce.sp  analog top of the channel
* ------------------------------------------------------------------------------
* Included by the channel testbenches. The leaves are listed in the sign-off
* configuration; this level is not, so that drawn leaves keep their layouts.

.subckt leap_bounce VDD VSS PD ATEST TM VB VTL VTH IBIAS RES RST INTEG SW

* bias
Xbias   IBIAS NB PB VDD VSS                    bias

* input and copy
Xinput  PD ATEST TM VB GP VDD VSS              input_stage
Xcopy   GP SW SWB INTEG IOUT VB VDD VSS        updown_copy

* integrator
Xcap    VG FB IOUT RST INTEG VB VDD VSS        int_cap
Xamp    VTL VG INT FB NB PB VDD VSS            integrator

* thresholds and latch
Xupper  INT VTH UP NB PB VDD VSS               comparator
Xlower  VTL INT DOWN NB PB VDD VSS             comparator
Xlatch  UP DOWN RST INTEG SW SWB VDD VSS       bounce_latch

* residue
Xbuffer INT RES NB PB VDD VSS                  residue_buffer

.ends leap_bounce
