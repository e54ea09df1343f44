.. ----------------------------------------------------------------------------
.. datasheet.rst  LEAP-BOUNCE light-to-digital channel datasheet
.. ----------------------------------------------------------------------------

==============================================
LEAP-BOUNCE light-to-digital channel datasheet
==============================================

1 Description
=============

LEAP-BOUNCE turns a photodiode current of 200 pA to 1 uA into an 8-bit bounce
count and a residue voltage in one integration of 2000 clock periods (100 us
at 20 MHz). It is built on SKY130 for the ambient-light input of a
microcontroller and runs from the microcontroller's 1.8 V core supply (1.62 to
1.98 V, 0 to 70 C).

A current-mirroring input stage holds the photodiode at VB and copies its
current. The copy is integrated on a 1 pF MIM capacitor in the feedback of an
amplifier that holds VG at VTL, so INT ramps up from 0.4 V. When INT reaches
VTH (1.4 V) the upper comparator sets the bounce latch, and SW swaps the rise
copy for the fall copy. When INT falls back to VTL the lower comparator resets
the latch. The logic counts the SW edges (k), and at the end of the
integration both copies are parked, so INT holds and is read at RES. A
res_high_po lead resistor in series with the MIM, bypassed by a second MIM,
makes every comparator trip R C early and cancels the loop delay to first
order.

The block diagram is shown below.

::

   PD --[T-switch, TM=0]--+
                          +--> input_stage ==GP==> updown_copy --IOUT--> int_cap --VG--> integrator --INT--+--> comparator (VTH) --+
   ATEST -[T-switch, TM=1]+                           ^  SW                                                +--> comparator (VTL) --+--> bounce_latch --SW--+
                                                      |                                                     +--> residue_buffer --> RES                     |
   IBIAS --> bias --> amplifiers and comparators      +---------------- SW, INTEG, RST <-- bounce_logic (CLK, START, RST_N) <------------------------------+
                                                                                            --> COUNT[7:0], MAX, DONE

The analog blocks are SPICE subcircuits of SKY130 devices, joined by the
analog top leap_bounce. The sequencer and the bounce counter are the
SystemVerilog block bounce_logic. The input stage, the up/down copy, int_cap
and the comparator are drawn, and every figure in this datasheet says whether
it comes from the model, the schematic or the extracted layout.

2 Pins
======

The channel's pins are listed below. The analog references come from the
microcontroller. Every testbench feeds them through the source impedance in
the last column.

.. list-table::
   :header-rows: 1
   :widths: 14 10 46 30

   * - Pin
     - Direction
     - Function and level
     - Testbench source
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, shared with the microcontroller core
     - 0.5 ohm each side
   * - PD
     - analog in
     - photodiode cathode, current sunk, held at VB
     - kit photodiode, 50 x 50 um, and a current source
   * - ATEST
     - analog in
     - tester current, sunk, used while TM = 1
     - current source with 10 pF and 100 Mohm
   * - TM
     - digital in
     - test mode, ATEST in place of PD
     - 1 ns edges, 1 kohm
   * - VB
     - analog in
     - 0.4 V diode bias, also the dump node of the idle copy
     - 1 kohm, 10 pF
   * - VTL, VTH
     - analog in
     - 0.4 V and 1.4 V thresholds, VTL also the integrator reference
     - 1 kohm, 10 pF each
   * - IBIAS
     - analog in
     - 1 uA reference current into the pin
     - 10 Mohm and 0.2 pF to VDD
   * - CLK
     - digital in
     - 20 MHz, reaches the logic only
     - XSPICE digital source
   * - START
     - digital in
     - start of conversion, asynchronous, taken on its rising edge
     - 1 ns edges
   * - RST_N
     - digital in
     - system reset, active low, asynchronous
     - 1 ns edges
   * - RES
     - analog out
     - residue buffer output
     - 5 pF
   * - COUNT[7:0]
     - digital out
     - bounce count, min(k, 255), valid while DONE = 1
     - logic load
   * - MAX
     - digital out
     - set when k exceeds 255, valid while DONE = 1
     - logic load
   * - DONE
     - digital out
     - COUNT and MAX valid
     - logic load

The analog top (leap_bounce) and the logic (bounce_logic) are joined by the
three signals below, which are not pins of the channel.

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - Signal
     - From, to
     - Function
   * - RST
     - bounce_logic, leap_bounce
     - shorts the MIM, forces the latch to the rise copy, clears the counter
   * - INTEG
     - bounce_logic, leap_bounce
     - integration window, closes the hold switch and gates the comparators
       into the latch
   * - SW
     - leap_bounce, bounce_logic
     - bounce latch output, which picks the copy and clocks the counter

