.. ----------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

==================================
LEAP-BOUNCE design failure notes
==================================

Each note gives what was seen, its cause and the fix. Figures are from the
schematic at tt unless a corner is named.

1 Logic co-simulation
=====================

1.1 Second analysis with d_cosim
--------------------------------

A deck that ran ``tran``, then ``reset`` and a second ``tran`` lost the Icarus
process of the d_cosim instance and stopped. The cause is that the co-simulated
logic cannot be restarted inside one ngspice session. Every channel testbench
now runs all of its conversions in one transient, with the waits between them
in the same run.

1.2 Time reversal in the Icarus shim
------------------------------------

Large transient steps made ngspice reject a step after the logic had already
advanced, and the run stopped with a time reversal error from the Icarus VPI
shim. The clock is now bridged onto an analog tick node (CLKTICK), which keeps
the analog step near the clock edges short, and the maximum step is 2 us. The
slow idle clock (100 kHz, CLKRATE = 0) is used only through long waits.

2 Current copies
================

2.1 Rise copy ratio against current
-----------------------------------

The first NMOS mirror of the rise copy had a self-cascode device of W = 10 um,
L = 1 um above its W = 40 um, L = 16 um main device. Its ratio to the diode
current fell from 1.005 at 1 nA to 0.987 at 1 uA, so the ratio spread from 1 nA
to 1 uA was 1.8% (copy_sweep). The cascode device was too narrow to hold the
main device in saturation with its drain at 0.4 V. With W = 40 um and
L = 0.5 um the spread is 0.47%. The ratio at 200 pA is 0.968, 3% low, which the
dim row carries within its 10%.

2.2 Long PMOS devices
---------------------

A pfet_01v8 of W = 16 um and L = 32 um stopped ngspice with "could not find a
valid modelname" under the kit's combined models, although the model file
lists bins up to L = 100 um. The matched PMOS devices are therefore W = 64 um,
L = 16 um.

3 Comparators
=============

3.1 Trip-point mismatch
-----------------------

The first mismatch testbench ramped each comparator input only 15 mV either
side of its threshold, and 16 of 30 samples never tripped. The ramps now span
60 mV either side. The trip spacing error then measured 51.9 mV at 3 sigma
(tt, 30 samples), against the 6 mV limit. The cause is the small input pairs
(16 um2) and the 1 um2 loads of the comparator, whose mismatch dominates. The
row stays open until the comparator is resized.

3.2 Delay at 1 V/us
-------------------

The comparator's delay at a 1 V/us ramp is 7.4 ns at VTH and 11.1 ns at VTL
(comparator_trip), against the 5 ns budget. The row stays open.

4 Testbench scripting
=====================

4.1 Vectors across analyses
---------------------------

In copy_sweep, vectors made with ``let`` after one ``dc`` run were gone after
the next, because each analysis opens a new plot. Results are now kept in
control variables and composed into vectors once all runs are done.

3.3 First resize of the comparator
----------------------------------

A resize outside the product tree (NMOS pair W = 80 um, L = 1 um, PMOS pair
W = 200 um, L = 2 um, long loads of W = 12 um and 8 um, L = 8 um) brought
each trip point's sigma to about 1 mV at tt, 30 samples. The spacing error
was still 9.0 mV at 3 sigma, because the long loads delay the output by about
100 ns, which shifts both trip points outward on the mismatch ramps, and the
delay at 1 V/us rose to 113 ns. The cell in the channel was left unchanged.
The conflict is that load area lowers the offset and raises the delay at a
fixed current, so the next attempt needs another topology (offset storage
or a preamplifier with short, low-impedance loads) rather than larger
devices.

5 Channel at the corners
========================

5.1 Overrange at ss_cold
------------------------

At 3 uA the channel must read MAX. At ss_cold (1.62 V, 0 C, MIM high) it read
k = 249 with MAX clear in the sign-off run, while tt and ff_hot read MAX. The
rebuilt current is about 6% below the diode current there. The cause is
headroom in the input stage at 3 uA, where the PMOS diode's gate (GP) falls
toward IN and the NMOS that drains GP leaves saturation, on top of the MIM's
high corner. No fix is in yet, and the row is open.

6 Sign-off flow
===============

6.1 Verdict check in make
-------------------------

The first clean-clone CI run ended its sign-off with SIGNOFF OPEN, but make
stopped, because its check expected the last line to be exactly the verdict,
while signoff appends the design name and a summary. The check now matches
the verdict word followed by a space.

6.2 Pending row of a stretch figure
-----------------------------------

A pending row for the model's 20 pA stretch figure failed the run, because a
stretch row never fails and a pending row must have something failing under
it. The stretch figure is now carried by the pending key of the model.

6.3 Fault patch against a revised cell
-------------------------------------

The CI run on commit db98eb8 ended SIGNOFF FAIL with every row of the
channel met or pending, because the integrator's planted fault no longer
applied: the patch carried the nulling resistor's old comments and width as
context. The patch was made again against the revised cell. A scratch AC run
of the integrator loop with its 0.1 pF Miller capacitor gave 6 to 14 degrees
of phase margin at ff_hot and ss_cold, so the fault still moves its row, and
the next CI run caught it.

7 Comparator redesign
=====================

7.1 Resistor-loaded complementary comparator
--------------------------------------------

The comparator was rebuilt as two paths into one high-impedance node. The
NMOS pair (nfet_01v8, W = 12 um, L = 5 um, 4 uA tail) works into 200 kohm
res_high_po loads to VDD and drives an nfet_01v8 pair of 10 um2. The PMOS
pair (pfet_01v8_lvt, W = 60 um, L = 5 um, well on its tail, 6 uA) works into
200 kohm loads to VSS and drives an nfet_01v8_lvt pair of 10 um2. Both second
stages reach O2 through mirrors, and two inverters drive OUT. A pfet_01v8 pair
cannot be used at 0.4 V, because its source sits near 1.6 V at 3 uA and
starves the tail. The attempts below were run with comparator_trip at tt and
with 30 samples of the comparators and bias alone (seeds 1 to 30).

The following table lists each attempt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Spacing, mean plus 3 sigma (mV)
     - Delay at 1 V/us, up and down (ns)
     - Current (uA)
   * - 1
     - PMOS pair W = 30 um, L = 10 um, 4 uA, 200 kohm
     - 13.6 (sigma 3.2)
     - 40, 80
     - 14.1
   * - 2
     - PMOS tail 6 uA, 250 kohm
     - 5.7 (sigma 1.07)
     - 40, 56
     - 15.6
   * - 3
     - second-stage tails 4 uA, mirrors L = 1 um
     - not run
     - 26, 52
     - 21.4
   * - 4
     - second-stage pairs of 4 um2
     - not run
     - 24, 42
     - 15.8
   * - 5
     - second-stage tails 3 uA
     - not run
     - 28, 52
     - 18.6
   * - 6
     - PMOS pair W = 60 um, L = 5 um, 200 kohm, second-stage NMOS W = 20 um, L = 0.5 um
     - 5.7 (sigma 1.25)
     - 30, 42
     - 18.8
   * - 7
     - PMOS pair W = 80 um, L = 6 um, second-stage NMOS L = 1 um
     - 7.07 in mismatch
     - 32, 58
     - 18.8

Attempt 6 was the cell until the design of section 7.3. In the mismatch
testbench (30 samples, tt) its spacing error was 7.02 mV at mean plus 3 sigma
(mean 1.7 mV, sigma 1.77 mV), against 6 mV. Each trip point has about 0.9 mV sigma at VTH
and 1.2 mV at VTL, and the PMOS path carries the excess. About 1 mV of the
mean is the delay on the 12 mV/us ramps.

The delay at 1 V/us is 42.3 ns at tt, 42.2 ns at ss_cold and 38.4 ns at
ff_hot, against 5 ns. It is set by the first stage. Before each crossing the
pair is fully steered, and the resistor nodes (25 fF at A, 37 fF at B, with
200 kohm) recover only as the ramp brings the input back, so they lag the
input by 15 to 40 ns. On the PMOS side the high-going node also runs into the
tail, which leaves that device in triode until the crossing. Shorter delay at
the same matching needs more first-stage current than the 20 uA allows, or a
first stage that is kept out of saturation.

7.2 Mismatch samples of the two testbenches
-------------------------------------------

comparator_mismatch and mismatch give the same spread but not the same
samples. With seed N the comparators draw their mismatch at a different place
in ngspice's random sequence in each deck, because mismatch also holds the
input stage, the copy and the buffer. Seeds 1 to 8 read 2.26, 3.61, 0.14,
2.28, 1.92, 1.14, 4.72 and 0.12 mV in mismatch, and 0.38, 0.98, 2.64, 2.81,
2.42, 3.59, 1.82 and 2.99 mV in comparator_mismatch.

7.3 Three-stage preamplifier comparator
---------------------------------------

The third design keeps resistor loads in the first stage but lowers them, so
that the first-stage nodes settle in a few ns and never pin at a rail, and
makes up the gain in later stages. It replaced the cell of section 7.1. The
sizes are given in the following table.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Current (uA)
   * - NMOS preamplifier
     - nfet_01v8 pair W = 20 um, L = 3 um, res_high_po loads of 100 kohm
     - 4.7
   * - PMOS preamplifier
     - pfet_01v8_lvt pair W = 100 um, L = 3 um, well on its tail, 100 kohm loads on a common 85 kohm leg
     - 4.7
   * - Second stage
     - nfet_01v8 pair and nfet_01v8_lvt pair, each W = 8 um, L = 1 um, sharing 150 kohm loads
     - 2 + 2
   * - Third stage
     - nfet_01v8 pair W = 1 um, L = 0.5 um into a pfet_01v8_lvt mirror
     - 2
   * - Output
     - pfet_01v8_lvt common-source stage with a 1 uA sink, then two inverters
     - 1

The pairs are shorter than before at the same area (60 um2 and 300 um2 a
device). On a 1 V/us ramp the moving gate pushes its channel charge into its
own drain (about 0.1 pF of gate-to-drain transcapacitance for the NMOS device
of L = 5 um and 0.2 pF for the PMOS one), and this current opposes the signal
by several mV at that slope. Shortening L lowers that charge.

The figures below are on the schematic. Spacing is from the mismatch
testbench (tt, 30 samples), the rest from comparator_trip at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Spacing error, mean and 3 sigma (mV)
     - 5.98 (mean 0.82, sigma 1.72)
     - not run
     - not run
   * - Delay at 1 V/us, up and down (ns)
     - 16.0, 22.3
     - 16.0, 24.1
     - 16.0, 26.4
   * - Current at mid-rail (uA)
     - 18.3
     - 17.2
     - 19.1
   * - Trip points against VTH and VTL (mV)
     - 0.02, -0.01
     - 0.05, -0.06
     - -0.03, 0.70

The spacing row is met, but with little margin. The lower trip point now
carries 1.70 mV sigma and the upper one 0.91 mV, against 1.46 mV and 0.60 mV
for the cell of section 7.1 in the same samples (whose spacing read 6.46 mV
there, mean 2.16 mV). The mean fell from 2.16 mV to 0.82 mV with the shorter
delay, and that pays for the larger sigma. The first-stage gains are only
about 4 (NMOS) and 3 (PMOS), so the second-stage pairs of 8 um2 still add
about 1 mV at VTL. A sweep in the comparator-only testbench showed the
trade: loads of 50 kohm and 40 kohm gave 12 and 18 ns but 10.1 mV of
spacing, and second-stage pairs of 4 um2 gave 6.0 mV.

