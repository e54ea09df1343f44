.. ----------------------------------------------------------------------------
.. model.rst  real-number model of the channel and its testbench
.. ----------------------------------------------------------------------------

==========================================
LEAP-BOUNCE real-number model
==========================================

1 Model
=======

model/leap_bounce_model.sv is a real-number SystemVerilog model of the
analog top, with the ports of the analog channel that bounce_logic drives,
so the logic runs around it unchanged. It is event-driven: between events
INT is a straight ramp, and each comparator trip is scheduled where the ramp
meets its trip point, so no time step limits its accuracy.

The state is x, INT as it would read with the copy off: VTL, the
integrator's offset, and the charge delivered onto the integration node
over C. During INTEGRATE

    dx/dt = (a I_in - I_leak,VG) / C      with SW = 0 (rise copy)
    dx/dt = (-a_fall I_in - I_leak,VG) / C with SW = 1 (fall copy)
    I_in  = IPD + I_leak,in  (ATEST + I_leak,in when TM = 1)

where a is a_rise. With current in the MIM, INT leads x by the lead
resistor and lags it by the integrator's slope error:

    INT = x + (R C - t_int) dx/dt

The upper comparator trips where INT crosses VTH + v_oh while SW = 0, the
lower one where INT crosses VTL + v_ol while SW = 1. SW turns one loop
delay later. The delay is that of its threshold at the slope of INT at the
trip, interpolated linearly in the logarithm of the slope between the delays
at 0.1 V/us and 1 V/us, and held at those values outside. RST sets x to
VTL + v_offset and SW to 0. When RST falls, x drops by q_reset / C, and
when INTEG falls it drops by q_hold / C, the latch freezes and a turn still
on its way is lost. Outside INTEGRATE only the leakage into VG moves x.
RES is INT, refreshed every 10 ns and at every event.

The model makes SW only. The count, its saturation at 255 and MAX are
bounce_logic's, and model/tb_model.sv runs each conversion through
bounce_logic itself: START, RESET, SETTLE, INTEGRATE and HOLD on the 20 MHz
clock, RES read as INTEG rises and 2 us after it falls, and COUNT and MAX
read 2 us into HOLD. It prints the conversion records of the
channel testbenches, so benches/rebuild.py rebuilds the current from them
in exactly the same way.

2 Ports
=======

The model has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Meaning
   * - IPD
     - input real
     - photodiode current into the channel, A, dark current included
   * - ATEST
     - input real
     - tester current, A, used when TM = 1
   * - TM
     - input logic
     - test mode
   * - RST
     - input logic
     - reset, from bounce_logic
   * - INTEG
     - input logic
     - integrate, from bounce_logic
   * - SW
     - output logic
     - steering, 0 for the rise copy
   * - RES
     - output real
     - residue voltage, V

The parameters are read at time 0 from the file named by the plusarg
+params=FILE, one "name value" line each in SI units, with # comments. A
missing file, a missing, repeated or unknown name, a line that is not
exactly a name and a number, or an impossible value (C or a copy ratio not
positive, VTH not above VTL) stops the run with $fatal and a non-zero exit.

3 Parameters
============

