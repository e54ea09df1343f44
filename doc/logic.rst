.. ----------------------------------------------------------------------------
.. logic.rst  sequencer, bounce counter, testbenches and flow
.. ----------------------------------------------------------------------------

=====================================
LEAP-BOUNCE logic
=====================================

1 Design
========

bounce_logic contains the conversion sequencer (conversion_timer) and the
bounce counter (bounce_counter), which counts in the SW domain. SW comes from
the analog bounce latch and is asynchronous to CLK. RST_N resets every
register asynchronously.

Because the logic shares VDD with the analog top, it is built to draw little
current at 20 MHz. Only the START synchroniser (two registers and the edge
register), a 3-bit tick phase and the latch of a clock gate (clock_gate) see
every CLK edge. The gate passes one CLK pulse in eight (the tick) while a
conversion runs, and none between conversions. The sequencer, the overflow
and SW synchronisers and the COUNT and MAX registers run on the tick. The
tick is CLK through an AND gate, so the two share their edges and every path
between them is timed as one clock.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - 20 MHz clock
   * - START
     - in
     - start of conversion, asynchronous, taken on its rising edge
   * - RST_N
     - in
     - system reset, active low, asynchronous
   * - SW
     - in
     - bounce latch output, asynchronous
   * - RST
     - out
     - reset of the MIM, the latch and the counter
   * - INTEG
     - out
     - integration window
   * - COUNT[7:0]
     - out
     - bounce count, min(k, 255)
   * - MAX
     - out
     - set when k exceeds 255
   * - DONE
     - out
     - COUNT and MAX valid

1.1 Sequence
------------

A rising edge of START, in any phase, starts a conversion from RESET, and
the tick phase restarts with it, so the first tick falls on the CLK edge
that takes START. The phases follow in the order below, counted on CLK and
in ticks. RST, INTEG and DONE are registered on the tick, so every phase is
exactly its number of cycles long, except INTEGRATE when an overflow ends it
(section 1.3).

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles (ticks)
     - Outputs
   * - RESET
     - 40 (5)
     - RST = 1, counter cleared, latch forced to the rise copy
   * - SETTLE
     - 40 (5)
     - RST = 0, INTEG = 0
   * - INTEGRATE
     - 2000 (250), fewer after an overflow
     - INTEG = 1, every SW edge counted
   * - HOLD
     - 24 (3)
     - INTEG = 0, latch frozen
   * - READY
     - until the next START
     - DONE = 1, COUNT and MAX held

INTEG rises 82 to 83 CLK after START is raised, depending on the phase of
START against CLK. COUNT and MAX are captured, and DONE rises, 24 CLK after
INTEG falls.

1.2 Count
---------

The rises register counts rising edges of SW, clocked by SW itself, and
saturates at 255. The edge count is k = 2 x rises - SW, taken from the
frozen SW once INTEG has fallen. COUNT is min(k, 255) and MAX is set when
k exceeds 255. SW reaches the count through a two-register synchroniser on
the tick, so SW drives clock pins only and the clock tree does not follow
it into the count logic. The capture comes three ticks after INTEG falls,
when rises and the synchronised SW have held still for two ticks.

The registers of the count are listed below.

.. list-table::
   :header-rows: 1

   * - Register
     - Module
     - Clock
     - Cleared by
     - Function
   * - rises[7:0]
     - bounce_counter
     - SW rising
     - RST
     - rising edges of SW, saturating at 255
   * - overflow
     - bounce_counter
     - SW rising
     - RST
     - set by the rise that takes rises from 128 to 129 (SW edge 257)
   * - overflow_sync[1:0]
     - conversion_timer
     - tick
     - RST_N
     - two-register synchroniser of overflow
   * - sw_sync[1:0]
     - bounce_counter
     - tick
     - RST
     - two-register synchroniser of SW
   * - COUNT[7:0], MAX
     - bounce_counter
     - tick
     - RST
     - min(k, 255) and k > 255, taken at the capture

1.3 Overflow
------------

With 128 rises k is 255 or 256, depending on SW, so the overflow flag waits
for the 129th rise. From that edge on k is at least 257 and MAX is certain.
Because the flag rises at most once per conversion and is cleared only by
RST, a plain two-register synchroniser carries it to the tick. When the synchronised flag is
seen in INTEGRATE, the sequencer moves to HOLD as if the cycle count had run
out, so HOLD, the capture and DONE follow INTEG's fall as in a full
conversion.