The delay is still 3 to 5 times the 5 ns row. At tt the PMOS path takes
about 10 ns in the first stage (load time constant and the ramp's charge
push), 4 ns in the second and 6 ns in the third stage and the common-source
stage, whose node O3 must fall from VDD with 1 uA. The NMOS path takes about
7, 2 and 5 ns. Less delay at the same matching needs more current in the
PMOS first stage than the 20 uA allows, or offset storage.

The load on INT from both instances at 100 kHz is given below.

.. list-table::
   :header-rows: 1

   * - INT (V)
     - Upper instance (fF)
     - Lower instance (fF)
     - Sum, this cell (fF)
     - Sum, cell of section 7.1 (fF)
   * - 0.4
     - 626
     - 616
     - 1242
     - 2109
   * - 0.9
     - 118
     - 729
     - 847
     - 804
   * - 1.4
     - 764
     - 963
     - 1727
     - 1745

8 Block testbenches of the loop
===============================

8.1 Charge windows on coarse steps
----------------------------------

The first copy_edge deck integrated the IOUT current with ``meas integ`` and
``meas avg`` over windows whose ends fell between time points 10 ns apart.
A window with no turn read -0.08 fC and a known 1 fC pulse read 0.96 fC. The
cause is that both measures start and stop on the nearest points, and 100 nA
over a few ns is a fraction of a fC. A marker source now puts a PWL corner at
every window end, so each window starts and ends on a point, and the two
checks read 0.0004 fC and 0.9996 fC.

8.2 Seven digits in meas results
--------------------------------

``meas ... when`` returns absolute times rounded to seven digits, which is
0.1 ns at 100 us. Taken as the split between the copy currents, that moved
the turn charge by up to 0.01 fC. The delay of the SW edge is now measured from the
event time with ``trig at=`` and ``targ``, and loop_delay states the 0.01 ns
left by two absolute times.

8.3 Step size at the turn
-------------------------

With a 10 ns step limit the fast part of the turn charge was 0.01 fC (rising
turn) and 0.05 fC (falling turn) away from a run with a 0.5 ns limit, because
the steps after each edge were too long for the switch nodes. A truncation
tolerance of trtol = 0.1 brings both within 0.003 fC at a ninth of the run
time. In loop_delay the same 5 ns limit made the comparator and latch switch
inside one step, so both slopes read 3.50 ns at VTH. With trtol = 0.1 and
reltol = 1e-4 the delays are within 0.01 ns of a 0.1 ns step limit.

8.4 Trapezoidal ringing in held currents
----------------------------------------

In loop_delay the current of the source that holds IOUT at 0.4 V rang from
point to point after each swap and grew over tens of ns, and one delay read
negative. In startup_step the diode current alternated between 145 pA and
256 pA on 20 us steps and the copy current by 0.4%. Both are the
trapezoidal rule on a capacitive node held by an ideal source. Both decks now
use Gear integration. The startup testbench had the same alternation, which
moved the last crossing of its 1% band, and uses Gear as well.

8.5 Time step too small at the end of a run
-------------------------------------------

latch_runts stopped a few of its 60 transients at their last point with
"timestep too small" on a runt source, with a 20 ps step limit. A 25 ps limit
ran 74 trial runs and every corner without it. A run that stops early still
ends in an ngspice error, which voids it.
9 Layout
========

9.1 First DRC misses of the device drawing
------------------------------------------

A lone nfet in a p-tap ring, drawn with klayout.db, first failed on four
points. The ring's p implant was one filled box, so it covered the n
diffusion (nsdm_psdm_overlap). A drain bar over one contact column was
0.29 x 0.26 um, under the 0.083 um2 met1 area, and bars are now at least
0.36 um long. A dummy gate's poly contact sat 0.23 um from the p diffusion,
where Magic asks 0.235 um (licon.9 + psdm.5a), and it now sits 0.25 um away.
In int_cap, a via2 under capm broke Magic's capm.8 (0.1 um), so INT enters a
tab of the bottom plate outside capm, and a via1 and a via2 pad 15 nm apart
left a met2 notch (m2.2).

9.2 Top plate met4 in the extraction
------------------------------------

With met4 over the whole capm, the extracted int_cap measured 1.044 pF at
0.9 V (capacitance, tt), against 1.000 pF on the schematic. Magic counts met4
over capm as met4 to the bottom plate, 43 fF here, although capm screens that
field in silicon. The top plate is now contacted by one column of via3 under
a 0.6 um met4 strip, and the extraction gives 1.004 pF.

9.3 Reset charge from MID coupling
----------------------------------

The extracted int_cap left 0.27 fC on VG at the reset opening (capacitance,
tt), against 0.011 fC on the schematic and the channel's 0.2 fC row. A run of
the schematic with the extracted MID couplings added (1.0 fF to RSTD, 1.1 fF
to RSTB) gave 0.25 fC, and one with the same total to VSS gave 0.04 fC, so the
coupling from the reset drive into MID is the cause, not the load. Splitting
the MID riser, so that no MID wire runs beside a reset gate riser, brought it
to 0.245 fC. The remaining coupling is inside the drawn switches, and the row
stays open.

9.4 Dummies that LVS keeps
--------------------------

The first input_stage layout failed LVS with one nfet and one pfet too many.
Its dummies shared a column with their neighbouring finger, so their source
and drain carried that finger's net (IN, P2M) while the gate sat on the
supply, and netgen keeps such a device. It drops a dummy only when gate,
source and drain are one net. XP2M now sits on a diffusion of its own, since
a dummy tied wholly to P2M would put about 2 pF on that node, and XN2 has no
dummies, since the ratio of XN1 to XN2 only sets how closely IN follows VB.
Every remaining dummy is tied wholly to its supply.

9.5 Finger width of the copies
------------------------------

With the input diode drawn as four fingers of 16/16 and the copies still a
single 64/16 device in the schematic, the rise copy ratio at 200 pA fell from
0.968 to 0.925 (startup, tt). A schematic run with XP1M as four 16/16
devices gave 0.942 against 1.010 for one 64/16 device, both with
gmin = 1e-15, so the models themselves depend on the finger width. The
copies are now drawn with the same fingers as the diode (16/16, cascodes
8/0.5), and with both cells extracted the ratio is 0.999.

9.6 gmin in the copy ratio
--------------------------

With both cells extracted, copy_sweep gave a ratio spread of 1.15% at
ss_cold (0.71% on the schematic) and 1.00% at tt, against the 1% row. Both
copies gained a current of 4 to 7 pA that did not change with temperature.
The cause is ngspice's default gmin of 1e-12 S across every junction, which
draws about 1 pA from GP and IN for each drain finger at about 1 V, and the
drawn cells have more fingers than the schematic. With gmin = 1e-15 in the
same runs the ratios at 200 pA of the schematic and the extraction agree
within 0.1%, and the spread at ss_cold is 1.16% extracted and 1.43% on the
schematic. copy_sweep and startup ran at the default gmin, so their figures
at 200 pA and 1 nA carried this error. Both now run at 1e-14 (section 9.17).

9.7 Supply strap across the bars of a finger row
------------------------------------------------

The first LVS of the comparator found TP, B1 and B2 on one net. The
p-pair row has its source and drain bars below the diffusion, and the supply
bar of a row is strapped straight down to its ring, so with TP nearest the
diffusion the strap crossed the B1 and B2 bars. A supply bar must be the
outermost bar of its row, and the p pair now lists TP last.

9.8 Dummy resistors and risers of one net
-----------------------------------------