Each parameter comes from a block deck in benches/model/, run at the
corner of the model's own run on the netlist that signoff writes, so drawn
cells are taken from their extraction. The table below gives each with its
deck and its value at the three CI corners, from the runs of section 5.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Deck
     - tt
     - ss_cold
     - ff_hot
   * - c_int
     - integration capacitance (pF), MIM voltage over 7 us of a 100 nA ramp
     - integrator
     - 1.0038
     - 1.1282
     - 0.8863
   * - r_lead
     - lead resistor (kohm), INT less FB on the 1 uA ramps
     - integrator
     - 62.45
     - 67.57
     - 56.61
   * - t_integrator
     - slope error (ns), R C less how far INT runs ahead of the delivered charge
     - integrator
     - 24.29
     - 27.07
     - 23.85
   * - a_rise, a_fall
     - copy over diode current at 100 nA, IOUT at 0.4 V
     - copy
     - 1.0002, 1.0004
     - 0.9998, 1.0002
     - 1.0006, 1.0006
   * - i_leak_vg
     - leakage into VG (fA), from the drift in HOLD
     - integrator
     - 97
     - 19
     - 519
   * - i_leak_in
     - leakage into the input node (fA), rise copy in darkness less the dark current
     - copy
     - 411
     - 49
     - 3452
   * - v_oh, v_ol
     - static trip points less VTH and VTL (mV), 2 mV/us ramps
     - loop
     - 0.047, -0.008
     - 0.047, -0.057
     - 0.019, 0.840
   * - v_offset
     - reset level less VTL (mV)
     - integrator
     - -0.026
     - -0.034
     - -0.025
   * - t_vth_slow, t_vth_fast
     - delay at VTH (ns), at 0.1 and 1 V/us
     - loop
     - 36.18, 28.34
     - 39.28, 30.81
     - 35.25, 28.83
   * - t_vtl_slow, t_vtl_fast
     - delay at VTL (ns), at 0.1 and 1 V/us
     - loop
     - 46.42, 39.12
     - 51.15, 37.55
     - 56.55, 50.90
   * - q_reset
     - charge into VG as the reset opens (fC)
     - integrator
     - 0.023
     - 0.026
     - 0.009
   * - q_hold
     - charge into VG as INTEG falls (fC)
     - integrator
     - 0.129
     - 0.152
     - 0.106
   * - vtl, vth, vdd
     - thresholds and supply (V), the bench's values
     - none
     - 0.4, 1.4, 1.8
     - 0.4, 1.4, 1.62
     - 0.4, 1.4, 1.98

The loop delay runs from INT crossing its trip point, not the threshold, to
the copy current at IOUT passing half way between the two copies, with the
comparators, the latch and the copy at 100 nA. The integrator deck drives
IOUT with a known current through the real copy at 1 nA, so that the
copy's drains, switches and park load IOUT as in the channel. Its slope
error holds both the offset of VG while INT ramps (t_vg, 20.3 ns at tt,
printed apart) and the charge that VG's own capacitance takes when VG moves
at each turn, which is delivered but not placed on the MIM (section 15.4 of
the failure notes).

4 Testbench
===========

The command testbench ``model`` (model/model_bench.py) runs at each corner
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. It runs the decks below one
after the other, one ngspice at a time, writes model.params in its run
folder, runs the model in Icarus and prints the figures. Any ngspice error,
failed measure, missing parameter or model failure stops it with a
non-zero exit.

.. list-table::
   :header-rows: 1

   * - Deck
     - Content
     - Figures taken
   * - copy.sp
     - input stage and copy, operating points at 100 nA and in darkness
     - a_rise, a_fall, i_leak_in, dark current
   * - integrator.sp
     - int_cap, integrator, comparators and buffer on INT, the copy on IOUT,
       a known current: reset, a hold pulse, 1 uA up and down, 100 nA up, HOLD
     - c_int, r_lead, t_integrator, v_offset, q_reset, q_hold, i_leak_vg
   * - loop.sp
     - comparators, latch and copy at 100 nA, INT driven through 1 kohm
     - v_oh, v_ol, the four loop delays
   * - noise_input.sp, noise_read.sp
     - .noise of the copy at 20 pA and of RES in HOLD
     - section 6
   * - conversions.sp
     - the channel on transistors, 10 nA, 100 nA and 1 uA in one transient
     - the transistors' records

The model runs at the transistors' measured diode currents for the
agreement figures, and at 100 nA, 20 pA, 1 nA, 10 nA and 1 uA plus the
corner's dark current for its own errors. A run of the model testbench took
7 min 43 s of CPU time at tt alone on the machine (signoff sim on commit
3cf6edd), about 5 minutes of it in the transistor conversions. The
testbench model_line (``model_bench.py line``) runs the same block decks and
the model but no transistor conversion, and prints the model's own errors
in 1 min 48 s at tt (signoff sim on commit e9be80a), so the planted fault
of section 8 reruns only that.

5 Agreement with the transistors
================================

