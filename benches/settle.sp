settle: residue buffer settling to 1 mV into 5 pF
* ------------------------------------------------------------------------------
* settle.sp  residue buffer step settling, both directions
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
* Input steps and load
* ------------------------------------------------------------------------------

* steps at 1, 5, 9, 13 and 17 us with 10 ns edges: 0.35 to 1.45 V, back to
* 0.35 V, then 0.35 to 0.45 V, 0.45 to 1.0 V and 1.0 to 0.9 V
VIN   INX   0     PWL(0 0.35 1u 0.35 1.01u 1.45 5u 1.45 5.01u 0.35 9u 0.35 9.01u 0.45
+                     13u 0.45 13.01u 1.0 17u 1.0 17.01u 0.9)
RIN   INX   INP   1k

XBUF  INP   OUT   NB    PB    VDD   0     residue_buffer
CRES  OUT   0     5p

.control
set num_threads=1
save v(out)
tran 1n 21u 0 2n

* last time outside 1 mV of the final value, from each input edge
let tstep = vector(5)
let tstep[0] = 1u
let tstep[1] = 5u
let tstep[2] = 9u
let tstep[3] = 13u
let tstep[4] = 17u
let tset = vector(5)
let k = 0
while k < 5
  let t0 = tstep[k]
  let t1 = t0+3.99u
  meas tran vfinal find v(out) at=$&t1
  let err = abs(v(out)-vfinal)
  let late = (err gt 1m)*(time gt t0)*(time lt t1)
  let tset[k] = (vecmax(late*time)-t0)*1e6
  let vfinal = 0
  let k = k+1
end
let worst = vecmax(tset)
let s_up = tset[0]
let s_down = tset[1]
let s_small_up = tset[2]
let s_mid_up = tset[3]
let s_small_down = tset[4]

echo "settle_up_us = $&s_up"
echo "settle_down_us = $&s_down"
echo "settle_small_up_us = $&s_small_up"
echo "settle_mid_up_us = $&s_mid_up"
echo "settle_small_down_us = $&s_small_down"
echo "settle_us = $&worst"
rusage time
.endc
.end