INTEG falls 16 to 24 CLK after SW edge 257: up to one tick until the first
synchroniser register samples the flag, one to the second register, and one
for the sequencer to leave INTEGRATE, which clears INTEG on the same tick. A
conversion of 256 edges or fewer keeps its 2000 CLK, and 256 edges (128
rises, SW low) read COUNT 255 and MAX 1 at the normal end. RES then holds
the charge of a shortened integration and carries no information.

RST_N is released without a synchroniser. This is safe because in IDLE
the tick is stopped and every CLK register's next value equals its reset
value while START is low, so a register that leaves reset one CLK late holds
the same value and none can go metastable.

2 Reset test
============

tests/logic/tb_reset.sv starts with every register unknown, holds RST_N low
for 10 CLK, releases it 7 ns after a CLK edge, waits 200 CLK, and runs two
conversions, with SW toggling every 700 ns during INTEGRATE in the first
(142 edges) and every 150 ns in the second, which the overflow ends early.
Every output bit is sampled on both CLK edges and on any output change,
from 1 ns after RST_N falls until 100 CLK after the second DONE. Each X or Z
bit of a sample adds one to unknown_outputs. The test stops with an error if
DONE does not fall within 8 CLK of a START or does not rise within 2200 CLK
of it.

3 Testbench around the model
============================

tests/logic/tb_model_logic.sv runs bounce_logic around the real-number model
leap_bounce_model, with the model's parameters read from
tests/cases/logic_design_values.txt. That file holds the design values: unit
copy ratios, trip points at VTL and VTH, no leakage or switch charge, and a
loop delay of 61 ns equal to the lead's R C, so every traversal is exactly
1 V. The testbench refuses any other parameter file, because its expected
values assume these.

For each conversion the expected edge count is floor(IPD x 100 us / C) over
1 V, the count of a full integration, and COUNT and MAX must follow it.
Below 257 expected edges INTEGRATE must last 2000 CLK, and from 257 on INTEG
must fall within 24 CLK of the 257th SW edge of INTEGRATE. Below full scale
the rebuilt VR (k + r for even k, k + 1 - r for odd k, with r read 2 us into
the hold less RES at the end of SETTLE) must lie within 2 mV of IPD x T / C,
where T is the INTEG high time that the testbench measures. Each
conversion also checks the length of SETTLE (40 CLK), the capture at least
3 CLK after INTEG falls, and the START-to-INTEG latency. The cases are
listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Cases
   * - Even and odd counts
     - 0.3, 1.3, 2.7, 3.3, 10.7, 37.3, 100.3 and 127.7 traversals
   * - Near and past full scale
     - 253.3, 254.7, 255.3, 255.7, 256.3, 257.7, 300.5, 511.5, 512.5 and
       999.5 traversals (999.5 is 10 uA)
   * - Turn within 20 ns of INTEG falling
     - turns 5 and 6 at 10 ns before and after, turn 101 at 4 ns before and
       after, turns 254, 255 and 256 at 15 ns before, turn 256 at 15 ns
       after, turn 257 at 15 ns before and after
   * - Overflow near the end
     - turn 257 at 410 ns before INTEG would fall
   * - Light gone dark early
     - 400.5 traversals until SW edge 255, or 256, then no current, so
       INTEGRATE must run its 2000 CLK and COUNT is 255 with MAX 0, or 1
   * - START again
     - in RESET (20 CLK in), in INTEGRATE (1000 CLK in, and 1200 CLK in at
       400.5 traversals, before its overflow), on the first CLK after INTEG
       falls, 2 CLK after INTEG falls, 1 CLK after an overflow ends
       INTEGRATE at 400.5 traversals, after DONE, and held high through a
       whole conversion
   * - RST_N low
     - in INTEGRATE (700 CLK in, and 800 CLK in at 600.5 traversals, before
       its overflow), and while a MAX result is held

A turn that would come after INTEG falls is lost in the model, because the
latch is frozen, so it is not counted. A conversion that does not start
within 8 CLK of START or does not end within 4160 CLK counts as a failure,
and RST_N then clears the logic before the next case. A case that runs past
four conversion times stops the testbench with an error. After RST_N falls, RST, INTEG, DONE,
COUNT and MAX must be 1, 0, 0, 0 and 0 at once and stay so until the next
START.

