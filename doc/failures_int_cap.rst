.. ----------------------------------------------------------------------------
.. failures_int_cap.rst  reset charge and dark excess of the drawn int_cap
.. ----------------------------------------------------------------------------

9.11 Reset drive in two steps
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

9.12 Dark excess at ff_hot
--------------------------

The darkness testbench with the core extracted read 7.27 pA at ff_hot against
the 6 pA row, and 7.20 pA with the reset drive of section 9.11 (-1.78 pA at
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