A dummy strip is dropped by LVS only when both ends and its body are on one
net, so every dummy res_high_po strip is strapped over its length in met1 and
tied to VSS. A dummy whose riser missed its strap stayed in the layout as a
seventh resistor. Two risers of the same net 0.2 um apart left a met2 gap
under 0.14 um (m2.2 and Magic's met2.2), so risers of one net either share an
x or keep the 0.5 um pitch of risers of different nets.

9.9 Folded res_high_po strips
-----------------------------

Magic extracts each straight strip as res_high_po_0p35 with l equal to the
length of the resistor marker (66/13) between the contact slots, and LVS adds
the strips in series. The kit's model gives every strip its own head of about
0.7 kohm with its own mismatch, so a 100 kohm load in ten strips carries about
7 kohm of heads where the schematic's single device carries one.

9.10 Compact comparator floorplan
---------------------------------

The comparator is now drawn in two rows either side of the track channel,
with each load beside the drains it loads. The lower row holds the NMOS tail
and pair, the A loads and the second-stage NMOS pair (XM2A, XM2B), and the
upper row holds the PMOS tail, the PMOS pair, the B loads with XRBC, the
second-stage lvt pair (XQ2A, XQ2B), the F loads and the third-stage pfets.
The first-stage pairs face the channel with their drain bars, so B1, B2, A1
and A2 no longer rise across the devices. The tail bar runs between the two
drain bars of the NMOS pairs. Every first-stage load is two strips of 50 um
and every F load four strips of 37.5 um, so a load carries two or four heads
instead of ten or sixteen.

The extracted netlist was run with its parts changed one at a time
(mismatch, tt, 30 samples). Without any parasitic capacitance the lower trip
point spread as much as with it (5.0 and 5.1 mV at 1 sigma), and the 0.17 pF
of well on TP changed neither trip point. Merging the four 6 um fingers of
XTP into one device brought the spread to 2.1 mV, because the kit's mismatch
of a narrow finger is well above its share of the whole device. The tails are
now single wide fingers (XTN two of 8 um).

The following table lists the extracted figures at tt.

.. list-table::
   :header-rows: 1

   * - Layout
     - Spacing, 3 sigma of 30 samples (mV)
     - Lower trip sigma (mV)
     - Delay at 1 V/us (ns)
     - Extracted capacitance on A1, B1, F1 (fF)
   * - previous floorplan
     - 20.5
     - 5.8
     - 61.9
     - 32, 45, 32
   * - rows with loads beside the drains
     - 17.0
     - 5.1
     - 42.3
     - 18, 30, 22
   * - tails as single fingers
     - 6.82
     - 1.66
     - 38.1
     - 19, 31, 24

The spread now matches the schematic's within 0.4 mV, and the remaining error
is the mean, 1.9 mV against 0.9 mV on the schematic. Removing the extracted
capacitance of G3, O3, O4, XC, OUT and S3 alone brings the mean back to
0.9 mV, so the third stage's wiring across the channel is what is left. A
well drawn just around the PMOS pair, with n-taps at its ends, failed Magic's
LU.3, because the middle drain columns lie more than 15 um from a tap
contact, so the pair keeps its full ring. Rows of the channel shared between
nets whose tracks do not overlap were not drawn. The rows stay open.

9.11 Third stage in columns
---------------------------

On the floorplan of section 9.10 the third stage's nfets sat at the right end
of the lower row and its pfets about 25 um further right in the upper row, so
G3, O3, O4, XC and OUT each ran 20 to 32 um along the channel on neighbouring
tracks. O3 carried 15.3 fF of wiring (6.9 fF of it to G3) and O4 11.6 fF
(3.7 fF to XC and 2.3 fF to O3). Both are high-impedance nodes driven by
1 uA, and on the 12 mV/us ramp of the mismatch testbenches their load reads
as trip delay. The extracted netlist was simulated with these capacitors
removed one group at a time (comparator_mismatch, tt, 30 samples). Without
the O3 wiring the mean fell from 1.88 mV to 1.24 mV, and with the wiring
moved to VSS instead of removed it fell to 1.30 mV, so the load and the
coupling between the inverting nodes each account for about half.

The third stage is now drawn in columns, with every nfet below the pfet that
shares its drain or gate (pair under mirror, XT4 under XM4, and each output
inverter's nfet under its pfet), and n3 is placed so that the columns line
up across the channel. XT3 moved to the right end of n3. G3 and O3 rise from
opposite ends of their bars, XT4 has its drain on the left and its gate pad
on the right, so O4 no longer runs beside NB, and the tracks of O3 and O4
are no longer neighbours. The F1 and F2 tracks grew by 14 um to reach the
pair, which costs little because those nodes are loaded by 150 kohm.

The extracted wiring and the figures at tt are given below. Spacing is the
3 sigma figure of 30 samples in each testbench, and delay is from
comparator_trip.

.. list-table::
   :header-rows: 1

   * - Figure
     - Floorplan of section 9.10
     - Third stage in columns
   * - Wiring on O3, O4 (fF)
     - 15.3, 11.6
     - 8.2, 8.5
   * - comparator_mismatch spacing (mV)
     - 6.82
     - 5.84
   * - mean, sigma (mV)
     - 1.88, 1.65
     - 0.97, 1.63
   * - lower trip sigma (mV)
     - 1.66
     - 1.61
   * - mismatch spacing, channel testbench (mV)
     - 7.38
     - 7.38
   * - mean, sigma (mV)
     - 1.04, 2.11
     - 0.74, 2.21
   * - lower trip sigma (mV)
     - 1.58
     - 1.88
   * - Delay at 1 V/us, up and down (ns)
     - 38.1 (down)
     - 26.0, 32.4

The mean is now within 0.1 mV of its value with no third-stage wiring at all
(0.92 mV), and the comparator's own row is met. The channel testbench is not
helped, because its samples spread the lower trip point more. Every change to
the layout renumbers the extracted devices and so redraws which random
values fall on which device, and the lower trip sigma of the channel
testbench moved from 1.58 mV to 1.88 mV with no change to any device. In
that testbench 3 sigma of the spacing alone is 6.6 mV, so the remaining
error is the spread and not the layout.

9.12 First-stage gain and third-stage area
------------------------------------------

With the third stage in columns the spread was left. On the schematic
(comparator_mismatch, tt, 60 samples) the lower trip point spread 1.48 mV.
Setting the threshold mismatch of one device family to zero at a time, with
the same samples, left 1.25 mV without the lvt pfets, 1.30 mV without the lvt
nfets, 1.12 mV without the standard nfets and 1.45 mV without the resistors.
The standard nfets were the largest part although the lower trip point is set
by the PMOS pair, because the third-stage pair of 0.5 um2 and the idle NMOS
pair of the second stage sat behind a first-stage gain of only 3.
Enlarging the third-stage pair alone four times brought the lower trip sigma
to 1.34 mV.

The cell was changed as follows.

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - Now
   * - XRA1, XRA2, XRB1, XRB2
     - 100 kohm
     - 200 kohm, four strips of 50 um
   * - XRBC
     - 85 kohm
     - 35 kohm, so that B1 and B2 stay near 0.6 V
   * - XM2A, XM2B, XQ2A, XQ2B
     - W = 8 um, L = 1 um
     - W = 4 um, L = 1 um, four fingers of 1 um
   * - XM3A, XM3B, XD3, XM3
     - W = 1 um, L = 0.5 um
     - W = 2 um, L = 1 um

The larger loads double the first-stage gains (about 8 for the NMOS pair and
6 for the PMOS pair), so every later stage counts for half. The smaller
second-stage pairs keep the first-stage nodes light. With them at 8 um2 and
both loads at 200 kohm the extracted delay at ff_hot rose to 48.4 ns, because
at ff_hot the NMOS pair still conducts at VTL and A2 recovers slowly from the
100 mV overdrive ahead of the step. XRA1 and XRA2 at 150 kohm gave 44.7 ns
there, but an extracted lower trip sigma of 1.24 mV against 1.02 mV (150
samples), since the NMOS path adds gain at VTL in the drawn cell.

The extracted figures are listed below. The first two rows are the 30-sample
rows of the two testbenches, and the third is comparator_mismatch over 150
other seeds (1001 to 1150), which varies less with the drawing of the
samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Third stage in columns
     - Gain and area
   * - comparator_mismatch spacing, mean, sigma (mV)
     - 5.84, 0.97, 1.63
     - 5.36, 1.39, 1.32
   * - mismatch spacing, mean, sigma (mV)
     - 7.38, 0.74, 2.21
     - 5.09, 0.88, 1.40
   * - comparator_mismatch, 150 samples (mV)
     - not run
     - 5.36, 1.13, 1.41
   * - Lower trip sigma, both testbenches (mV)
     - 1.61, 1.88
     - 1.42, 1.12
   * - Wiring on A2, B2, O3 (fF)
     - 22.8, 33.1, 8.2
     - 21.9, 33.2, 7.7

The comparator_trip figures of the new cell follow, extracted and, in
parentheses, on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Delay at 1 V/us, up (ns)
     - 28.0 (16.0)
     - 30.1 (18.0)
     - 29.7 (18.0)
   * - Delay at 1 V/us, down (ns)
     - 36.2 (24.0)
     - 38.5 (26.4)
     - 44.4 (28.4)
   * - Upper trip point (mV)
     - 0.09 (0.02)
     - 0.12 (0.04)
     - 0.05 (-0.01)
   * - Lower trip point (mV)
     - -0.10 (-0.01)
     - -0.15 (-0.06)
     - 0.71 (0.73)
   * - Current at mid-rail (uA)
     - 18.3
     - 17.2
     - 19.2

Both spacing rows are now met and the delay is below that of the floorplan of
section 9.10 (38.1 ns at tt, 45.6 ns at ff_hot). The input pairs are
unchanged, so the load on INT is as before. The delay row of 5 ns is still
missed by the same margin.

9.13 Reset drive in two steps
-----------------------------

After the split MID riser of section 9.3, the extracted int_cap left
0.282 fC on VG at the reset opening at tt (capacitance), 0.308 fC at ss_cold
and 0.232 fC at ff_hot. Schematic runs with 1 fF added from MID to one reset
net at a time showed that only the net that switches while the VG side is
still closed matters. RSTB rises about 0.2 ns before RSTD falls, and 1 fF
from MID to RSTB added about 0.3 fC, while 1 fF to RSTD took about 0.09 fC
off. The drawn cell had 1.0 fF from MID to RSTB.

Two more inverters now give RSTB2 and RSTD2, one and two stages after RSTD.
The VG-side nfet opens on RSTD, and everything else on MID (the VG-side pfet,
the INT side and the park) as well as the nfet dummy on VG switches on the
later pair. MID is then held through the INT side while the VG side opens,
and RSTB reaches no device on MID. The extraction has no coupling from MID to
RSTB, 0.87 fF to RSTD and 1.0 fF to the later pair, which runs in the same
schematic with under 0.01 fC a fF. The switch and dummy sizes are unchanged.

The following table gives the figures of the capacitance testbench with the
drawn int_cap extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reset charge before (fC)
     - Reset charge now (fC)
     - Hold charge before (fC)
     - Hold charge now (fC)
     - Window now (%)
   * - tt
     - 0.282
     - 0.024
     - 0.066
     - 0.091
     - -0.110
   * - ss_cold
     - 0.308
     - 0.027
     - 0.083
     - 0.106
     - -0.195
   * - ff_hot
     - 0.232
     - 0.010
     - 0.042
     - 0.069
     - -0.071

The schematic alone now leaves 0.088 fC at tt, because with MID held the
switch charge divides between VG and MID, and the coupling from MID to RSTD
returns most of it in the drawn cell. The hold charge rose by about 0.025 fC
at every corner, which matches the coupling from VG to HLDB growing from
0.138 to 0.153 fF as the hold columns moved two places along. The extracted
capacitance is 1.0039 pF at tt, as before, and the cell passes DRC, LVS and
its planted fault.

9.14 Dark excess at ff_hot
--------------------------

The darkness testbench with the core extracted read 7.27 pA at ff_hot against
the 6 pA row, and 7.20 pA with the reset drive of section 9.13 (-1.78 pA at
tt, -0.63 pA at ss_cold). The same deck with the MIM at its nominal corner
(parameters_cap_nom and res_typical__cap_typical in place of the low files)
read -0.31 pA. At ff_hot the MIM is 0.886 pF (capacitance) while the rebuild
assumes 1 pF, so the charge of the diode's own 55.6 pA of dark current at
70 C is rebuilt 13% high, about 7.4 pA. The row's budget of edge charge and 1 pA of leakage
on each node does not hold this gain error, and no change inside int_cap
can remove it.

Sense sources at the IOUT and VG ports of int_cap in the ff_hot run gave the
remaining terms. From 2 us after INTEG rises to 2 us before it falls, the
copy sank 59.6 pA against the diode's 55.6 pA, and the MIM took 0.48 pA less
than the copy delivered, which is the net leakage into VG of int_cap and the
integrator input. The INTEG rise, where the hold switch closes and the copy's
park opens together, put about 0.3 fC into VG, and the INTEG fall 0.08 fC.

The diffusions of int_cap on VG were measured one device at a time from the
extraction in a DC deck at ff_hot, with the gates at their integration levels
and MID at 0.4 V. The table below gives the current each device drives into
VG, positive into VG.

.. list-table::
   :header-rows: 1

   * - Device
     - Diffusion and body
     - VG = 0.2 V (pA)
     - VG = 0.4 V (pA)
     - VG = 1.0 V (pA)
   * - XRDP, with every p diffusion on VG lumped
     - p+ in the n-well at VDD
     - 0.67
     - 0.67
     - 0.67
   * - XRGP, off
     - p+ to MID at 0.4 V
     - 1.26
     - 0.35
     - 0.08
   * - XHDP, off
     - p+ with the gate at VDD
     - 1.14
     - 0.32
     - 0.08
   * - XHP, on
     - p+ to IOUT
     - 0.18
     - 0.18
     - 0.18
   * - XRDN, with every n diffusion on VG lumped
     - n+ in the substrate at VSS
     - -0.68
     - -0.68
     - -0.68
   * - XRGN, XHN and XHDN
     - n+
     - -0.39
     - -0.39
     - -0.39

The junction currents barely depend on their reverse bias above 0.2 V, and
the n+ current vanishes only at zero bias. The off pfets add a current that
falls as VG rises, which is gate-induced drain leakage under a gate at VDD
and, in XRGP, also its channel current from MID. At VG = 0.4 V the p side drives 1.5 pA into VG and the n side
draws 1.1 pA, so int_cap puts a net 0.44 pA into VG during integration
(0.52 pA in hold, where the capacitance testbench reads 514 fA). That lowers
the rebuilt current by 0.44 pA, against the sign of the excess, so fewer or
smaller diffusions on VG would raise the figure and none were changed.

Magic gives the dummy that lumps each polarity the whole 0.89 um2 of that
polarity on VG and still gives the other devices their own areas, so the
extraction carries about 1.5 um2 of each and overstates both junction
currents by up to 1.7 times. The net current is small either way. The row
stays open.

9.15 Copy headroom above full scale
-----------------------------------

Above full scale the overrange testbench read 3 uA as k = 238 and 10 uA as
218 to 234 at ss_cold, without MAX, and the copies were thought to stop
following the diode near 2.8 uA. The extracted input stage and copy were
run from 1 to 10 uA in the copy harness, with IOUT held at 0.35, 0.40 and
0.45 V. Both copies followed the diode at every corner, as the following
table shows for IOUT at 0.40 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise copy at 4 uA, 10 uA
     - Fall copy at 4 uA, 10 uA
     - GP and IN at 10 uA (V)
   * - tt
     - 0.989, 0.987
     - 1.001, 1.000
     - 0.48, 0.37
   * - ss_cold
     - 0.986, 0.983
     - 1.000, 0.999
     - 0.26, 0.21
   * - ff_hot
     - 0.992, 0.990
     - 1.001, 1.001
     - 0.72, 0.40

At ss_cold and 10 uA the NMOS pair of the input stage (XN2) leaves
saturation, because GP falls to 0.26 V, and IN drops from 0.4 V to 0.21 V.
The diode current still flows through XP1M, so the copies do not see it. At
ss_cold the rise copy keeps 95% of its current down to an IOUT of about
0.14 V at 4 uA and 0.17 V at 10 uA, and the fall copy up to about 1.4 V and
1.3 V.

The waveforms of the channel at 4 uA and ss_cold (overrange, 30 us, with
VG, IOUT, INT and the copy current saved) show the limit. After the lower
turn INT has fallen to 0.14 V, and it then rises at about 3.3 V/us, while
4 uA on the high-corner MIM needs 3.6 V/us. VG falls to 0.09 V within
0.15 us and stays there through the rise phase, so the rise copy sinks
3.2 uA with its drain at 0.08 V. During each fall phase VG rises to 0.82 V
and IOUT to 1.08 V, where the fall copy still delivers 3.98 uA. The count
above full scale is set by the integrator's swing and slew, not by the
copies. With the cell of section 9.17 the same run shows VG at 0.14 V and
3.32 uA in the rise phases (medians from 20 to 30 us), and the overrange
testbench reads k = 237, 222 and 217 at 3, 4 and 10 uA at ss_cold, none
with MAX.

The copy_sweep testbench now prints the lower copy ratio at 4 uA over IOUT
from 0.35 to 0.45 V (ratio_4u), with a row of at least 0.95.

9.16 Sources of the copy ratio spread
-------------------------------------

copy_sweep read a ratio spread of 1.15% at ff_hot with both cells extracted,
against the 1% row. The ratios of the extracted cells of commit cc22e96, from
one operating point a current in the copy harness with IOUT at 0.4 V, are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner, gmin
     - Rise copy at 1 nA, 100 nA, 1 uA
     - Fall copy at 1 nA, 100 nA, 1 uA
   * - tt, 1e-12
     - 1.0015, 0.9983, 0.9936
     - 1.0095, 1.0005, 1.0004
   * - ss_cold, 1e-12
     - 1.0003, 0.9959, 0.9906
     - 1.0077, 1.0005, 1.0002
   * - ff_hot, 1e-12
     - 1.0041, 1.0004, 0.9964
     - 1.0121, 1.0007, 1.0006
   * - tt, 1e-15
     - 1.0060, 0.9983, 0.9943
     - 1.0006, 1.0008, 1.0015
   * - ss_cold, 1e-15
     - 1.0046, 0.9950, 0.9905
     - 1.0011, 1.0008, 1.0003
   * - ff_hot, 1e-15
     - 1.0089, 1.0005, 0.9964
     - 1.0025, 1.0006, 1.0006

Two errors overlap. The fall copy's excess at 1 nA (0.8 to 1.2%) is ngspice's
default gmin. Across the PMOS junctions of the steering switches and the
cascodes it injects about 7 pA into FALL, RISE and IOUT from their wells,
which raises the fall copy and lowers the rise copy, and it adds about 2 pA
on the diode side. With gmin at 1e-15 the fall copy's excess is 0.25% at
ff_hot, which is the junction leakage at 70 C. The rise copy falls by 1.2 to
1.4% from 1 nA to 1 uA at every corner, and the default gmin hid part of it.
Its NMOS mirror was self-cascoded, with the diode side's drain at RD and the
output's at RISE = 0.4 V. RD rises from 0.2 to 0.34 V at 1 nA to 0.52 to
0.6 V at 1 uA, and the output current moved by about 0.5% for 100 mV of
drain, so the ratio followed RD. The schematic, with single devices of
64 um and 40 um, drifted by 1.3 to 1.4% as well, so the finger width of
section 9.5 is not the cause.

9.17 Cascode bias for the rise mirror
-------------------------------------

The NMOS mirror was first varied in the copy harness with the extracted
input stage and a schematic copy written as the drawn fingers (four of
10/16 and four of 10/0.5 on each side of the mirror), with gmin at 1e-14. The following table gives the rise copy's spread from
1 nA to 1 uA for each variant. The drawn fingers here carry their own
diffusions, so the 70 C leakage and the ff_hot figures are higher than in
the extraction.

.. list-table::
   :header-rows: 1

   * - NMOS mirror
     - tt (%)
     - ss_cold (%)
     - ff_hot (%)
   * - self-cascode, cascodes 10/0.5 (as drawn)
     - 1.30
     - 1.46
     - 1.75
   * - self-cascode, cascodes 10/1
     - 0.94
     - 0.99
     - 1.48
   * - self-cascode, cascodes 10/2
     - 1.05
     - 1.17
     - 1.51
   * - self-cascode, sixteen cascode fingers of 10/0.5
     - 0.33
     - 0.45
     - 0.84
   * - cascodes on VCN from a quarter copy
     - 0.14
     - 0.26
     - 0.72

The cascodes now take their gate from VCN, a bias made by a quarter copy of
GP (XBM, W = 4 um, L = 4 um, with XBC of 4/0.5) into a diode of W = 1 um,
L = 8 um (XBN), so ND and NO sit at one level whatever RD does. XBM needs no
matching and is short, which keeps its gate charge off GP. The bias costs a
quarter of the diode current. XBN sits beside the NMOS cascodes and XBM and
XBC beside the PMOS cascodes, and the cell grew by 0.7% for the VCN track
in the middle channel. At ss_cold the rise copy keeps 95% of its current
down to an IOUT of 0.125 V at 4 uA and 0.175 V at 10 uA.

copy_sweep now runs with gmin at 1e-14. At 1e-15 the ratios scattered by
about 0.2% from one current to the next at tt and ss_cold, where ngspice's
operating point of the parked nodes is poorly defined, and at 1e-14 a
junction carries about 0.01 pA. The figures of copy_sweep are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Ratio spread, 1 nA to 1 uA (%), extracted
     - 0.173
     - 0.271
     - 0.229
   * - Ratio spread (%), schematic
     - 0.159
     - 0.227
     - 0.307
   * - Lower copy ratio at 4 uA, IOUT 0.35 to 0.45 V, extracted
     - 0.9995
     - 0.9980
     - 1.0000
   * - Rise and fall ratio at 10 uA, extracted
     - 0.9979, 1.0005
     - 0.9959, 0.9987
     - 0.9987, 1.0010

The other figures of the copy and the input stage moved as follows (signoff
sim with the copy and input stage extracted, commit cc22e96 against this
cell). The mismatch samples are not the same draws, because the three new
devices take their place in ngspice's random sequence ahead of the
integrator and the comparators. In the same runs the comparator spacing
read 8.49 mV against 7.38 mV and the integrator offset -6.88 mV against
-7.91 mV at 3 sigma, although neither cell changed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Turn charge (copy_edge), tt, ss_cold, ff_hot (fC)
     - -0.869, -0.855, -0.867
     - -0.860, -0.835, -0.860
   * - Start-up at 200 pA against the copy's own current at the default gmin (startup as it then was), tt, ss_cold, ff_hot (ms)
     - 32.7, 36.0, 27.2
     - 33.7, 36.3, 27.3
   * - 1 uA to 200 pA step (startup_step), tt, ss_cold, ff_hot (ms)
     - 6.01, 5.79, 5.26
     - 5.98, 5.76, 5.26
   * - Up/down copy, 3 sigma of 30 samples (mismatch), tt (%)
     - 2.30
     - 2.01
   * - Darkness excess (darkness), tt, ss_cold, ff_hot (pA)
     - -1.70, -0.53, 7.27
     - -1.81, -0.44, 6.62
   * - Copy area (um2)
     - 11775
     - 11858


9.18 Sample draws of the comparator's configuration
----------------------------------------------------

The comparator's own configuration read a spacing error of 5.36 mV at
3 sigma after the resize of section 9.12. Once the bias cell gained its
second decoupling device (section 10.9), the same 30 fixed seeds drew other
values for every device after it, and the figure became 6.01 mV (mean
1.15 mV, sigma 1.62 mV) with no change to the comparator. 150 other seeds
had given 5.36 mV (mean 1.13 mV, sigma 1.41 mV). The row is listed as
missed with that figure. The seeds were not changed.

9.19 Contact slots at the resistor heads
-----------------------------------------

Each res_high_po strip has a contact head of 2.08 um at either end of its
body, with a licon slot of 0.19 x 2.0 um. The bottom slot lay against the
body, but the top slot lay against the strip's far end, flush with the poly
and 0.095 um inside the npc. That broke licon.15 (npc around a poly contact,
0.1 um) and licon.8 (poly around a contact, 0.05 um) at the 36 top slots of
the comparator's loads (the kit's older KLayout deck, sky130A.lydrc, with
its front-end rules on, on the drawing of commit 14bfd8f). The KLayout deck
that sign-off runs checks npc only inside areaid:core and has no poly rule
for contacts, and Magic passed the slots, so the comparator's configuration
passed with them. Both slots now
lie against the body, with 0.08 um of poly and 0.175 um of npc beyond, and
tests/test_layout.py measures both rules on every drawn leaf. The extracted
comparator netlist is the same as before the move.


10 Channel loop
===============
10.1 Loop delay and the lead
----------------------------

With the first-cut comparators the loop delay from INT to the copy swap was
about 15 ns, and 1 uA read -2.46% at ss_cold. A 15 kohm res_high_po lead in
series with the MIM, bypassed by a 1 pF MIM, brought the 1 uA error to +0.25%
at tt (linearity). With the resistor-loaded comparator of section 7.1 (about
40 ns) and the integrator recompensated for its load, 1 uA read -7.07% at tt
with a 45 kohm lead, so the whole delay was about 84 ns. An 84 kohm lead then
gave -0.60%, +0.96% and -2.17% at tt, ss_cold and ff_hot. The lead's time
constant follows the resistor and MIM corners (about +27% at ss_cold and -24%
at ff_hot), while the delay moves only a few ns, so the 1 uA error spreads
across those corners in proportion to the lead. A 3 uA conversion at ss_cold
with 87 kohm read k = 161 without MAX, and 4 and 10 uA read 153 and 170,
because the lead step of I R at each turn was a large part of the 1 V span.
With the faster comparator of section 7.3 and a 0.5 pF Miller capacitor the
whole delay is about 47 ns (1 uA read +2.38% at tt with 60 kohm), and the
lead is 49 kohm, which balances ss_cold against ff_hot. The remedy for the
spread is a shorter delay, not a larger lead.


10.2 Single-point latch flips in the channel transient
------------------------------------------------------

At ff_hot the 100 nA conversion of the linearity testbench read k = 13
instead of 11 (gain 1.335). The waveforms showed one accepted time point,
after a step of about 1 ns near a turn, at which the whole bounce latch, its
filter and SW were flipped while UP and DOWN were low, followed by the true
turn 5 ns later. The counter took both edges. The flip is a solver artifact,
not a runt, because no input of the latch moved. Gear integration alone did
not remove it (the same point recurred with the default gmin), and trtol = 1
changed nothing. With gmin lowered to 1e-15 and Gear integration, four
linearity runs at ff_hot and ss_cold had no SW pulse shorter than 20 ns. The
channel harness carries both options. The latch runt testbench covers the
circuit's own behaviour.


10.3 Dark offset
----------------

Darkness read -6.04 pA at tt (rebuilt current less the diode's dark
current). The waveforms showed two parts. During integration INT drifted by
-0.88 mV, because ngspice's default gmin (1e-12 S across every junction)
drew about 9 pA from VG and the input node. At the start of integration INT
stepped by +0.38 mV, because the IOUT park opens while the hold switch
already joins IOUT to VG, so the park's channel charge on the IOUT side
landed on VG. With gmin at 1e-15 the figure was +3.37 pA. Half-size dummies
on IOUT (0.42 um, clocked in antiphase) overcorrected the step to -0.18 mV
with the 0.84 um park, and with the park widened to 1.26 um the step is
+0.18 mV and darkness reads +1.37 pA at tt.

10.4 gmin in the channel testbenches
------------------------------------

The dim testbench at ff_hot and 70 C read -5.83% with the default gmin, +2.19%
with gmin = 1e-15 and +2.19% with gmin = 1e-16 (Gear integration in all three,
signoff sim of dim at ff_hot, first-cut comparators, 15 kohm lead,
schematic). The linearity testbench at ff_hot read +0.98%,
+0.17% and +0.67% at 1 nA, 10 nA and 1 uA with gmin = 1e-15; with the default
gmin the same run took a latch flip (above) and is not a fair comparison. The
figures are independent of gmin at and below 1e-15, so the channel harness
uses 1e-15.


10.5 Integrator loop with the comparators' load
-----------------------------------------------

The integrator_loop testbench first modelled the comparator and buffer input
by a 0.2 pF MIM. With the two resistor-loaded comparators on INT (about
2.1 pF at 0.4 V) the measured loop gain showed a second crossing near 10 MHz.
The peak stayed when the comparators had their own bias, when a 5 kohm
resistor was placed ahead of each comparator input and when the integrator's
reference was filtered, and it vanished when the supply resistance was made
negligible. The eight loop copies of the testbench shared one supply through
0.5 ohm, so the AC supply current of one copy's comparators reached the
others and corrupted the combined loop gain. Each copy now has its own supply.
With the real loads the first-cut integrator then had 36 to 41 degrees of
margin, so its output stage was doubled to 16 uA. With the larger input pair
and the comparators of section 7.3 the Miller capacitor is 0.5 pF, which gives
62 degrees at ff_hot and more at the other corners (integrator_loop). A
capacitor of 0.35 pF gave 46 degrees at ff_hot.


10.6 Integrator offset
----------------------

With 30 samples at tt the integrator offset (VG less VTL) was 7.5 mV at
1 sigma, not the 3.9 mV that the 16 um2 low-threshold pair alone gives,
because its 1 um2 NMOS mirror adds as much. A pair of W = 32 um, L = 2 um and
a mirror of W = 4 um, L = 2 um (with the driver at the mirror's length) give
2.4 mV at 1 sigma. With the tail of section 10.10 the mirror is W = 6 um at
1.5 uA, and the 30 samples read 7.43 mV at 3 sigma (sigma 2.37 mV, tt,
mismatch). Scaled by area from the 16 um2 figure, the pair accounts for
about 1.95 mV at 1 sigma and the mirror for the rest, about 1.35 mV. A longer
mirror would need the driver at the same current density, which puts several
pF on X and costs the phase margin, so the row stays open.

10.7 Start transient in the capacitance window
----------------------------------------------

With the int_cap extracted and the larger, slower integrator, the capacitance
window read -0.65% at tt (0.41 to 0.50 V against the full sweep, limit 0.5%).
The waveforms showed VG stepping by -3 mV as the ramp starts and staying
there, which is the integrator's ramp following error (slope over unity-gain
frequency). The windows from 0.42 and 0.43 V read 1.0022 and 1.0036 pF
against 1.0039 pF at 0.9 V, so the loss sat in the first 0.3 us and is a
charge that returns at hold, not a capacitance. The windows now start at
0.43 V, and the window reads -0.03% at tt.

10.8 Vanishing time step in test mode
-------------------------------------

With the harness's gmin of 1e-15 the testmode run at ss_cold stopped at
111.3 us, 0.3 us after TM rose, on a time step of 2.5e-18 s at VSS. At that
moment the lit diode is isolated and pulls PD below VSS. The testbench now
restores the default gmin of 1e-12, and the same run completes with 20 nA
at +0.44% and 500 nA at -1.87% (ss_cold, signoff sim). The test currents are
20 nA and more, so the pA that gmin draws do not enter their rows.

10.9 Supply ripple through the PMOS wells
-----------------------------------------

The ripple testbench read a shift of 1.20% at ss_cold. In the rippled
conversion the upper trips came 5 to 15 mV early in FB, and the span lost
about 9 mV a turn, which over k = 8 accounts for the shift. VG and INT jumped
by 16 and 11 mV at every 50 mV supply edge. An AC run of one integrator loop
with the supply as the source (hold and integration, ss_cold) gave 0.35 V/V
on VG at 10 MHz. Three paths were found:

- The integrator's low-threshold pair had its well at VDD, so the body effect
  moved TAIL by about a third of the ripple, and the pair's gate capacitance
  carried it onto VG faster than the loop could answer.
- The residue buffer's PMOS pair on INT had the same well and did the same
  to INT.
- PB followed VDD by only 0.91 at 10 MHz with its 0.8 pF decoupling, so the
  comparators' PMOS tails, which sit in triode near VTH at 1.62 V, changed
  their current with the ripple and moved INT through the 300 um2 pair.

Both pairs now sit in their own wells on their tails, and PB carries 7 pF.
The same AC run gives 0.15 V/V on VG, and the ripple testbench reads 0.63%
at ss_cold (signoff sim, schematic integrator, first-cut comparators of
section 9.10 extracted). The comparators' own tails were left alone, so the
stretch figure of 0.3% is not reached.

10.10 Integrator slew above full scale
--------------------------------------

The overrange testbench read 4 uA as k = 246 at tt and 10 uA as 218 to 234,
without MAX. The waveforms at 4 uA showed VG at 0.1 V through every rise
phase and at 0.84 V through every fall phase, so the integrator had lost its
virtual ground. INT rose at about 2.8 V/us and fell at 4.2 V/us. The rise was
set by the 16 uA load, which must source the rise copy's current as well as
charge INT, its loads and the Miller capacitor, so a brighter input rose more
slowly and read fewer bounces. The fall was set by the first stage, 2 uA into
0.5 pF. With the load at 32 uA both ramps ran at about 4 V/us and 4 uA read
254 at tt, because each turn still swung about 1.35 V. The tail is now 3 uA
(6 V/us), the nulling resistor twice as wide so that its zero stays above the
crossover at ss, and 4 uA at tt and 3 uA at ss_cold read MAX. The phase
margin is 54.6 degrees at ff_hot, 62.2 at tt and 75.9 at ss_cold
(integrator_loop). The copies were not the cause (section 9.15).

10.11 Dark excess against the 100 nA line
-----------------------------------------

The darkness row compared the rebuilt dark current with the diode's own,
with the rebuild's nominal 1 pF. At ff_hot the MIM is 0.886 pF, so the
diode's 55.6 pA read about 13% high, 7.4 pA, and the row missed its 6 pA
(section 9.14). Every error of the channel is taken against the line through
the 100 nA result at the same corner, which removes the MIM's corner. The
darkness testbench now runs a 100 nA conversion after the dark one and judges
the excess on that line. The limit is unchanged. At ff_hot it reads
-0.09 pA against 7.27 pA before.

11 Revision after the drawn core
================================

11.1 Integrator pair in triode at fs, 1.62 V, 70 C
--------------------------------------------------

At fs, 1.62 V, 70 C with typical passives, linearity read -6.35% at 1 uA and
VG sat about 43 mV off VTL between the turns. integrator_loop there read a
unity-gain frequency of 2.8 to 3.8 MHz and 47.5 dB of low-frequency gain
(5.1 to 6.0 MHz and 56.8 dB at tt). The operating point showed the cause. The
low-threshold PMOS pair's gate drive falls from 0.48 V at tt to 0.27 V at
that crossing, so TAIL sat at 0.67 V while the standard NMOS mirror held MIR
at 0.59 V. The pair had 0.08 V across it against a saturation voltage of
0.10 V, its output conductance was half its transconductance, and the first
stage lost half its gain. The mirror and the driver are now low-threshold
NMOS of the same sizes, which sit about 0.11 V lower. The pair then has
0.17 V at that crossing (0.40 V at tt), and integrator_loop reads 5.1 and
4.8 MHz and 54.9 dB there, with 54.1 degrees at ff_hot. Linearity at the
crossing read -3.84% with VG within 26 mV of VTL between the turns.

11.2 Lower comparator in triode at fs and 70 C
----------------------------------------------

With the integrator mended, linearity still read -3.83% at 1 uA at fs,
1.62 V, 70 C and -3.45% at fs, 1.98 V, 70 C, and every other crossing was
within 2.6%. loop_delay at fs, 1.62 V, 70 C read 81.7 ns at VTL against
39.1 ns at tt, and 30.4 ns at VTH. The lower comparator works through its
low-threshold PMOS pair, whose gate drive falls to 0.27 V there, as in the
integrator. With the well on TP, TP sat only 34 mV above B1 and B2 (0.21 V at
tt, and 34 mV at ff_hot too), so the pair ran in triode and the first stage
had little gain. B1 and B2 cannot come down, because the low-threshold second
stage needs them near 0.6 V at ss_cold. The pair's well is now held at VDD,
so the body effect lifts TP by about 0.15 V. Tied to VDD directly, the well
moved the pair's threshold with the supply ripple, and the ripple testbench
read 1.57% at ff_hot (schematic) against 0.02%. Through 200 kohm of
res_high_po and a 0.8 pF nfet capacitor (160 ns) it reads 0.39% with the
comparator extracted. loop_delay at VTL then reads 59.1 ns at fs, 1.62 V,
70 C and 36.3 ns at tt, and comparator_trip 36.4 ns with the lower trip
-0.11 mV at tt (signoff sim, comparator extracted).

11.3 Trip spacing made by the ramp
----------------------------------

Both mismatch testbenches (comparator_mismatch in the comparator's own
configuration and mismatch in the channel's) swept INT through each threshold
at 12 mV/us, so every trip lay slope times delay past its threshold and the
spacing carried a mean that the testbench made. With no mismatch the extracted
comparator read 1.233 mV in comparator_mismatch and 1.2387 mV in mismatch.
Both now ramp at 0.5 mV/us over 8 mV either side of each threshold (32 us,
from 1 us). The nominal spacing then reads -0.0357 mV and -0.0343 mV
(``signoff sim signoff/comparator.toml mismatch --corner tt --samples 0`` and
``signoff sim signoff/leap_bounce.toml mismatch --corner tt --samples 0``, the
comparator of commit d9081bb extracted). A scratch copy of the tree with
0.25 mV/us ramps over 64 us read -0.081 mV and -0.0801 mV with the same
commands. Halving the slope moved the spacing by 0.045 mV, so slope times
delay at 0.5 mV/us is about 0.045 mV a trip. A scratch DC sweep of the same
netlist puts the static trips at -0.053 mV (upper) and +0.088 mV (lower), and
the 0.5 mV/us trips lie 0.045 mV and 0.060 mV past them. The copy, buffer and
integrator figures of mismatch moved by less than 1 uV and 0.001%, and its run
time stayed at 13 s at tt. With these ramps and the unchanged cell the 30
samples read 5.01 mV in the comparator's configuration (sigma 1.63 mV) and
4.50 mV in the channel (sigma 1.47 mV).

11.4 Random part of the trip spacing
------------------------------------

The random part was first reduced on the schematic by a linear sensitivity run
(a 1 mV gate offset on each device in turn, trip points from a DC sweep, each
weighted by the kit's threshold mismatch for its area). The input pairs set
0.85 mV (PMOS) and 0.61 mV (NMOS) of the 1.35 mV spacing sigma, and the lvt
second-stage pair (0.59 mV), the idle NMOS-path second-stage pair (0.40 mV)
and the third-stage mirror (0.26 mV) most of the rest. Every enlargement of a
device after the first gain slowed the trip, because each one loads a node
driven through 150 to 200 kohm. Second-stage pairs, mirror and third-stage
pair all at four times their area gave 1.15 mV but 38.3 ns of delay at 1 V/us
on the schematic against 23.9 ns. The delay was bought back in the layout (next
note) and by moving 1 uA from the NMOS first-stage tail to the third stage.

11.5 Coupling between the two sides of a node
---------------------------------------------

The extracted comparator carried 12.1 fF between B1 and B2, 10.4 fF between
F1 and F2 and 6.1 fF between A1 and A2, which counts twice in the differential
time constant of each node. Most of it was met2 risers of the two sides placed
side by side by the riser search, and the rest the channel tracks and the
resistor strips whose signal ends faced each other. Tracks of the two sides are
now separated by quiet nets, each load pair turns its supply ends towards the
other, and risers of the two sides of a node keep 2 um apart. The coupling fell
to 6.4, 3.5 and 3.1 fF, and with the old devices the extracted delay at 1 V/us
fell from 35.3 ns to 33.6 ns (tt, scratch run with 0.2 ns steps).

11.6 Riser spacing in the redrawn comparator
--------------------------------------------

The first DRC of the redrawn cell failed met2.2 (0.13 um) in both decks at one
place, where two risers of G3 0.5 um apart landed on the same track and their
via2 pads came within 0.13 um. Risers of one net now keep 0.6 um between
centres.

11.7 First-stage tail and third-stage mirror
--------------------------------------------

A PMOS first-stage tail of 7 uA (for more gain) lifted B1 and B2 until the
PMOS pair left saturation, and the lower trip sigma rose to 2.47 mV. The tail
stays at 6 uA. A standard-threshold third-stage mirror (half the lvt mismatch)
left no headroom for the third-stage pair, and the upper trip point moved by
-8.1 mV at tt. The mirror stays lvt.

11.8 Supply and third-stage density
-----------------------------------

A 3 uA third stage with the NMOS tail unchanged drew 20.5 uA at ff_hot against
20 uA, so the NMOS first-stage tail went from 4 uA to 3 uA. The 3 uA third stage
with a mirror at W = 1 um, L = 2 um (lower gm) moved the lower trip point to
2.81 mV at ff_hot against 2 mV, because the mirror's diode then sat lower than
the XM4 gate at the trip point, and the difference reads as a systematic offset
at the corner where the first stages have the least gain. The mirror now runs
at the current density of XM4 (W = 3 um, L = 1 um at 1.5 uA), and the lower trip
point reads 0.84 mV at ff_hot.

11.9 Length of the NMOS-path second stage
-----------------------------------------

With the NMOS-path second-stage pair at L = 2 um the extracted delay at 1 V/us
was 35.1 ns at tt but 46.3 ns at ff_hot against 44.4 ns, because at ff_hot the
NMOS path still switches at VTL and A1 and A2 then carry the larger gates. At
L = 1.5 um it reads 34.5 ns at tt, 38.3 ns at ss_cold and 44.3 ns at ff_hot, for
about 1% more spacing sigma on the schematic.

11.10 Spacing in the channel's draws
------------------------------------

The comparator's own row now reads 3.83 mV (30 samples, mean -0.24 mV, sigma
1.19 mV), but the channel's mismatch testbench reads 5.03 mV (mean 0.22 mV,
sigma 1.60 mV) against the 4.8 mV target, though within the 6 mV row. Every
redraw renumbers the extracted devices and so redraws which random values fall
on which device: the same cell with the L = 2 um pair read 3.97 mV and 4.30 mV
in the two testbenches. Sixty other samples of comparator_mismatch
(``--samples 60 --seed 1001``) give a sigma of 1.24 mV and 3.88 mV with the
mean, and the sensitivity estimate on the schematic is 1.25 mV. The target is
not met in the channel's testbench, and no layout was chosen by its draws.
With the filtered well of section 11.2 added, the draws moved again, and the
30 samples read 4.61 mV in the comparator's configuration and 3.15 mV in the
channel's mismatch testbench (signoff sim, tt, on a revision between
commits d9081bb and f569db5, no longer in the history).