4 Flow
======

``python3 flow/flow.py route``, which ``make build`` runs, takes bounce_logic
through the stock OpenROAD flow of $FLOW_HOME for sky130hd, from synthesis
to the final report, with WORK_HOME in build/flow. The flow testbench,
``python3 flow/flow.py``, then times the routed block with its extracted
parasitics in one OpenROAD session for each corner (flow/timing.tcl), and
fails if check_setup finds an unconstrained or unclocked path. The supply
testbench reads the same routed netlist. The settings are given below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Front end
     - read_slang (SYNTH_HDL_FRONTEND = slang)
   * - Slow corner
     - sky130_fd_sc_hd__ss_n40C_1v60
   * - Fast corner
     - sky130_fd_sc_hd__ff_n40C_1v95
   * - Derate
     - 0.95 early, 1.05 late
   * - CLK
     - 50 ns
   * - SW
     - 200 ns, an asynchronous clock
   * - Clock uncertainty
     - 0.25 ns setup, 0.10 ns hold
   * - START and RST_N
     - input delay 10 ns on CLK, driven by buf_4
   * - Outputs
     - output delay 10 ns on CLK, 10 fF
   * - Crossings between CLK and SW
     - at most 50 ns, no hold check
   * - Repair margins
     - 0.2 ns hold, 0.1 ns setup
   * - Core utilisation
     - 30%, placement density 0.6
   * - Clock tree
     - clkbuf_1 only, no insertion delay, no dummy loads

The kit has no 0 C or 1.98 V view. At 1.60 V the -40 C view is slower than
the 100 C one, so it bounds the slow end, and 1.95 V at -40 C bounds the
fast end. At 10 uA into 1 pF each 1 V traversal takes 100 ns, so SW rises
every 200 ns at its fastest bounce rate. The crossings are bounded rather
than cut, because COUNT and MAX sample the SW domain 24 CLK after INTEG
falls, SW and the overflow flag enter two-register synchronisers, and the
counter is cleared while RST holds the latch.
The port budgets count from the CLK edge at the port, not from the mean
clock arrival at the registers. Against the latter, the figures are
pessimistic by the clock latency (0.2 to 0.6 ns) for the setup of outputs
and the hold of inputs, and optimistic by as much for the setup of inputs
and the hold of outputs, which keep more than 10 ns of slack.

The stock clock tree of clkbuf_16 cells, with delay buffers that balanced
the gated branch against CLK, drew more current than the registers it fed,
so the tree is built of the smallest clock buffer.

The results below are from ``python3 flow/flow.py route`` and ``python3
flow/flow.py`` run on the logic of commit aed6f1c with NUM_CORES = 2, on the
routed layout with OpenROAD's extracted parasitics. The block has 305 cells
on a die of 7307 um2. The worst setup path runs from the sequencer state
to the gate's latch, which is timed against the latch opening on the falling
CLK edge, half a period after the launch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Worst
     - Limit
   * - route_violations
     -
     -
     - 0
     - 0
   * - setup_slack_ns
     - 19.591
     - 23.311
     - 19.591
     - at least 0
   * - hold_slack_ns
     - 0.644
     - 0.209
     - 0.209
     - at least 0

5 Results
=========

The logic figures below are from ``python3 tests/logic/logic_bench.py``, the
command of the logic testbench, run on the logic of commit aed6f1c with the
RTL around the model at its design values.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
   * - logic_bench
     - failures
     - 0
     - 0 of 341 checks
   * - logic_reset
     - unknown_outputs
     - 0
     - 0 bits in 6846 samples

The planted fault tests/faults/overflow_one_early.patch sets the overflow
flag one rise early, on the rise that takes rises from 127 to 128 (SW edge
255). tests/test_logic_bench.py applies it to a copy of the project and runs
``python3 tests/logic/logic_bench.py`` there. On the logic of commit aed6f1c
the bench read 2 failures, the two light-gone-dark cases, whose INTEGRATE
ended before its 2000 CLK. At a steady current the fault is hidden, because
SW edges 256 and 257 come before the flag can end INTEGRATE, 16 to 24 CLK
later. It is also an entry of the faults check of ``signoff run
signoff/leap_bounce.toml``.
