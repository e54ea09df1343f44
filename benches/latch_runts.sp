latch_runts: bounce latch with runt pulses on UP and DOWN during integration
* ------------------------------------------------------------------------------
* latch_runts.sp  bounce latch against runts while integrating
* ------------------------------------------------------------------------------

.include $ROOT/cells/bounce_latch.sp

* ------------------------------------------------------------------------------
* Timing parameters
* ------------------------------------------------------------------------------
* apre is the height of a full UP pulse at 15 ns that sets the latch before
* a runt, tup and tdown start the runts, wup and wdown are their widths at
* half swing. An unused runt is parked after the end of the run.
.param apre  = 0
.param tup   = 600n
.param tdown = 600n
.param wup   = 1n
.param wdown = 1n

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
VSUP  vsup   0      {vdd}
RSUP  vsup   vdd    0.5

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* RST clears the latch, then INTEG stays high, with the 1 ns edges of the
* logic bridges.
VRST  rst    0      PWL(0 {vdd} 5n {vdd} 6n 0)
VINT  integ  0      PWL(0 0 10n 0 11n {vdd})

* ------------------------------------------------------------------------------
* Comparator outputs
* ------------------------------------------------------------------------------
* The sources have 0.1 ns edges and drive the comparator's own output stage,
* which gives UP and DOWN their edges and clips the shortest runts.
VUPS  ups    0      PWL(0 0 15n 0 15.1n {apre} 21n {apre} 21.1n 0
+                       {tup} 0 {tup+0.1n} {vdd} {tup+wup} {vdd} {tup+wup+0.1n} 0)
VDNS  dns    0      PWL(0 0 {tdown} 0 {tdown+0.1n} {vdd} {tdown+wdown} {vdd} {tdown+wdown+0.1n} 0)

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
save v(sw) v(swb) v(up) v(down) v(vdd) v(xl.lq) v(xl.lqb)

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Case 0 is a runt on UP from SW = 0, case 1 on DOWN from SW = 1 (both can
* turn the latch), case 2 on UP from SW = 1 and case 3 on DOWN from SW = 0
* (both must leave it). The runt starts at 40 ns and the run ends 100 ns
* later. Each turning case then bisects the width between the widest runt
* that left SW and the narrowest that turned it, to drive the latch into
* metastability.
compose widths values 0.2n 0.3n 0.5n 0.7n 1n 1.5n 2n 3n
let count = length(widths)
let bisect = 14
let runs = 0
let runts = 0
let turned = 0
let fails = 0
let partial = 0
let resolve = 0
let t_runt = 40n
let vdd_set = @vsup[dc]
let t_stop = 140n
let t_end = 139n

