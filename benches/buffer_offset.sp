buffer_offset: residue buffer offset at the reference and hold levels
* ------------------------------------------------------------------------------
* buffer_offset.sp  residue buffer offset at 0.4 V and 1.4 V
* ------------------------------------------------------------------------------

.include $ROOT/cells/bias.sp
.include $ROOT/cells/residue_buffer.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VSUP  VSUPX 0     {vdd}
RSUP  VSUPX VDD   0.5

XBIAS IBIAS NB    PB    VDD   0     bias
IBIAS VDD   IBX   1u
RBIAS IBX   IBIAS 10meg
CBIAS IBIAS VDD   0.2p

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

* one instance swept over both levels, so that a mismatch sample is shared
VIN   INX   0     0.4
RIN   INX   INP   1k
VAMP  VDD   VDDB  0
XBUF  INP   OUT   NB    PB    VDDB  0     residue_buffer
CRES  OUT   0     5p

.control
set num_threads=1
save v(inp) v(out) i(vamp)
dc vin 0.4 1.4 1.0

let off = (v(out)-v(inp))*1000
let off_ref = off[0]
let off_hold = off[1]
let off_step = off_ref-off_hold
let idd = i(vamp)*1e6
let idd_ref = idd[0]

echo "offset_040_mv = $&off_ref"
echo "offset_140_mv = $&off_hold"
echo "offset_step_mv = $&off_step"
echo "buffer_idd_ua = $&idd_ref"
rusage time
.endc
.end