3 Operation
===========

3.1 Conversion sequence
-----------------------

A rising edge of START, in any phase, starts a conversion from RESET. START is
synchronised to CLK by two registers, and the phases below follow, counted on
CLK. The sequencer runs on a gated copy of CLK that pulses once in 8 cycles
during a conversion and not at all between conversions, so every phase is a
whole number of these ticks.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Phase
     - CLK cycles
     - What happens
   * - RESET
     - 40 (2 us)
     - RST = 1: the MIM is shorted so INT = VG, the latch is forced to the
       rise copy, the counter is cleared, both copies are parked at VB, and
       RES slews to VTL
   * - SETTLE
     - 40 (2 us)
     - the reset switch is open and the copies are still parked. RES at the
       end of this phase is the residue reference.
   * - INTEGRATE
     - 2000 (100 us)
     - INTEG = 1: the hold switch is closed, SW picks the copy, and every SW
       edge is counted. An overflow ends this phase early (section 8).
   * - HOLD
     - 24
     - INTEG = 0: the comparators are gated off, so the latch and SW freeze,
       the copies are parked and INT holds. COUNT and MAX are captured at the
       end of this phase.
   * - READY
     - until the next START
     - DONE = 1, COUNT and MAX held, INT still held

3.2 Timing
----------

The timing requirements and characteristics are listed below. The input
start-up time is needed because the input stage recovers only through the
diode current. It applies after power-up, after TM falls and after a step
from bright to dim light.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Parameter
     - Value
     - Note
   * - CLK frequency
     - 20 MHz
     - sets the 100 us integration
   * - START high
     - longer than one CLK period
     - synchronised by two registers (the testbenches hold it 200 ns)
   * - START rising to INTEG rising
     - 82 to 83 CLK
     - depends on the phase of START against CLK
   * - INTEG high
     - 2000 CLK
     - below the overflow
   * - SW edge 257 to INTEG falling
     - 16 to 24 CLK
     - overflow only, unless INTEG falls first at 2000 CLK
   * - INTEG falling to COUNT and MAX captured
     - 24 CLK
     - DONE rises on the same CLK edge
   * - Residue reference read
     - at the end of SETTLE
     - before INTEG rises
   * - Residue hold read
     - 2 us after INTEG falls
     - the residue buffer settles within 2 us
   * - TM stable before START, entering test mode
     - at least 0.2 ms
     - ATEST's 10 pF settles through the input stage
   * - START after TM falls, after power-up, or after a step from bright
       light to 200 pA
     - the input start-up time, at most 50 ms at 200 pA
     - the input stage recovers through the diode current
   * - Conversion time, START rising to DONE rising
     - 2106 to 2107 CLK (105.3 us)
     - RESET, SETTLE, INTEGRATE and HOLD, shorter after an overflow

3.3 Result
----------

With k the count and r the residue (RES during hold less RES at the end of
SETTLE, in volts), the charge is rebuilt as VR = k + r for even k and
VR = k + 1 - r for odd k. The current is 1 pF x VR / 100 us, so 1 uA rebuilds to
VR = 100 and full scale (k = 255) lies near 2.55 uA at the nominal 1 pF. Above
full scale COUNT stays at 255 and MAX is set.

The counter counts the rising edges of SW in the SW domain, saturating, and
the edge count is k = 2 x rises - SW, taken from the frozen SW. The count
therefore does not alias with CLK, and a bright scene never reads dark.

4 Electrical characteristics
============================

The characteristics are given at the three corners below. A row of the
specification must hold at every corner unless it names its own, and the
mismatch rows hold 30 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80
     - 27
     - typical
   * - ss_cold
     - slow
     - 1.62
     - 0
     - high
   * - ff_hot
     - fast
     - 1.98
     - 70
     - low

The electrical table is generated from the spec/values.csv and spec/table.md
of a signoff run by doc/plots/electrical_table.py (``make electrical-table``).
The table below is from the CI run on commit 0c01dab, whose circuits,
logic and testbenches are those of this revision, and the generator found a
value for every row at each corner that the row is run at. Three rows are
missed, the comparator delay, the integrator offset and the channel's supply
current with the logic, and all three are on the pending list with their
reasons.
The curves and figures of sections 5 and 6 come from runs on commit
ac4f60c, and those of section 7 from runs on commit e268829, whose circuits
and testbenches are the same.

.. include:: electrical_table.rst

