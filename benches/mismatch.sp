* mismatch: trip spacing, up/down copy ratio and buffer offset step
* ------------------------------------------------------------------------------
* mismatch.sp  trip spacing, copy ratio and buffer offset step
* ------------------------------------------------------------------------------
.include $ROOT/benches/common/copy_harness.sp

* ------------------------------------------------------------------------------
* Supply, bias and thresholds
* ------------------------------------------------------------------------------
VSUPPLY  VDDS    0       {vdd}
IIBIAS   VDD     IBIAS   1u
RIBIAS   VDD     IBIAS   10Meg
CIBIAS   VDD     IBIAS   0.2p
XBIAS    IBIAS   NBC     PBC     VDD     VSS     bias

VVTH     VTHS    0       1.4
RVTH     VTHS    VTH     1k
CVTH     VTH     0       10p
VVTL     VTLS    0       0.4
RVTL     VTLS    VTL     1k
CVTL     VTL     0       10p

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* 0.5 mV/us ramps over 8 mV either side of each threshold
* The ramp is slow so that slope times delay stays under 0.1 mV and each trip
* is the static one, so it outlasts the copy and buffer phases below.
VINTU    INTUS   0       PWL(0 1.392  1u 1.392  33u 1.408  34u 1.408)
RINTU    INTUS   INTU    1k
VINTL    INTLS   0       PWL(0 0.408  1u 0.408  33u 0.392  34u 0.392)
RINTL    INTLS   INTL    1k

* rise copy to IOUT, then the fall copy from 10 us
IPH      PDJ     VSS     100n
VSWS     SWS     0       PWL(0 0  10u 0  10.001u {vdd})

* buffer input at 0.4 V, then 1.4 V
VBUF     BUFS    0       PWL(0 0.4  10u 0.4  10.5u 1.4)
RBUF     BUFS    BUFIN   1k

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
XUP      INTU    VTH     UP      NBC     PBC     VDD     VSS     comparator
XDN      VTL     INTL    DOWN    NBC     PBC     VDD     VSS     comparator
CUP      UP      0       5f
CDN      DOWN    0       5f
XBUF     BUFIN   RES     NBC     PBC     VDD     VSS     residue_buffer
CRES     RES     0       5p

* integrator as a follower, as in reset, for its offset against VTL
XINT     VTL     INTO    INTO    INTFB   NBC     PBC     VDD     VSS     integrator
XCINT    INTO    0       sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

.control
set num_threads=1
save v(up) v(down) v(intu) v(intl) v(res) v(bufin) i(viout) v(vdd) v(into) v(vtl)
tran 2n 34u 0 10n

* Every result starts at a sentinel, because a failed measure leaves the
* vector as it was.
let fails = 0
let t_up = -1
let t_down = -1
meas tran vdd_avg avg v(vdd) from=0.5u to=1u
let half = vdd_avg / 2
meas tran t_up when v(up)=$&half rise=1 from=1u to=33u
meas tran t_down when v(down)=$&half rise=1 from=1u to=33u
if t_up < 0
  echo "measure t_up failed"
  let fails = fails + 1
end
if t_down < 0
  echo "measure t_down failed"
  let fails = fails + 1
end

meas tran i_rise avg i(viout) from=8u to=10u
meas tran i_fall avg i(viout) from=18u to=20u
let offset = v(res) - v(bufin)
meas tran off_low avg offset from=9u to=10u
meas tran off_high avg offset from=19u to=20u
let amp_offset = v(into) - v(vtl)
meas tran off_amp avg amp_offset from=15u to=20u

if fails = 0
  meas tran v_up find v(intu) at=$&t_up
  meas tran v_down find v(intl) at=$&t_down
  let spacing = (v_up - v_down - 1.0) * 1000
  let updown = 100 * (-i_fall / i_rise - 1)
  let step = (off_low - off_high) * 1000
  echo "spacing_error_mv = $&spacing"
  echo "updown_pct = $&updown"
  echo "buffer_offset_step_mv = $&step"
  let amp_mv = off_amp * 1000
  echo "integrator_offset_mv = $&amp_mv"
end
rusage time tranpoints
.endc
.end