11.11 Pending row under which nothing failed
--------------------------------------------

The comparator's configuration now fails its spec check only on the pending
row comparator:spec:comparator_spacing, under which nothing fails any more, so
that row must leave the pending list. A copy of the tree without that row
passed ``signoff run signoff/comparator.toml`` (DRC in both decks, LVS, and the
row at 3.83 mV).

11.12 Lower trip at fs, 1.98 V, 70 C
------------------------------------

At the fs, 1.98 V, 70 C crossing the schematic's lower trip point moved from
2.73 mV to 3.18 mV above VTL (2 mV allowed) and its delay at 1 V/us from
55.5 ns to 56.3 ns (``signoff sim benches/crossings/crossings.toml
comparator_trip --corner fs_high_hot --schematic``). Its cause was not traced.
This crossing was already open. With the filtered well of section 11.2 the
lower trip point there reads 0.31 mV and the delay 23.7 ns on the schematic,
and 0.31 mV and 36.5 ns extracted (signoff sim, on a revision between
commits d9081bb and f569db5, no longer in the history).

11.13 Load on INT
-----------------

The input pairs are unchanged, but the load on INT is not quite. An AC run at
100 kHz of both extracted instances (scratch copy of the comparator_mismatch
deck, tt) gives 2697 fF at INT = 0.4 V and 660 fF at 0.9 V, within 3 fF of the
cell of commit d9081bb, and 1618 fF at 1.4 V against 1768 fF. The difference
is in the lower instance, whose NMOS input device is then fully on and carries
the tail current, now 3 uA instead of 4 uA. With 4 uA set back in a scratch
copy of the extracted netlist it reads 1756 fF. integrator_loop at tt reads
62.0 degrees of phase margin with the new cell and 61.9 degrees with the old
one, and was not run at the other corners.