The ripple testbench runs the ripple at one phase against CLK. RES is read at
fixed CLK instants while the ripple moves it there by tens of mV, so the
shift depends on that phase. At ff_hot, the ripple delayed by 0 (the
testbench's phase), 25, 50 and 75 ns moved the 100 nA result by +0.35, +0.20,
+0.23 and +0.34% (``signoff sim signoff/leap_bounce.toml ripple --corner
ff_hot --at ripple_delay=0,25n,50n,75n`` on commit 1cfd2ac, drawn leaves
extracted and the other blocks on their schematics). The 1% row holds at
every phase, and the 0.3% stretch goal at two of the four. The other corners
were not swept.

5 Transfer curve and error
==========================

The transfer curve and its error are drawn below from the real-number model,
with each corner's parameters extracted from its own block runs, over the
model's range sweep from 20 pA to past full scale (every 5 nA from 10 nA to
2.6 uA, and the dim points below). The dots are the transistor conversions at
10 nA, 100 nA and 1 uA of the model testbench, with the drawn leaves
extracted. Each error is taken against the line through the origin and the
100 nA result of the same kind at the same corner, and against the diode
current with its dark current.

.. image:: plot_transfer.png

The plot is drawn by doc/plots/transfer.py (``make plots``). It runs the range
sweep (``signoff sim benches/model/sweeps.toml model_range``, as
``make model-range`` does) and ``signoff sim signoff/leap_bounce.toml model``
at tt, ss_cold and ff_hot, reads range.csv of each corner, and writes the
figures below. The model and its parameters are described in the model
document.

.. include:: model_figures.rst

Above 1 uA the error grows with the ramp slope at ss_cold and ff_hot, with
opposite signs, because the lead's R C follows the resistor and MIM corners
while the loop delay does not, so the two cancel exactly only near tt. The
specification's rows stop at 1 uA. At the dim end the fixed charges at the
end of SETTLE and at hold, and the leakage, grow against the signal.

6 Waveforms at a turn
=====================

The waveforms below show INT, the capacitor node FB, VG and SW at the first
turn at VTH and the first turn at VTL at 1 uA. They come from the run
``signoff sim benches/plots/plots.toml turn`` at tt, ss_cold and ff_hot on
commit ac4f60c, with
the input stage, the up/down copy, int_cap and the comparators extracted
(capacitance only) and the other blocks on their schematics. The plot is
drawn by doc/plots/turn.py.

.. image:: plot_turn.png

The figures below are read from the same runs by doc/plots/turn.py. SW turns
while FB, the capacitor side of the lead resistor, is still short of the
threshold, because the lead puts I x R on INT. VG sits below VTL on the rising
ramp and above it on the falling ramp, by an offset that follows the slope,
and each turn kicks it towards the other side before the integrator recovers.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - At 1 uA, extracted core
     - tt
     - ss_cold
     - ff_hot
   * - INT crossing VTH to SW rising (ns)
     - 30.1
     - 33.0
     - 29.5
   * - INT crossing VTL to SW falling (ns)
     - 35.5
     - 39.2
     - 30.4
   * - FB short of VTH at SW rising (mV)
     - 34.1
     - 40.4
     - 25.1
   * - FB short of VTL at SW falling (mV)
     - 26.2
     - 32.3
     - 21.4
   * - VG less VTL on the rising ramp (mV)
     - -22.6
     - -21.8
     - -23.1
   * - VG less VTL on the falling ramp (mV)
     - 21.2
     - 20.5
     - 22.5
   * - VG peak less VTL after the VTH turn (mV)
     - 50.9
     - 46.1
     - 54.5
   * - VG dip less VTL after the VTL turn (mV)
     - -49.2
     - -43.3
     - -54.8

7 Supply current
================

The VDD current averaged over the integration is drawn below against the
diode current at each corner, from benches/plots/supply.sp (conversions at
1 nA, 10 nA, 100 nA, 1 uA and 2 uA) run by doc/plots/supply.py through
``signoff sim benches/plots/plots.toml supply``, with the drawn leaves
extracted. The runs were made on commit e268829. Each light step
gets a wait of only 20 us, which is enough for the supply current but not for
the rebuilt current, so the counts of this testbench are not conversion
results.

.. image:: plot_supply.png

The plot counts the analog top alone. Its current rises with the light. It
reads 105.1 uA at 1 nA and 112.9 uA at 1 uA at tt, 94.0 uA to 99.8 uA at
ss_cold and 121.5 uA to 128.6 uA at ff_hot (1 nA to 1 uA).

