Error budget
============

The output of lacvt is the gate voltage of M1, buffered. It equals the gm/ID
reference VT0 of one sg13_lv NMOS of M1's size (W = 13.2 um in three fingers,
L = 10 um) when the loop holds M1 at forward inversion level 3. Every error
below moves that level or adds a voltage in the buffer. The limit is 2 % of
VT0 at every corner without mismatch, and a mismatch sigma of 1.5 % at the
typical corner. Figures are from the schematic with estimated wire loads.

Kit and channel length
----------------------

VT0 of the sg13_lv NMOS falls with channel length (reverse short-channel
effect), so M1, M2 and the self-cascode M5/M6 all use L = 10 um: any VT0
difference between M1 and M2 is multiplied by the loop factor of M2. ISQ is
almost independent of L and rises slightly with temperature. The tables
below were made by ``make kit`` (``scripts/kit_table.py``, VDS = phi_t/2,
W = 10 um).

Typical, 27 C:

.. include:: ../runs/kit_tt_27.rst

Slow, 0 C:

.. include:: ../runs/kit_ss_0.rst

Fast, 85 C:

.. include:: ../runs/kit_ff_85.rst

The lowest reference VT0 of M1's own size is 152.5 mV at ff and 85 C
(``make hot-corners``, ``runs/hot_corners.txt``), where 2 % is 3.05 mV. The
budget is therefore set in millivolts at that point.

UICM approximation
------------------

The gm/ID reference takes n from the weak-inversion plateau and ISQ from the
current at its threshold point, while the core's two cells work at other gate
voltages. ``make kit-uicm`` (``scripts/kit_uicm.py``) measures n and ISQ on one
sg13_lv_nmos of the core's unit size at the gm/ID peak, at the gate of cell 1
(VG = VT0) and at the gate of cell 2 (VG = VT0 + n phi_t F(0.3)), on every
process corner at 0, 27 and 85 C. At each gate voltage the source is stepped
by 1 and 2 mV either way with the drain following it at VDS = phi_t/2, n is the
gate step that restores the current divided by the source step, and the
source transconductance gives the forward level through
gms/ID = 2 / (phi_t (sqrt(1 + if) + sqrt(1 + ir))) and ISQ = ID L / ((if - ir) W).
You can repeat the run for other core sizes with ``--width``, ``--length`` and
``--fingers``.

In weak inversion PSP gives phi_t gms/ID of 0.94 to 0.95 instead of 1, so the
slope factor of the gm/ID plateau, 1/(phi_t gm/ID), is 6 % above the n that
the source steps give at the same gate voltage. The script therefore takes the
thermal voltage of the level equation from the plateau's own source slope, and
compares n at cell 1 with the source-step n on the plateau. The reference sees
only that ratio, because the same factor sits in its gm/ID peak.

The last table splits the output minus the reference into three parts. The
first converts the fall of n from the plateau to cell 1 into a shift of the
gm/ID crossing. The second is the crossing shift caused by the plateau's source
slope, which moves the reverse level that the 0.531 target assumes. Together
they equal -n phi_t F(if) for the forward level measured at VT0 (3.07 to 3.15
instead of 3). The third is the move of M1's level through the loop when ISQ at
the gate of cell 2 differs from ISQ at the gate of cell 1, at the core levels
3, 0.45, 0.3 and 0.0295. A change of ISQ common to both gates cancels in the
loop.

.. include:: ../runs/kit_uicm.rst