11.14 Integrator offset with the low-threshold mirror
-----------------------------------------------------

The low-threshold mirror of section 11.1 has a larger threshold mismatch
than the standard one of the same area, and the integrator offset rose from
7.43 mV to 8.61 mV at 3 sigma of the 30 samples (mismatch, signoff sim, tt,
on a revision between commits d9081bb and f569db5, no longer in the
history). A third attempt doubled the pair (W = 64 um, L = 2 um) and
gave the mirror 48 um2 a device (W = 12 um, L = 4 um, the driver's current
density). It read 5.13 mV, still above the 5 mV row, and integrator_loop read
41.7 degrees of phase margin at ff_hot in reset against the 50 degrees of the
specification, because the larger mirror puts its pole near the loop's
crossover (scratch copy of the tree, signoff sim). The cell keeps the smaller
pair and mirror. Meeting the row needs an offset that does not enter the reset
level, such as an auto-zeroed reset, or a larger pair with the loop
recompensated, and the row stays pending.

An estimate from the kit's threshold mismatch (10.89 mV um for the
low-threshold PMOS and 5.46 mV um for the low-threshold NMOS, as the
LEAP-BOUNCE Architecture gives them in section 11.2) accounts for both figures. The W = 32 um, L = 2 um pair gives
1.92 mV at 1 sigma for the difference of its two thresholds and the
W = 6 um, L = 2 um mirror 2.23 mV. The 8.61 mV at 3 sigma (2.87 mV at
1 sigma) then needs the mirror's difference to enter VG at 0.96 of itself,
so the mirror, at 1.5 uA and W/L = 3, has about the pair's
transconductance. With the same ratio the third attempt's sizes give 5.2 mV,
against the 5.13 mV it read. A mirror with less transconductance than the
pair runs in strong inversion, which takes gate voltage that the pair does
not have at fs, 1.62 V, 70 C (section 11.1), and a larger mirror of the same
density lowers its pole into the crossover. This is an estimate from the
measured offsets, not an operating-point reading of either transconductance.

