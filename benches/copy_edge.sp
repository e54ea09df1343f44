copy_edge: charge into IOUT at each turn of SW at 100 nA
* ------------------------------------------------------------------------------
* copy_edge.sp  turn charge of the up/down copy
* ------------------------------------------------------------------------------
.include $ROOT/cells/input_stage.sp
.include $ROOT/cells/updown_copy.sp
.include $ROOT/benches/common/copy_harness.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* SW rises at trise and falls at tfall with the 0.3 ns edges of the latch
* drivers. The window at tstill has no turn, and tknown has a known 1 fC
* pulse, to check the arithmetic. Events are 80 us apart, because the copy
* current keeps a tail of about 0.01% for 20 to 40 us after a turn. Each
* window runs from lead before an event to lag after it.
.param trise=20u tfall=100u tstill=180u tknown=260u stop=340u
.param lead=2u lag=60u
.param edge=0.3n
.csparam trise={trise} tfall={tfall} tstill={tstill} tknown={tknown}
.csparam stop={stop} lead={lead} lag={lag}

VSUPPLY  VDDS    0       {vdd}
IPH      PDJ     VSS     100n
VSWS     SWS     0       PWL(0 0 {trise} 0 {trise+edge} {vdd} {tfall} {vdd} {tfall+edge} 0)

* window marks
* Each corner of this source is a time point, so every window and average
* below starts and ends on a point and the trapezoid sums are exact there.
VMARK    MARK    0       PWL(0 0
+ {trise-lead-10u} 0 {trise-lead} 1 {trise+lag} 0 {trise+lag+15u} 1
+ {tfall-lead-10u} 0 {tfall-lead} 1 {tfall+lag} 0 {tfall+lag+15u} 1
+ {tstill-lead-10u} 0 {tstill-lead} 1 {tstill+lag} 0 {tstill+lag+15u} 1
+ {tknown-lead-10u} 0 {tknown-lead} 1 {tknown+lag} 0 {tknown+lag+15u} 1)
RMARK    MARK    0       1k

* 10 nA for 100 ns pushed into IOUT
IKNOWN   0       IOUT    PWL(0 0 {tknown} 0 {tknown+1n} 10n {tknown+100n} 10n {tknown+101n} 0)

.control
set num_threads=1

* The edge charge needs fine steps after each turn and the tail long ones.
* A tight truncation tolerance gives both, within 0.003 fC of a 0.5 ns
* step limit at a ninth of its run time.
option reltol=1e-5 abstol=1e-15 trtol=0.1
save i(viout) v(sw)
tran 1n $&stop 0 10n

* ------------------------------------------------------------------------------
* Excess charge at each event
* ------------------------------------------------------------------------------
* The charge is the one the copy delivers at IOUT, positive as the fall
* copy's current. The current before is averaged over the 10 us ahead of
* the window and the current after over the 15 us behind it, each taken up
* to the moment SW crosses half supply (the event time where SW stays).
* That moment is measured from the event, since meas keeps seven digits.
let iout = -i(viout)
let fails = 0
let half = 0.5 * @vsupply[dc]
let n = 0
foreach tag rise fall still known
  if n = 0
    let t_event = trise
  end
  if n = 1
    let t_event = tfall
  end
  if n = 2
    let t_event = tstill
  end
  if n = 3
    let t_event = tknown
  end
  let d_turn = -1
  let i_before = 0
  let i_after = 0
  let q_window = 0
  let t_from = t_event - lead
  let t_to = t_event + lag
  let t_pre = t_from - 10u
  let t_post = t_to + 15u
  if n = 0
    meas tran d_turn trig at=$&t_event targ v(sw) val=$&half rise=1
  end
  if n = 1
    meas tran d_turn trig at=$&t_event targ v(sw) val=$&half fall=1
  end
  if n > 1
    let d_turn = 0
  end
  meas tran i_before avg iout from=$&t_pre to=$&t_from
  meas tran i_after avg iout from=$&t_to to=$&t_post
  meas tran q_window integ iout from=$&t_from to=$&t_to
  if d_turn < 0
    let fails = fails + 1
  end
  if i_before = 0
    let fails = fails + 1
  end
  if i_after = 0
    let fails = fails + 1
  end
  let q_excess = 1e15 * (q_window - i_before * (lead + d_turn) - i_after * (lag - d_turn))
  let q_$tag = q_excess
  let i_na = 1e9 * i_after
  let d_ps = 1e12 * d_turn
  echo "event $tag turn_ps=$&d_ps current_after_na=$&i_na excess_fc=$&q_excess"
  let n = n + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A window without a turn must read 0 and the known pulse 1 fC, each within
* 0.02 fC, or the figures are withheld.
let check_still = abs(q_still)
let check_known = abs(q_known - 1)
if check_still > 0.02
  let fails = fails + 1
  echo "still window reads $&q_still fC"
end
if check_known > 0.02
  let fails = fails + 1
  echo "known pulse reads $&q_known fC"
end
echo "q_still_fc = $&q_still"
echo "q_known_fc = $&q_known"
if fails = 0
  let q_turn = (q_rise + q_fall) / 2
  echo "q_rise_fc = $&q_rise"
  echo "q_fall_fc = $&q_fall"
  echo "q_turn_fc = $&q_turn"
else
  echo "$&fails measures failed"
end
rusage time tranpoints
.endc
.end
