latch_race: bounce latch with UP and DOWN edges swept against the fall of INTEG
* ------------------------------------------------------------------------------
* latch_race.sp  bounce latch race against INTEG
* ------------------------------------------------------------------------------

.include $ROOT/cells/bounce_latch.sp

* ------------------------------------------------------------------------------
* Timing parameters
* ------------------------------------------------------------------------------
* tpre is an UP pulse that sets the latch before a DOWN race, tup and tdown
* are the swept edges, tfall is the fall of INTEG and trst a second reset.
.param tpre  = 1n
.param tup   = 150n
.param tdown = 150n
.param tfall = 40n
.param trst  = 150n

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
VSUP  vsup   0      {vdd}
RSUP  vsup   vdd    0.5

* ------------------------------------------------------------------------------
* Controls and comparator outputs
* ------------------------------------------------------------------------------
* RST and INTEG have the 1 ns edges of the logic bridges.
VRST  rst    0      PWL(0 {vdd} 5n {vdd} 6n 0 {trst} 0 {trst+1n} {vdd} {trst+6n} {vdd} {trst+7n} 0)
VINT  integ  0      PWL(0 0 10n 0 11n {vdd} {tfall} {vdd} {tfall+1n} 0)

* UP and DOWN come through the comparator output stage.
VUPS  ups    0      PWL(0 0 {tpre} 0 {tpre+0.2n} {vdd} {tpre+6n} {vdd} {tpre+6.2n} 0
+                       {tup} 0 {tup+0.2n} {vdd} {tup+6n} {vdd} {tup+6.2n} 0)
VDNS  dns    0      PWL(0 0 {tdown} 0 {tdown+0.2n} {vdd} {tdown+6n} {vdd} {tdown+6.2n} 0)

XUN1  upb    ups    0      0      sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUP1  upb    ups    vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUN2  up     upb    0      0      sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUP2  up     upb    vdd    vdd    sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN1  dnb    dns    0      0      sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP1  dnb    dns    vdd    vdd    sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN2  down   dnb    0      0      sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP2  down   dnb    vdd    vdd    sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWUP  up     0      10f
CWDN  down   0      10f

* ------------------------------------------------------------------------------
* Latch and steering load
* ------------------------------------------------------------------------------
XL    up     down   rst    integ  sw     swb    vdd    0      bounce_latch
CSW   sw     0      50f
CSWB  swb    0      50f

.control
set num_threads=1
save v(sw) v(swb) v(up) v(down) v(vdd) v(xl.lq)

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* Each run starts from reset. Case 0 races UP from SW = 0, case 1 races DOWN
* from SW = 1 after a preset pulse. The swept edge runs from 2 ns before to
* 2 ns after the middle of the INTEG fall in 40 ps steps. Then 14 runs bisect
* between the last edge that moved SW and the first that did not, down to a
* few fs, to drive the latch deep into metastability.
let runs = 0
let runts = 0
let moved = 0
let held = 0
let fails = 0
let partial = 0
let resolve = 0
let step = 40p
let count = 101
let bisect = 14
let half = 0.9
let full = 0.9
let delay_set = 0
let delay_clear = 0
let rst_errors = 0