12 Logic testbench around the model
===================================

12.1 Associative arrays in Icarus
---------------------------------

The first testbench kept the model's parameters in an array indexed by name.
Icarus Verilog 12 rejects associative arrays and their ``exists`` method at
elaboration, so the logic command stopped with a compile error. The
parameters are now held in a fixed array of names with a parallel array of
values.

12.2 Result of the previous conversion
--------------------------------------

Every second conversion read the result of the one before it, with negative
START-to-INTEG latencies. DONE stays high until the START edge has passed the
two-stage synchroniser, so the wait for DONE returned at once. The testbench
now waits for DONE to fall and RST to rise after each START, and fails if
that takes more than 8 CLK.

12.3 Residue reference read in the hold
---------------------------------------

The rebuilt value was the count alone (0.0 V for 0.3 traversals), because
the reference read of RES also ran while INTEG was low after the
integration, and because the next START reset the model before the 2 us hold
read. The reference is now read only between RST falling and INTEG rising,
and each conversion waits for the hold read before the next START.

12.4 String case statement
--------------------------

A ``case`` on a string argument stopped vvp with an operand width mismatch
(``%cmp/u``). The phases are now chosen by an ``if`` chain of string
comparisons.

12.5 START one CLK into the hold
--------------------------------

A START one CLK after INTEG fell reached the sequencer only after it had
entered READY, so COUNT and DONE were captured for one CLK and then cleared
by the new RESET. The case did not test a START taken in the hold state, so
the testbench now raises START on the first CLK after INTEG falls and again
2 CLK later, both taken before DONE. The one-CLK DONE pulse is the design's
behaviour for a START given while a result is being captured.

12.6 START held high
--------------------

The first case with START held high ran vvp into the runner's time-out. It
waited for DONE while the previous result still held DONE high, so the wait
for the hold read was computed from the previous conversion and came out
negative, which Icarus takes as a very long delay. The case now waits for
DONE to fall first, the hold-read delay is given only when it is positive,
and every case has a deadline of four conversion times.

13 Logic flow
=============

13.1 Slow Liberty corner
------------------------

The slow corner first used the 100 C, 1.60 V view. At 1.60 V the -40 C view
is slower (2.36 ns against 2.09 ns on the slowest CLK path of the same
routed block), so the kit shows a temperature inversion there. The slow
corner now uses the -40 C, 1.60 V view, which bounds the 0 C end of the
channel's range.

13.2 Hold slack
---------------

With a clock uncertainty of 0.25 ns for both setup and hold and a hold
repair margin of 0.1 ns, the routed block met hold at the fast corner by
0.046 ns. The hold uncertainty is now 0.1 ns and the repair margin 0.2 ns,
which leaves 0.19 ns after routing.

13.3 Corner argument of the timer
---------------------------------

``report_worst_slack -corner`` is refused by the installed OpenROAD
(STA-0562). The slack script opens one session for each corner, with only
that corner's Liberty loaded, as sign-off timing does.

14 Model and its testbench
==========================

14.1 Icarus and the parameter table
-----------------------------------

The first parameter reader compared each name in a ``case`` on a string,
and Icarus 13 stopped at run time with an operand width error. A table of
names as an unpacked array parameter was refused at compile time. The names
are now held in a string array variable and compared with ``==`` in a loop.

14.2 A conversion that ends on a threshold
------------------------------------------

A known-answer test at 2.5 uA on the ideal parameters expected k = 250 and
read 249. The charge is exactly 250 V, so INT reaches VTH as INTEG falls and
the turn never comes. The test now uses 2.505 uA, away from the boundary.