let case = 0
while case < 4
  let k = 0
  let narrow = 0.1n
  let wide = 0
  while k < count + bisect
    if k < count
      let width = widths[k]
    else
      if case > 1
        break
      end
      if wide = 0
        break
      end
      let width = (narrow + wide) / 2
    end
    alterparam apre = 0
    alterparam tup = 600n
    alterparam tdown = 600n
    if case = 0
      alterparam tup = $&t_runt
      alterparam wup = $&width
    end
    if case = 1
      alterparam apre = $&vdd_set
      alterparam tdown = $&t_runt
      alterparam wdown = $&width
    end
    if case = 2
      alterparam apre = $&vdd_set
      alterparam tup = $&t_runt
      alterparam wup = $&width
    end
    if case = 3
      alterparam tdown = $&t_runt
      alterparam wdown = $&width
    end
    reset
    tran 5p $&t_stop 0 25p

    * a transient that stops early fails the run
    let t_last = time[length(time) - 1]
    if t_last < t_stop - 1p
      let fails = fails + 1
      echo "transient stopped at $&t_last s, case $&case width $&width"
    end

    let vdd_now = -1
    let vstart = -1
    let vend = -1
    let swmax = -1
    let swmin = -1
    let inpeak = -1
    meas tran vdd_now avg v(vdd) from=30n to=35n
    meas tran vstart find v(sw) at=38n
    meas tran vend find v(sw) at=$&t_end
    meas tran swmax max v(sw) from=38n to=$&t_stop
    meas tran swmin min v(sw) from=38n to=$&t_stop
    if case = 0
      meas tran inpeak max v(up) from=38n to=$&t_stop
    end
    if case = 2
      meas tran inpeak max v(up) from=38n to=$&t_stop
    end
    if case = 1
      meas tran inpeak max v(down) from=38n to=$&t_stop
    end
    if case = 3
      meas tran inpeak max v(down) from=38n to=$&t_stop
    end
    let half = vdd_now / 2
    let w_in = -1
    if case = 0
      meas tran w_in trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
    end
    if case = 2
      meas tran w_in trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
    end
    if case = 1
      meas tran w_in trig v(down) val=$&half rise=1 targ v(down) val=$&half fall=1
    end
    if case = 3
      meas tran w_in trig v(down) val=$&half rise=1 targ v(down) val=$&half fall=1
    end
    if vdd_now < 0
      let fails = fails + 1
    end
    if swmin < -0.5
      let fails = fails + 1
    end
    if inpeak < 0
      let fails = fails + 1
    end
    let low = 0.1 * vdd_now

    * crossings of VDD/2 after 38 ns, counted on the time points
    let points = length(time)
    let window = time gt 38n
    let above = v(sw) gt half
    let abovebar = v(swb) gt half
    let edges = abs(above[1,points-1] - above[0,points-2]) * window[1,points-1]
    let edgesbar = abs(abovebar[1,points-1] - abovebar[0,points-2]) * window[1,points-1]
    let crossings = mean(edges) * (points - 1)
    let crossingsbar = mean(edgesbar) * (points - 1)

    * distance of SW from its starting rail, at the end and at its peak
    let from_one = 0
    if case = 1
      let from_one = 1
    end
    if case = 2
      let from_one = 1
    end
    if from_one = 1
      let vstart = vdd_now - vstart
      let vend = vdd_now - vend
      let swpeak = vdd_now - swmin
    else
      let swpeak = swmax
    end
    if vstart > low
      let fails = fails + 1
      echo "no clean start at case $&case width $&width"
    end

    let bad = 0
    if crossings > 1.5
      let bad = 1
    end
    if crossingsbar > 1.5
      let bad = 1
    end
    if crossings > 0.5
      let turned = turned + 1
      if vend < 0.9 * vdd_now
        let bad = 1
      end
      if crossingsbar < 0.5
        let bad = 1
      end
      if case > 1
        let bad = 1
      end
      let t_in = -1
      let t_out = -1
      if case = 0
        meas tran t_in when v(up)=$&half rise=1 from=38n to=$&t_stop
        meas tran t_out when v(sw)=$&half rise=1 from=38n to=$&t_stop
      else
        meas tran t_in when v(down)=$&half rise=1 from=38n to=$&t_stop
        meas tran t_out when v(sw)=$&half fall=1 from=38n to=$&t_stop
      end
      if t_in > 0
        if t_out - t_in > resolve
          let resolve = t_out - t_in
        end
      end
      if k < count
        if wide = 0
          let wide = width
        end
      else
        let wide = width
      end
    else
      if swpeak > low
        let bad = 1
      end
      if crossingsbar > 0.5
        let bad = 1
      end
      let narrow = width
      if swpeak > partial
        let partial = swpeak
      end
    end
    if bad > 0
      let runts = runts + 1
    end
    let width_ps = width * 1e12
    let w_in_ps = w_in * 1e12
    echo "run case=$&case width_ps=$&width_ps input_width_ps=$&w_in_ps input_peak=$&inpeak crossings=$&crossings sw_peak=$&swpeak sw_end=$&vend bad=$&bad"
    let runs = runs + 1
    destroy all
    let k = k + 1
  end
  if case < 2
    let gap = (wide - narrow) * 1e15
    echo "case $&case narrowest turning runt $&wide s, bisected to $&gap fs"
  end
  let case = case + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let resolve_ns = resolve * 1e9
echo "runs_turned = $&turned"
echo "held_sw_peak_v = $&partial"
echo "max_resolve_ns = $&resolve_ns"
if fails = 0
  echo "runt_pulses = $&runts"
  echo "runs = $&runs"
else
  echo "$&fails measures failed"
end
rusage time tranpoints
.endc

.end