The channel draws the analog top's current and that of bounce_logic, which
share VDD. The supply testbench (benches/supply.sp with benches/supply.py)
gives the channel's current at 1.8 V, 27 C and 1 uA. It runs one 1 uA
conversion on transistors with the drawn leaves extracted, replays the SW
edges of that conversion into a gate-level run of the routed logic, and adds
the logic's power from the kit's Liberty tables (tt, 25 C, 1.80 V) with the
routed parasitics and the switching of the whole integration. The figures
below are from ``signoff sim signoff/leap_bounce.toml supply --corner tt``
on commit aed6f1c.

.. list-table::
   :header-rows: 1

   * - Part
     - Source
     - Current averaged over the integration
   * - Analog top
     - transistors, drawn leaves extracted
     - 112.89 uA
   * - bounce_logic, as routed
     - Liberty power of the routed netlist
     - 8.94 uA
   * - Channel
     - sum
     - 121.8 uA, against the specification's 120 uA

The channel misses the specification's 120 uA by 1.8 uA, and the row is on
the pending list. Six registers and the clock gate's latch see every CLK
edge, which costs about 0.8 uW a register in the Liberty tables, and the
registers of the sequencer and the capture see one CLK edge in eight. A
transistor-level run of the routed logic outside CI, over 4 us of INTEGRATE,
read about 1.5 times less than the Liberty power of the same netlist (the
failure notes, section 20.3), so the Liberty figure is taken as an upper
bound.
At ff_hot (1.98 V, 70 C) the analog top alone lies above 120 uA, and the
specification states the supply current at 1.8 V, 27 C and 1 uA only.

8 Overrange
===========

MAX is set once k exceeds 255, that is above a current of about
255 x C x 1 V / 100 us. Because the MIM capacitance follows its corner, the
least current that reads MAX moves with the corner. It is drawn below from
the model, in the same range sweeps as section 5, which find it by bisection
between 1.5 uA and 5 uA.

.. image:: plot_max.png

The threshold at each corner is also the first row of the table in section 5.

Above full scale the integration ends early. The counter sets an overflow
flag on SW edge 257, the 129th rise, after which k exceeds 255 whatever the
state of SW. The flag is synchronised to the sequencer's tick by two
registers and ends INTEGRATE as if its 2000 CLK had run out, within the time
given in section 3.2. HOLD then follows as in a full conversion, so the
comparators are gated off, SW freezes, and COUNT and MAX are captured 24 CLK
after INTEG falls,
with DONE rising on the same CLK edge. The result is COUNT 255 and MAX 1.
RES then holds the charge of a shortened integration and carries no
information. A count of 256 edges sets no flag, so that conversion runs its
2000 CLK and reads COUNT 255 and MAX 1 at the normal end.

Ending the integration early stops the integrator slewing and the
comparators and the latch toggling for the rest of the 100 us. The
integrator keeps INT bouncing faster for brighter light, and the counter
counts in the SW domain, so brighter light never reads dark. The
overrange_max row of section 4 requires MAX at 3, 4 and 10 uA on transistors
at every corner. The model leaves out the integrator's slew limit (the model
document, section 9), which matters only above full scale.

9 Noise
=======

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise of a conversion is an estimate from two .noise runs
and the reset's kT/C, made by the model testbench at each corner. The terms
are the rise copy's current noise at 20 pA (input stage and copy), weighted
by the 100 us integration window, the shot noise of the photocurrent, the
noise at RES in HOLD (integrator and residue buffer), weighted by the
difference of the reference and hold reads 102 us apart, and the kT/C of the
integration capacitor. The kT/C term is taken in full, although the
reference is read after the reset opens and most of it cancels in the
residue, so the estimate errs high by that much.

.. include:: noise_figures.rst

At every corner almost all of the estimate is the wideband noise of the
integrator and the residue buffer at the two reads, and the stretch row at
20 pA is missed by far.

The 20 pA row of the specification is a stretch goal, judged from the model at
tt as the systematic error plus three times the noise on its side.

10 Layout
=========

The drawn leaves are generated by layout/core.py from one klayout.db script.
The copy mirrors are common-centroid with dummies, and the comparator's input
pairs are interdigitated with dummies at the row ends. The sizes below are
the bounding boxes of the top cells, generated by doc/plots/areas.py from the
GDS.

.. include:: layout_areas.rst

The views below are generated from the GDS by layout/plot.py.

.. list-table::
   :widths: 50 50

   * - .. image:: layout_input_stage.png
     - .. image:: layout_updown_copy.png
   * - input_stage
     - updown_copy
   * - .. image:: layout_int_cap.png
     - .. image:: layout_comparator.png
   * - int_cap
     - comparator