The figures below are from the model and model_line testbenches of the CI
run on commit c65b60c (``signoff run signoff/leap_bounce.toml``), with the
input stage, the copy, int_cap and the comparators extracted (capacitance
only) and the other blocks on their schematics. Agreement is the model's
rebuilt current against the transistors' for the same diode current, and the
model's own errors are against its own 100 nA line. The transistor
conversions have no unexplained turn at any of the three corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - agree_10n_pct
     - within 2%
     - -0.024
     - -0.062
     - 0.063
   * - agree_100n_pct
     - within 2%
     - 0.028
     - 0.019
     - 0.033
   * - agree_1u_pct
     - within 2%
     - -0.014
     - -0.122
     - -0.141
   * - model_error_1n_pct
     - within 3%
     - -0.029
     - -0.199
     - 0.433
   * - model_error_10n_pct
     - within 3%
     - 0.059
     - -0.065
     - 0.258
   * - model_error_1u_pct
     - within 3%
     - 1.044
     - 2.214
     - -0.642
   * - error_20p_pct (stretch, tt only)
     - within 10%
     - -54.5
     - 
     - 

The loop deck's static ramps were then widened (section 17.2 of the
failure notes). A run at tt on a later revision between commits d9081bb and
f569db5, also no longer in the history, gave the same figures within
0.001%, with v_oh = 0.081 mV and v_ol = -0.084 mV (slope times delay on the
2 mV/us ramps) and delays 0.03 to 0.76 ns shorter, in 9 min 7 s of CPU time.
tests/cases/model_tt.params holds its parameters.

The model errors at 1 uA follow the residual of the loop delay against the
lead, which the transistors show too (linearity read +0.91%, +2.67% and
-2.58% at 1 uA in the CI run of commit db98eb8).

6 Noise at 20 pA
================

ngspice's devices make no noise in a transient, so the noise of a 20 pA
conversion is an estimate, from two .noise runs (option sparse) and the
kT/C of the reset. The copy's current noise at 20 pA (input stage and rise
copy, IOUT held at 0.4 V) is weighted by the 100 us integration window, and
the shot noise of the photocurrent itself, which the bench's current source
does not make, is added. The noise at RES in HOLD (integrator and residue
buffer into 5 pF) is weighted by the difference of the two reads, 102 us
apart. The reset's kT/C on the integration capacitance is taken in full,
although the reference is read after the reset opens and most of it
cancels, so the estimate errs high by up to that term. The terms below are
input currents, rms, from the same runs as section 5.

.. list-table::
   :header-rows: 1

   * - Term (pA rms)
     - tt
     - ss_cold
     - ff_hot
   * - input stage and copy
     - 0.097
     - 0.102
     - 0.337
   * - photocurrent shot noise
     - 0.179
     - 0.179
     - 0.179
   * - integrator and buffer, two reads
     - 3.557
     - 3.470
     - 3.862
   * - kT/C of the reset
     - 0.645
     - 0.652
     - 0.648

The stretch figure error_20p_pct is the model's systematic error at 20 pA
and 27 C plus three sigma of this estimate on the same side. At tt the
systematic part is -4.8%, mostly the hold charge (0.13 fC on a residue of
about 2 mV) less the input-node leakage, and the noise is a sigma of 17.9%
of the diode current. Almost all of it is the residue buffer's wideband
noise at RES, so the stretch row is missed by far. It is left as it is.

7 Long sweeps
=============

Two make targets run the model outside CI through benches/model/sweeps.toml,
each extracting its parameters from the block decks first.

- ``make model-range``: at tt, ss_cold and ff_hot, every 5 nA from 10 nA to
  2.6 uA, the dim points from 0 to 5 nA, 24 points from 2.6 uA to 100 uA,
  and the MAX threshold by bisection. The table of each corner is written to
  range.csv in its run folder under build/model/range.
- ``make model-mismatch``: the 30 fixed-seed mismatch samples at tt, each
  with its own extraction, through the model at 1 nA and 10 nA against its
  own 100 nA line.

