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

7 Layout
========

7.1 First DRC misses of the device drawing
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

7.2 Top plate met4 in the extraction
------------------------------------

With met4 over the whole capm, the extracted int_cap measured 1.044 pF at
0.9 V (capacitance, tt), against 1.000 pF on the schematic. Magic counts met4
over capm as met4 to the bottom plate, 43 fF here, although capm screens that
field in silicon. The top plate is now contacted by one column of via3 under
a 0.6 um met4 strip, and the extraction gives 1.004 pF.

7.3 Reset charge from MID coupling
----------------------------------

The extracted int_cap left 0.27 fC on VG at the reset opening (capacitance,
tt), against 0.011 fC on the schematic and the channel's 0.2 fC row. A run of
the schematic with the extracted MID couplings added (1.0 fF to RSTD, 1.1 fF
to RSTB) gave 0.25 fC, and one with the same total to VSS gave 0.04 fC, so the
coupling from the reset drive into MID is the cause, not the load. Splitting
the MID riser, so that no MID wire runs beside a reset gate riser, brought it
to 0.245 fC. The remaining coupling is inside the drawn switches, and the row
stays open.

7.4 Dummies that LVS keeps
--------------------------

The first input_stage layout failed LVS with one nfet and one pfet too many.
Its dummies shared a column with their neighbouring finger, so their source
and drain carried that finger's net (IN, P2M) while the gate sat on the
supply, and netgen keeps such a device. It drops a dummy only when gate,
source and drain are one net. XP2M now sits on a diffusion of its own, since
a dummy tied wholly to P2M would put about 2 pF on that node, and XN2 has no
dummies, since the ratio of XN1 to XN2 only sets how closely IN follows VB.
Every remaining dummy is tied wholly to its supply.

7.5 Finger width of the copies
------------------------------

With the input diode drawn as four fingers of 16/16 and the copies still a
single 64/16 device in the schematic, the rise copy ratio at 200 pA fell from
0.968 to 0.925 (startup, tt). A schematic run with XP1M as four 16/16
devices gave 0.942 against 1.010 for one 64/16 device, both with
gmin = 1e-15, so the models themselves depend on the finger width. The
copies are now drawn with the same fingers as the diode (16/16, cascodes
8/0.5), and with both cells extracted the ratio is 0.999.

7.6 gmin in the copy ratio
--------------------------

With both cells extracted, copy_sweep gave a ratio spread of 1.15% at
ss_cold (0.71% on the schematic) and 1.00% at tt, against the 1% row. Both
copies gained a current of 4 to 7 pA that did not change with temperature.
The cause is ngspice's default gmin of 1e-12 S across every junction, which
draws about 1 pA from GP and IN for each drain finger at about 1 V, and the
drawn cells have more fingers than the schematic. With gmin = 1e-15 in the
same runs the ratios at 200 pA of the schematic and the extraction agree
within 0.1%, and the spread at ss_cold is 1.16% extracted and 1.43% on the
schematic. copy_sweep and startup run at the default gmin, so their figures
at 200 pA and 1 nA carry this error. The row stays open.