let case = 0
while case < 2
  let k = 0
  let early = 0
  let late = 0
  while k < count + bisect
    if k < count
      let edge = 40.4n - 2n + k * step
    else
      let edge = (early + late) / 2
    end
    if case = 0
      alterparam tpre = 1n
      alterparam tup = $&edge
      alterparam tdown = 150n
    else
      alterparam tpre = 20n
      alterparam tup = 150n
      alterparam tdown = $&edge
    end
    reset
    tran 10p 60n 0 50p

    meas tran vdd_now avg v(vdd) from=30n to=35n
    meas tran vstart find v(sw) at=30n
    meas tran vend find v(sw) at=60n
    meas tran bend find v(swb) at=60n
    meas tran swmax max v(sw) from=30n to=60n
    meas tran swmin min v(sw) from=30n to=60n
    meas tran lqpeak max v(xl.lq) from=30n to=60n
    let half = vdd_now / 2
    let full = 0.9 * vdd_now
    let low = 0.1 * vdd_now

    * crossings of VDD/2 after 30 ns, counted on the time points
    let points = length(time)
    let window = time gt 30n
    let above = v(sw) gt half
    let abovebar = v(swb) gt half
    let edges = abs(above[1,points-1] - above[0,points-2]) * window[1,points-1]
    let edgesbar = abs(abovebar[1,points-1] - abovebar[0,points-2]) * window[1,points-1]
    let crossings = mean(edges) * (points - 1)
    let crossingsbar = mean(edgesbar) * (points - 1)

    let runs = runs + 1
    if case = 1
      let vstart = vdd_now - vstart
    end
    if vstart > low
      let fails = fails + 1
      echo "no clean start at case $&case edge $&edge"
    end
    if case = 1
      let vend = vdd_now - vend
      let bend = vdd_now - bend
      let swpeak = vdd_now - swmin
    else
      let swpeak = swmax
    end
    let bad = 0
    if crossings > 1.5
      let bad = 1
    end
    if crossingsbar > 1.5
      let bad = 1
    end
    if crossings > 0.5
      let moved = moved + 1
      if vend < full
        let bad = 1
      end
      if bend > low
        let bad = 1
      end
      if crossingsbar < 0.5
        let bad = 1
      end
      if case = 0
        meas tran tout when v(sw)=$&half rise=1 from=30n to=60n
        meas tran tin when v(up)=$&half rise=1 from=30n to=60n
      else
        meas tran tout when v(sw)=$&half fall=1 from=30n to=60n
        meas tran tin when v(down)=$&half rise=1 from=30n to=60n
      end
      if tout - tin > resolve
        let resolve = tout - tin
      end
      if k < count
        if late = 0
          let early = edge
        end
      else
        let early = edge
      end
    else
      let held = held + 1
      if k < count
        if late = 0
          let late = edge
        end
      else
        let late = edge
      end
      if swpeak > low
        let bad = 1
      end
      if crossingsbar > 0.5
        let bad = 1
      end
      if case = 0
        if lqpeak > partial
          let partial = lqpeak
        end
      end
    end
    if bad > 0
      let runts = runts + 1
      echo "runt at case $&case edge $&edge"
    end
    destroy all
    let k = k + 1
  end
  if early = 0
    let fails = fails + 1
  end
  if late = 0
    let fails = fails + 1
  end
  let gap = (late - early) * 1e15
  echo "case $&case bisected to $&gap fs"
  let case = case + 1
end

* ------------------------------------------------------------------------------
* Propagation delays and reset
* ------------------------------------------------------------------------------
* UP and DOWN well inside the integration window
alterparam tpre = 1n
alterparam tup = 20n
alterparam tdown = 30n
reset
tran 10p 80n 0 50p
let tsu = -1
let tss = -1
let tdu = -1
let tds = -1
meas tran vdd_now avg v(vdd) from=1n to=2n
let half = vdd_now / 2
meas tran tsu when v(up)=$&half rise=1 from=15n to=28n
meas tran tss when v(sw)=$&half rise=1 from=15n to=28n
meas tran tdu when v(down)=$&half rise=1 from=28n to=38n
meas tran tds when v(sw)=$&half fall=1 from=28n to=38n
let delay_set = (tss - tsu) * 1e9
let delay_clear = (tds - tdu) * 1e9
if tsu < 0
  let fails = fails + 1
end
if tss < 0
  let fails = fails + 1
end
if tdu < 0
  let fails = fails + 1
end
if tds < 0
  let fails = fails + 1
end
destroy all

* RST while UP is held high and INTEG is high
alterparam tpre = 20n
alterparam tup = 150n
alterparam tdown = 150n
alterparam tfall = 150n
alterparam trst = 50n
reset
tran 10p 80n 0 50p
let swset = -1
let swrst = -1
let swbrst = -1
meas tran vdd_now avg v(vdd) from=1n to=2n
meas tran swset find v(sw) at=45n
meas tran swrst find v(sw) at=55n
meas tran swbrst find v(swb) at=55n
if swset < 0.9 * vdd_now
  let rst_errors = rst_errors + 1
end
if swrst > 0.1 * vdd_now
  let rst_errors = rst_errors + 1
end
if swbrst < 0.9 * vdd_now
  let rst_errors = rst_errors + 1
end
if swset < 0
  let fails = fails + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let resolve_ns = resolve * 1e9
echo "runs_moved = $&moved"
echo "runs_held = $&held"
echo "held_lq_peak_v = $&partial"
echo "max_resolve_ns = $&resolve_ns"
if fails = 0
  echo "runt_pulses = $&runts"
  echo "runs = $&runs"
  echo "delay_set_ns = $&delay_set"
  echo "delay_clear_ns = $&delay_clear"
  echo "rst_errors = $&rst_errors"
else
  echo "$&fails measures failed"
end
rusage time tranpoints
.endc

.end