.. list-table::
   :header-rows: 1

   * - Source
     - Allocation at ff and 85 C
     - First-cut figure at ff and 85 C
   * - UICM approximation (n and ISQ at the cells' gate voltages against the values of the gm/ID reference)
     - 0.8 mV
     - -3.03 mV (``make kit-uicm``); not met

The error grows with temperature on every corner, from -0.8 mV at 0 C to
between -2.7 and -3.0 mV at 85 C, and most of it comes from n. The drain-induced
shift is not part of these figures, because the source steps run at the
reference's own drain voltage. Note that the sources sit at ground here, as
those of M1 and M3 do. M2 and M4 share those gates with their sources on VX,
and their n and ISQ are not measured.

Loop factors
------------

The core runs at if1 = 3, if2 = 0.3, if5 = 0.314 and if6 = 0.02 with K1 = 6
and K2 = 1. ``scripts/uicm_design.py`` gives the loop slope and the output
shift for a 1 mV VT step on each device (run with ``--k1 6 --if2 0.3 --if5
0.314 --if6 0.02 --n 1.22 --isq 198e-9 --iu 150e-9 --vt0 0.219 --drain1 0.46
--drain-shift 0.25 --pmos-area 20 --pmos-level 13 --pmos-n 1.2``).
``make loop-factor`` measures two of them on the transistors with
``scripts/shift_run.py`` (vt0 bench at tt, 27 C, 1.2 V, ``runs/loop_factor.txt``).

.. list-table::
   :header-rows: 1

   * - Quantity
     - UICM prediction
     - Measured
   * - Loop slope G'
     - 0.121
     -
   * - Output per mV of VT on M2
     - +4.15 mV
     - +3.91 mV
   * - Output per mV of VT on M1
     - -3.15 mV
     - -2.97 mV
   * - Output per mV of VT on M5, M6
     - +3.87 mV, -3.87 mV
     -
   * - Output per unit of dK1/K1
     - -0.149 V
     -

The measured factors are 6 % below the prediction, because the drain of M1
moves with its current and PSP's slope factor is not constant.

Allocations at ff and 85 C
--------------------------

Each allocation is in millivolts at ff and 85 C and the total leaves about
20 % of the 3.05 mV limit as margin. The first-cut figure beside each item
names the run that made it.

.. list-table::
   :header-rows: 1

   * - Source
     - Allocation
     - First-cut figure
   * - UICM approximation and drain-induced shift of M1, M2, M6
     - 1.2 mV
     - -6.3 mV at ff, 85 C, 1.32 V (total systematic error, ``make hot-corners``); not met
   * - Mirror ratio (PMOS drain voltages, channel-length modulation)
     - 0.3 mV
     - included in the systematic error above, not separated
   * - Amplifier offset (nd1 against nd2)
     - 0.3 mV
     - 3.1 mV between the mirror drains at ff, 85 C, which moves the output by about 0.2 mV through M1's drain sensitivity (``make hot-corners``)
   * - Buffer offset
     - 0.5 mV
     - -0.23 mV at ff, 85 C (``make hot-corners``)
   * - Supply, 1.08 V to 1.32 V
     - 0.2 mV
     - 0.15 mV at tt (0.63 mV/V, line bench of ``signoff run``)
   * - Total systematic
     - 2.5 mV
     - 6.5 mV
   * - Mismatch sigma at tt (limit 1.5 %, target 0.75 %)
     - 1.6 mV (0.75 %)
     - 2.41 mV (1.10 %, 30 samples, ``signoff run``); the design script predicts 2.18 mV for the core alone with M4 as the largest term. Two earlier netlists gave 0.94 % and 1.37 % on the same seeds, but every added instance changes the draws of the others, so these are different samples; 30 samples give the sigma to about 13 %

Systematic error over corners
-----------------------------

Errors of the vt0 bench at every corner and temperature of the error row, from
``signoff run signoff/lacvt.toml`` (schematic). The supply changes the figure
by less than 0.1 %, and each cell gives the larger error of 1.08 V and 1.32 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C
     - 27 C
     - 85 C
   * - tt
     - +0.29 %
     - -0.39 %
     - -2.43 %
   * - ss_cold
     - +0.59 %
     - +0.05 %
     - -1.76 %
   * - ff_hot
     - -0.17 %
     - -0.89 %
     - -4.26 %

The error falls with temperature. The loop compares M1, whose source is
grounded, with M2 and the self-cascode, whose sources sit on vx. The sg13_lv
devices have a drain-induced threshold shift of about 20 mV/V even at
L = 10 um, and the drain voltages of M1, M2 and M6 fall as VT0 falls, so the
loop settles at a lower inversion level when hot. The cascode MC6 holds M6's
drain near the mirror drains and removed most of this drift (-7.8 % to
-2.4 % at tt and 85 C), but the fast corner at 85 C is still outside the
limit. The row stays on the pending list with its best figure.

Recorded runs
-------------

.. list-table::
   :header-rows: 1

   * - Command
     - What it shows
     - Result
   * - ``make loop-factor``
     - Output shift for a 1 mV VT step on M2 and on M1 against the predicted factor (design review R1)
     - +3.91 and -2.97 mV/mV against +4.15 and -3.15
   * - ``make hot-corners``
     - vt0 at ff_hot and ss_cold with temp = 85 C (design review R3)
     - -4.26 % at ff_hot, 1.32 V and -1.76 % at ss_cold, 1.32 V