The range sweep was last run by doc/plots/transfer.py (as ``make
model-range`` does) on commit ac4f60c, with the core extracted as in
section 5, and read the same figures to the digits below as the run on
commit 726eb3b before the tick and overflow changes. Every
point from 2.6 uA to 100 uA read MAX at every corner, no point below the
threshold did, and the rebuilt current never fell as the light grew. The
table below gives its results; the error at 200 pA is of a 200 pA
photocurrent, whose diode current at ff_hot carries 56 pA of dark current.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - MAX threshold, diode current (uA)
     - 2.506
     - 2.707
     - 2.315
   * - error at 200 pA (%)
     - -0.42
     - -0.79
     - 0.99
   * - error at 2 uA (%)
     - 2.07
     - 4.80
     - -1.53
   * - worst error from 1 nA to full scale (%)
     - 2.58 (2.505 uA)
     - 6.37 (2.6 uA)
     - -1.81 (2.31 uA)
   * - lowest current past 3% (uA)
     - none
     - 1.285
     - none

An earlier run with earlier cells, on a revision between commits d9081bb
and f569db5 that is no longer in the history, read 7.34% at ss_cold and
-6.50% at ff_hot near full scale.

The mismatch sweep was last run by ``make model-mismatch`` on commit
37e7205, whose cells are those of the CI run on commit d131780 (19 min 36 s
of wall time, two runs at once). All 30 samples finished and both rows were
met. The table below gives the 30 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean (%)
     - Sigma (%)
     - Mean less and plus 3 sigma (%)
     - Samples from and to (%)
   * - error at 1 nA
     - -0.047
     - 0.308
     - -0.97, 0.88
     - -0.79, 0.88
   * - error at 10 nA
     - 0.151
     - 0.435
     - -1.15, 1.46
     - -0.77, 1.43

An earlier run with earlier cells, on a revision between commits d9081bb
and f569db5 that is no longer in the history, stopped at sample 24,
whose lower comparator (in the loop deck's own draw) tripped about 10 mV
above VTL, outside the 5 mV either side that the loop deck then swept, so
the fall copy was never seen. The deck has since swept 10 mV either side at
2 mV/us. Rerun alone, that sample's lower trip point read +10.15 mV; why
that draw lay so far out was not looked into. With the present comparator
the samples' trip spacings lie from -1.53 to +1.75 mV.

Both hold the 3% of the specification with mismatch. They are smaller
than the budget's random terms, because the residue is a difference of two
reads, so the integrator's offset cancels at 1 nA and 10 nA, and only the
copy mismatch (through the 100 nA line) and the trip point against the
reset level at 10 nA remain.

Its row on the worst error from 1 nA to full scale (3%) failed at ss_cold
in the last run, at 6.37%. The error grows with the slope, because the lead
and the loop delay cancel exactly only near tt, so the residual that reads
2.2% at 1 uA at ss_cold reads 6.4% near full scale. The specification's
rows stop at 1 uA, where the transistors read up to +2.36% at ss_cold (CI
run on commit c65b60c), so the sweep shows the channel past 3% from about
1.29 uA up at that corner. The row is on the pending list.

8 Planted fault
===============

tests/faults/integrator_short_lead.patch enters the integrator's lead
resistor at a tenth of its length (L = 6.04 um for 60.4 um), a slip in a
cell that r_lead comes from. Its [[fault]] fails the row model_error_1u of
the model_line testbench. A
run of the model testbench on a patched copy (signoff sim at tt) read
r_lead = 7.13 kohm and a model error of -8.19% at 1 uA, while the
agreement with the transistors stayed within 0.11%. In the fault run of the
CI run on commit c65b60c the row read -7.77 to -8.66% over the three
corners (-8.66% at ff_hot), so the fault is caught.

9 What the model leaves out
===========================

- The copy ratios are taken at 100 nA and held over the range. copy_sweep
  bounds their spread from 1 nA to 1 uA at 1%.
- The integrator's slew limit, which sets how INT bounces above full scale,
  is not modelled, so the model's bounce rate above full scale rises with
  the light without bound. The overflow ends INTEGRATE at SW edge 257 and
  MAX is set either way.
- The charge that the steering switch moves at each turn (copy_edge, within
  1 fC at 100 nA) is not a parameter.
- The residue buffer's offset and settling are not modelled, so RES is INT.
- The trip points are static, and the delay carries the dynamic part, as
  measured on ramps through the thresholds.
- Each block deck draws its own mismatch, so in a mismatch sample the copy,
  the comparators and the integrator each take one draw of their own.