14.3 Transistor conversions that did not end in CI
--------------------------------------------------

In the CI run of a revision between commits d9081bb and f569db5, no longer
in the history, whose cells are those of commit d131780, the model
testbench timed out after 20 minutes at tt and ff_hot. Both logs ended
after the circuit listing, so the transistor conversions under d_cosim never
reported, while the same deck finished at ss_cold in 3.5 minutes, and in the
fault run that followed at all corners. Run by hand from the same folder it ended in 6 minutes. In the
next CI run, with signoff's start-up settings and a line-buffered log, the
conversions at tt and ff_hot again stopped at 4 to 6 s of CPU time, each
process waiting on a futex. The three corners start their conversions
within seconds of each other, and every deck named the one Icarus image in
build/logic, while signoff gives each of its own runs a link of its own to
that image. Three runs by hand on one image and one with a held-open input
did not hang. A backtrace of a stalled run (gdb, in the CI run of a later
revision, also no longer in the history) shows the hand-over of ngspice's
Icarus bridge (ivlng.so) lost: the main thread waits in cr_yield_to_sim for
the Verilog thread, and the Verilog thread waits in run_vvp for the main
thread, each on its own condition variable. This was then taken for a race in the installed bridge; the cause
was in the decks, as the last run below showed. Each deck
of the model testbench gets its own link to the image, one OpenMP thread and
no input, as signoff's runs have, and a deck that has used less than 15 s of
CPU time 120 s after its start is stopped and run again, three runs at most.
In the CI run on commit d131780 the conversions ran at full CPU from their
start at all three corners and in the fault runs, and ended in about 4
minutes, so the retry did not act there. In the CI run on commit 9b4ed37
the conversions at tt stalled twice in a row, and the third start ran
through but measured nothing. Its log gives the cause: "/tmp/ci.aejy/main/
.../cosim_conversions: Unable to open input file", then "mismatched
XSPICE/co-simulator input counts: 4/0". The CI folder was /tmp/ci.AeJY, and
ngspice lowercases the model line, quoted sim_args included, so the absolute
path to the image named no file. In the bridge's published source the
Icarus thread then leaves the simulation at once and answers the hand-over
without the lock that the bridge's protocol assumes, and here ngspice either
waited for ever or ran with no logic. Every CI run that stalled had a capital
letter in its folder's name (ci.dNsH, ci2.DVlQ, ci3.q3fS, ci.AeJY), and the
one that did not (ci.zgfs) ran through; the runs by hand were under
/work/main. signoff's own decks name their image from the run folder
(./cosim1823), which is why none of them stalled. The testbench now does
the same (./cosim_conversions, tested with a capital in the folder's name),
and a log that says the image could not be opened, or that the
co-simulator's port counts do not match, fails the deck. The CI run on
commit 0bb14a0, from a folder named /tmp/CI.cfzO, ran each corner's
conversions once and measured them. The stall watchdog and its restarts
were then removed, since their cause is mended at its source; a deck that
hangs now fails by the testbench's time-out.

15 Parameter extraction
=======================

15.1 Six digits in meas and echo
--------------------------------

The first integrator deck gave a leakage drift of exactly -5 uV and a reset
step of -22 uV that changed sign when read another way. ngspice's ``meas``
results and ``echo`` keep about six significant digits, so a drift of a few
microvolts on 1.3 V was lost. Each small step is now measured against a
level taken just before it, each delay is one ``trig``/``targ`` measure, and
the decks print differences, not absolute values.

15.2 A swap glitch read as the lower turn
-----------------------------------------

The loop deck printed negative delays at VTL. The ``targ`` search started
with the segment, and the IOUT current rings back through its mid value
just after the upper swap, which was taken as the lower one. The ``targ``
search now starts at the threshold crossing that it belongs to.

15.3 VG floating in the read noise deck
---------------------------------------

The first read noise deck set the operating point of VG through 1 Tohm to
VTL, and RES sat at 0.30 V. The leakage into VG (about 0.1 pA) drops 0.1 V
across 1 Tohm, and the MIM gives no DC feedback. A noiseless 10 Gohm from
INT to VG now closes the loop at DC, as the reset leaves it, with its pole
at 16 Hz far below what the difference of two reads passes.

15.4 Model 0.7% to 1.0% high at 1 uA
------------------------------------

With the integrator's slope error taken from VG's offset alone (VG less VTL
on each 1 uA ramp, 20.3 ns at tt), the model read 0.93% (tt), 0.67%
(ss_cold) and 1.02% (ff_hot) above the transistors at 1 uA, and its own
1 uA error at ss_cold was 3.27%. The loop delay, lead, VG offset, capacitance
and copy slopes in the channel's 1 uA waveform all matched the extracted
values within 1 ns or 0.1%, but each traversal took 9 ns longer than the
model's. At every turn VG moves by twice its offset (41 mV at 1 uA), and the
charge that VG's own capacitance (copy drains, switches and the amplifier's
gate, about 0.2 pF) takes then is delivered by the copy but not placed on
the MIM. The integrator deck now measures how far INT runs ahead of the
charge delivered by a known current, which holds both effects, and drives
IOUT through the real copy so that its capacitance and park are those of
the channel. The slope error is then 24.3 ns at tt.

15.5 Copies switched off in the integrator deck
-----------------------------------------------

Holding GP at VDD to switch the copies off left the NMOS mirror gate of the
rise copy with no DC path, the operating point failed and the transient
stopped with a time step too small. The copies now run at 1 nA from the
input stage, and their current is added to the known one. With no light at
all the input stage settled so slowly that the deck took 2 min 46 s instead
of 45 s.

16 Noise at 20 pA
=================

16.1 Residue buffer noise
-------------------------

The noise estimate at 20 pA reads a sigma of about 3.5 pA (18% of the
current) at tt and ss_cold, against a systematic model error of -3.9% and
-6.5%, so the stretch figure misses its 10% by far. Nearly all of it is the
residue buffer's wideband noise at RES, read once at the reference and once
in HOLD: about 250 uV rms a read, mostly from 100 kHz to 10 MHz, from the
buffer's class-AB output devices (the integrator adds under a tenth of it).
Not mended. A read that averages RES over a few microseconds, or a narrower
buffer in HOLD, would cut it by the square root of the bandwidth ratio.

17 Long sweeps
==============

17.1 Error past 3% above 1.15 uA
--------------------------------

``make model-range`` read a worst error of 7.34% at ss_cold (2.6 uA) and
-6.50% at ff_hot (2.43 uA) from 1 nA to full scale, and its own 3% row
failed there. The error crosses 3% at 1.13 uA (ss_cold) and 1.155 uA
(ff_hot). The cause is the residual of the loop delay against the lead,
which follows the resistor and MIM corners while the delay does not, and
grows with the slope. The specification's rows stop at 1 uA, where the
transistors read +2.67% and -2.58%. Not mended; it is recorded in the model
document.

The range sweep on commit 726eb3b, with the repaired integrator and
comparator, reads 6.37% at ss_cold (2.6 uA), 2.58% at tt and -1.81% at
ff_hot, and crosses 3% at 1.285 uA at ss_cold only. The row stays on the
pending list with that figure.

17.2 A comparator offset outside the loop deck's sweep
------------------------------------------------------

Sample 24 of ``make model-mismatch`` stopped with "the copy does not swap
sign between its states". Its lower comparator, in the loop deck's own
mismatch draw, tripped about 10 mV above VTL during the fast fall to the
static ramp, which then swept only 5 mV either side of each threshold, so
SW was back on the rise copy where the deck read the fall copy. The static
ramps now sweep 10 mV either side at 2 mV/us, and the fall copy is read on
the fast fall, before the lower ramp starts. The sample was rerun alone with
the new deck and read +10.15 mV, at the edge of the new sweep. The other 29
samples' trip spacings (v_oh less v_ol) lie within 2.6 mV of zero, and why
this draw lies so far out was not looked into. In the run on commit 37e7205,
with the present comparator, all 30 samples finished.

18 Datasheet plots
==================

18.1 Turn deck measures on a parameter
--------------------------------------

The first turn deck measured the SW and comparator edges with
``meas tran ... when v(sw)={vdd/2}``. In the control section vdd is a netlist
parameter, not a vector, so every such measure failed and signoff voided the
run ("the measure t_sw_fall found nothing"). The deck now writes its
waveforms with wrdata and doc/plots/turn.py finds the edges at half of each
signal's own swing, so the threshold follows the corner's supply.

18.2 Threshold crossing at the start of integration
---------------------------------------------------

doc/plots/turn.py first searched for INT falling through VTL from 2 us before
the SW edge, and at tt and ff_hot it found the dip of INT as INTEG rises,
which gave a delay of 1992 ns instead of 40 ns. The search for each turn now
starts at the previous SW edge (or at INTEG rising for the first turn).

18.3 Parameter file path for the model
--------------------------------------

doc/plots/transfer.py passed the parameter file to the model by a path
relative to the project, but the model runs in Icarus with its own work
folder as the current directory, so it stopped with "cannot open". The path
is now made absolute before the model is run.

18.4 Small runs for the electrical table
----------------------------------------

``signoff run signoff/leap_bounce.toml --only spec:capacitance_window`` is
refused, because --only takes checks and groups, not rows. The table
generator was developed against ``signoff sim`` runs instead, whose
spec/values.csv and spec/table.md have the same form, and against a small
configuration of one bench in build/ for the form of report.json.

18.5 Rows measured beyond their corners
---------------------------------------

The short run behind the partial electrical table passed ``--corner
tt,ss_cold,ff_hot`` to every testbench, so signoff also ran the rows that
hold at tt alone (function_typical, the mismatch rows) at ss_cold and ff_hot,
and judged them over all three. function_typical then read "missed" from its
ss_cold and ff_hot values (0.887 and 1.125 against 0.95 to 1.05), and the
mismatch rows from their 30 samples at those corners. The generator now shows
only a row's own corners and marks the status of such a row as not judged
here, instead of copying signoff's verdict for a run the row does not
describe. The complete table comes from a whole run, where this cannot
happen.

18.6 Mismatch rows in values.csv
--------------------------------

The generator first took the corner as the first word of the where column,
and stopped on the mismatch rows, whose where reads "tt, 3sigma of 30
samples" and which carry two values, the mean less and plus three sigma.
Commas are now read as spaces, and two values under one condition are shown
as their range with that condition.


19 Solver
=========

19.1 Latch flips that the truncation test accepts
-------------------------------------------------

At ff, 1.98 V, 0 C with resistors and MIM high, a lone 1 uA conversion read
k = 94 where a run at reltol 1e-4 read 92. Counting the comparator pulses
behind every SW edge (section 19.3) showed ten unexplained edges in that
conversion. At 63.44 us the latch's LQ fell from 1.98 to 0.05 V and LQB rose
within one 0.76 ns step that followed a 7.39 ns step, while SETN, CLRN and
INT moved by a few mV and UP and DOWN stayed at 0 V, and it returned 0.5 ns
later, which made two counts. The other eight were early falls about 10 ns
before the true DOWN pulse, which left k unchanged but moved the turn. The
CI corner ff_hot showed eleven (linearity with 16 over its four
conversions), and ff, 1.98 V, 0 C, high one at 100 nA.

Two things let the point through. ngspice lowers trtol from 7 to 1 in any
deck with XSPICE devices, so trtol = 1 in the deck changed nothing. BSIM4's
truncation estimate works on each device's charges from the last few points,
and when the charges jump at the newest point only, the jump cancels out of
the estimate, so a step that follows a long one passes the test while both
latch states solve the step equations. After a rejection the solver shortens
the step until such a point is accepted. Gear integration and gmin 1e-15,
which section 10.2 had credited with removing the flips, do not.

The channel harness now sets trtol = 0.3. Over the 1 uA conversion at tt,
ss_cold, ff_hot and ff, 1.98 V, 0 C, high and the 100 nA conversion at the
last, no SW edge was left unexplained, at 1.24 to 1.29 times the Newton
iterations of trtol = 1 at 1 uA and 1.06 times at 100 nA, against 1.7 times
for reltol 1e-4. A 5 ns step limit cost 1.23 times at 1 uA and 1.5 times at
100 nA and still flipped eight times at ff_hot. maxord = 1 closes the window
by construction but costs 2.7 times. Since trtol = 0.3 narrows the window
without closing it, every channel testbench holds its SW edges to the
comparator pulses (rows unexplained_turns_BENCH). The runs were made with
signoff sim on copies of the harness in build/, with the cells of commit
3cf6edd, and the
solver-accuracy record is in the corner crossings document, section 4.

19.2 Clock tick removed for speed
---------------------------------

The clock tick (CLKTICK) puts a breakpoint at every 25 ns clock edge, which
costs about 4.5 points an edge and about 90% of a 100 nA conversion. Without
it the 100 nA conversion at tt took a quarter of the Newton iterations, but
read k = 12 instead of 9 and stopped on "time reversal" from the Icarus shim
28 times, and the 1 uA conversion read 97 instead of 92. ngspice calls the
co-simulator for a step before that step's truncation test, and d_cosim
cannot abandon a step, so a step rejected afterwards has already moved the
logic. With a 5 ns step limit instead of the tick, no reversal was seen in
five runs at about the cost of the tick, but nothing rules one out, and that
setting flipped 21 times at ff_hot. A tick with 25 ns ramps in place of 1 ns
edges gave the same points to the last one. The tick stays.

19.3 Pulse count at the comparator outputs
------------------------------------------

The first count of DOWN pulses that began while SW was high, at 0.9 V, read
38 where SW had 47 falls, and the cause looked like a latch tripping below
0.9 V on a slow comparator edge. The waveforms showed otherwise: on every
explained edge the comparator output was at the rail 0.4 ns before SW
crossed 0.9 V, and the nine unmatched falls were the flips of section 19.1,
after which the true DOWN pulse found SW already low. The 0.9 V threshold
stays.


19.4 Run time of a conversion
-----------------------------

The CI run on commit 75bc8ae used 310 CPU-minutes against 200. The clock
tick put a breakpoint at both edges of CLK, every 25 ns, and each breakpoint
restarts the step at a tenth of the gap, so a quiet ramp cost about 4.4
points per 25 ns. The logic acts on rising CLK edges only, so the harness now
divides CLKD by two before the tick, and the steps in which an output of the
logic can change still end on their edge.

Runs without any tick and with a maximum step of 10 or 20 ns cost about as
much as the divided tick, and stopped on time reversals at ff_hot (six at
10 ns, one at 20 ns) and at ff, 1.98 V, 0 C with resistors and MIM high
(three at 20 ns). They were dropped. A run with ``.options bypass=1`` read
k = 10 for 100 nA at tt, against 9, and was dropped too.

The KLU solver factored the matrix in half the time of the default Sparse
1.3, and a 100 nA conversion at tt took 36 s against 47 s. At ss_cold,
however, the linearity testbench took 707257 Newton iterations with KLU
against 219800 with Sparse (703 s against 306 s), the fs corners at 1.98 V
took about 1000 s against about 200 s at the other crossings, and at sf,
1.98 V, 70 C the operating point failed (section 19.5). KLU was dropped, and
the harness keeps Sparse.

The following table gives single conversions made with signoff sim on copies
of the harness in build/, with the cells of commit 793765b. The runs of each
conversion ran at the same time, with up to five other runs on the machine,
except the two 1 uA runs, which ran in different batches, so the analysis
times compare only roughly.

.. list-table::
   :header-rows: 1

   * - Conversion
     - Harness
     - Accepted points
     - Rejected points
     - Newton iterations
     - Analysis time (s)
     - k
     - Rebuilt
   * - 100 nA, tt
     - both edges, Sparse
     - 21686
     - 995
     - 57408
     - 67.1
     - 9
     - 99.557 nA
   * - 100 nA, tt
     - rising edges, Sparse
     - 12085
     - 1039
     - 39123
     - 46.9
     - 9
     - 99.556 nA
   * - 100 nA, tt
     - rising edges, KLU
     - 12087
     - 1051
     - 39058
     - 36.3
     - 9
     - 99.552 nA
   * - 1 uA, ff, 1.98 V, 0 C, high
     - rising edges, Sparse
     - 32533
     - 9857
     - 139243
     - 192.0
     - 92
     - 925.44 nA
   * - 1 uA, ff, 1.98 V, 0 C, high
     - rising edges, KLU
     - 32549
     - 9865
     - 138832
     - 116.4
     - 92
     - 925.44 nA
   * - linearity (1 nA to 1 uA), ss_cold
     - both edges, Sparse
     - 102341
     - 10502
     - 290580
     - 398.6
     - 0, 0, 8, 90
     -
   * - linearity (1 nA to 1 uA), ss_cold
     - rising edges, Sparse
     - 65335
     - 11760
     - 219800
     - 305.8
     - 0, 0, 8, 90
     -
   * - linearity (1 nA to 1 uA), ss_cold
     - rising edges, KLU
     - 74060
     - 14755
     - 707257
     - 703.0
     - 0, 0, 8, 90
     -

The 1 uA conversion at ff, 1.98 V, 0 C, high read 925.42 nA with the former
harness and 925.37 nA at reltol 1e-4 (section 19.1). At ff_hot the divided
tick read k = 112 and 1120.51 nA with KLU (1120.47 nA before). Above full
scale the turns dominate and the divided tick saves little: a 10 uA
conversion at tt took 476742 iterations against 485994.

The divided tick is not free of flips. In the linearity testbench at fs,
1.98 V, 70 C, with Sparse and with KLU alike, the latch turned 0.18 us
before INTEG fell in the 10 nA conversion, within a 0.26 ns step after steps
of 4.5 ns, with SETN high and UP low, while INT stood 0.3 mV above VTH and
the upper comparator had not yet tripped. k stayed 1, because the true UP
pulse came after SW had turned, and the turn came early by about the
comparator's delay. The conversion with both edges ticked had no such edge
there (commit c311f71). Both settings hold the turn check at the CI corners
and at ff, 1.98 V, 0 C, high, which is the criterion the harness was chosen
by (section 19.1), and the corner crossings document records the flip.

19.5 Operating point with KLU
-----------------------------

With KLU the corner crossings read the 1 nA conversion at sf, 1.98 V, 70 C
39.9% low. A lone 1 nA conversion there read the same residue with either
clock tick on Sparse (0.504947 V) and 0.446441 V with KLU, with three times
the Newton iterations. With KLU both gmin stepping methods and source
stepping failed at that corner, and ngspice fell back to a pseudo-transient
operating point that left PD at 0.29 V instead of VB. The input stage
settles only through the diode current, so the 1 nA conversion, 1 us into
the run, started with PD still recovering. Sparse finds the settled point by
true gmin stepping at every corner run.

The operating point of an integrator outside reset is not unique either (INT
sat at 0.004 V with Sparse and at 1.49 V with KLU), but the reset at START
clears that. A nodeset of PD and PDJ at 0.4 V let KLU's true gmin stepping
complete at sf, 1.98 V, 70 C with PD at 0.40145 V, the Sparse value, where
more gmin or source steps did not. The harness keeps that nodeset with
Sparse, and rebuild.py now rejects every log in which the operating point
fell back to a pseudo-transient, so a channel testbench cannot start
unsettled unseen.

20 Supply current with the logic
================================

20.1 The logic counted nowhere
------------------------------

The supply row took the VDD current of the analog top in the linearity
testbench, where bounce_logic runs in Icarus and draws nothing. The logic
shares VDD, and its sequencer and cycle counter were clocked at 20 MHz
through the whole integration by a stock clock tree of clkbuf_16 cells. The
supply testbench now adds the routed logic's Liberty power, with the SW
edges of the same 1 uA conversion replayed in a gate-level run, to the
analog top's current. On the logic of commit f9378f1 it read 38.6 uA of
logic and 151.5 uA for the channel at tt, against 120 uA. The same
testbench with the logic of commit aed6f1c read 112.89 uA for the analog top
in both runs.

20.2 Three attempts
-------------------

The figures below are the logic's current from the supply testbench at tt,
or from a scratch run of the same gate-level replay and Liberty power with SW
toggling every 1 us, where the table says so.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Logic
     - Channel
   * - before
     - logic of commit f9378f1, stock clock tree
     - 38.6 uA
     - 151.5 uA
   * - 1
     - sequencer, overflow and SW synchronisers and capture registers on a
       clock gated once in 8 CLK and stopped between conversions, stock
       clock tree
     - 33.3 uA (scratch, 59.9 uW with SW's clock at its SDC period)
     -
   * - 2
     - the same with clkbuf_1 and clkbuf_2 only, no insertion delay and no
       dummy loads
     - 9.49 uA
     - 122.4 uA
   * - 3
     - clkbuf_1 only
     - 8.94 uA
     - 121.8 uA

The gate alone did little, because the stock tree put 18 clkbuf_16 cells
on CLK, SW and the tick, and delay buffers on CLK to balance the gated
branch. Of the 16.1 uW left after attempt 3 (scratch run), six registers on
CLK (the START synchroniser and the tick phase) and the gate's latch take
about 0.8 to 1.4 uW each, and the three CLK buffers 1 to 1.5 uW each. A
tree with a single CLK buffer was not found with the flow's options (sink
clustering and a compact floorplan both kept a root and two leaves).

20.3 What remains
-----------------

The row is missed by 1.8 uA and stays on the pending list. With START
taken on any CLK edge and the ticks counted on CLK, the Liberty tables put
the logic near 7 uA at best, so the analog top must also give up about
2 uA, for example by powering down the residue buffer while INTEGRATE runs,
which needs its start-up to settle within the 2 us before the hold read. The
Liberty figure is the one that the row holds.

A transistor-level run of the routed netlist of attempt 2 (the kit's cell
netlists, routed capacitances lumped to VSS, tt, 27 C, a scratch run outside
the project) read 6.06 uA averaged over 4 us (ten ticks and two SW periods)
early in INTEGRATE, and 6.20 uA with reltol 3e-4, where the Liberty power of
the same netlist over the whole integration read 9.49 uA. With the kit's
model library as it stands, ngspice copies every size bin of a device into
each instance, so the run did not reach 0.5 us in 10 CPU minutes. The
scratch run used a copy of the tt models with the mismatch terms at their
nominal value and the bins shared, and a 5 ns maximum step, and took
486 CPU seconds for 9.6 us of simulated time. Liberty therefore reads the
logic about 1.5 times high here, and the channel with the transistor-level
figure would be near 119 uA. That run is too slow for CI and its window
covers a few ticks only, so it stands as a cross-check and the row keeps the
Liberty figure.

20.4 A planted fault hidden by the latency
------------------------------------------

The overflow flag now ends INTEGRATE 16 to 24 CLK after SW edge 257,
against 3 to 4 CLK before. At a steady current SW edges 256 and 257 then come
before a flag set one rise early can end INTEGRATE, so the planted fault of
that kind no longer failed any case of the model testbench. Two cases were
added in which the light goes dark after SW edge 255 or 256, early in
INTEGRATE. INTEGRATE must still run its 2000 CLK there, and with the fault it
ends early in both.
