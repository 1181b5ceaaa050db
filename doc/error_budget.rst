Error budget
============

The output of lacvt is the gate voltage of M1, buffered. It equals the gm/ID
reference VT0 of one sg13_lv NMOS stack of M1's composition (two units of
two 6 um by 10 um fingers in series) when the balanced loop holds M1 at
forward inversion level 3. Every
error below moves that level or adds a voltage in the buffer. The limit is
2 % of VT0 at every corner without mismatch, and a mismatch sigma of 1.5 % at
the typical corner. Figures are from the schematic with estimated wire loads.

Kit and channel length
----------------------

VT0 of the sg13_lv NMOS falls with channel length (reverse short-channel
effect) and with finger width, so every matched NMOS of the core (M1 to M4,
the clamp pair) is built from one unit finger of 6 um by 10 um, two units in
series, and differs only in its finger count: any VT0 difference between them
is multiplied by its loop factor. The kit's models are stated valid up to
10 um, so no device is longer than that and the 20 um of the cells is a stack.
ISQ is
almost independent of L and rises slightly with temperature. The tables
below were made by ``make kit`` (``scripts/kit_table.py``, VDS = phi_t/2,
W = 10 um).

Typical, 27 C:

.. include:: ../runs/kit_tt_27.rst

Slow, 0 C:

.. include:: ../runs/kit_ss_0.rst

Fast, 85 C:

.. include:: ../runs/kit_ff_85.rst

The tables were made for the first core at W = 10 um, and their lengths
above 10 um are extrapolations of the models. The reference VT0 of M1's
stack is lowest at ff and 85 C, 147.3 mV (vt0 bench), where 2 % is 2.95 mV.
The budget is therefore set in millivolts at that point.

UICM approximation
------------------

The gm/ID reference takes n from the weak-inversion plateau and ISQ from the
current at its threshold point, while the core's two cells work at other gate
voltages. ``make kit-uicm`` (``scripts/kit_uicm.py``) measures n and ISQ on
M1's stack at the gm/ID peak, at the gate of cell 1
(VG = VT0) and at the gate of cell 2 (VG = VT0 + n phi_t F(0.3)), on every
process corner at 0, 27 and 85 C. At each gate voltage the source is stepped
by 1 and 2 mV either way with the drain following it at VDS = phi_t/2, n is the
gate step that restores the current divided by the source step, and the
source transconductance gives the forward level through
gms/ID = 2 / (phi_t (sqrt(1 + if) + sqrt(1 + ir))) and ISQ = ID L / ((if - ir) W).
You can repeat the run for other core sizes with ``--width``, ``--length``,
``--fingers`` and ``--series``.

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
     - -2.95 mV before the ratio finger (``make kit-uicm``, at a870513), cancelled with the rest by the ratio finger of M4; the total is met

The error grows with temperature on every corner, from about -0.8 mV at 0 C
to between -2.7 and -3.0 mV at 85 C, and most of it comes from n. The drain-induced
shift is not part of these figures, because the source steps run at the
reference's own drain voltage. Note that the sources sit at ground here, as
those of M1 and M3 do. M2 and M4 share those gates with their sources on VX,
and their n and ISQ are not measured.

The run above is made on M1's stack, which is also the reference device.
Because the error is close to PTAT on every corner (about -0.8 mV at 0 C,
-1.3 mV at 27 C, -2.7 to -3.0 mV at 85 C), the cell 2 ratio, which sets a PTAT
term, cancels most of it: M4 has 57 unit fingers and a ratio finger of 8 um.
The finger is set so that the relative error at tt drifts by at most 0.35 %
from 0 to 85 C, which the model row needs (design notes, "Ratio finger set
for the drift"). The UICM line therefore closes only through the ratio
finger, and what the finger leaves, a relative error of about +1 % that
hardly moves with temperature, is part of the total below.

Loop factors
------------

The loop settles where the two cells' VX agree. Its slope per unit of ln IX
is g(if1) - g(if2) - g(if3) + g(if4) with g(i) = (sqrt(1+i) + 1)/2, 0.316 for
the built sizes (if1 = 3.42, if2 = 0.59, if3 = 0.53, if4 = 0.061 in UICM,
from the design script with the sizes that the README gives). A VT step on a
core device moves the output by the factors below. The measured factors come
from the vt0 bench on the schematic with the VT of every unit of the device's
stack raised by 1 mV at tt, 27 C and 1.2 V, summed over the units
(``make mismatch-budget``, ``runs/mismatch_budget.rst``, at 4fd9879; M1 and
M2 also as whole stacks in ``runs/loop_factor.txt``, -3.17 and +4.01).

.. list-table::
   :header-rows: 1

   * - Device
     - UICM (mV per mV)
     - Measured (mV per mV)
   * - M1
     - -2.98
     - -3.15
   * - M2
     - +3.98
     - +4.08
   * - M3
     - +4.29
     - +4.38
   * - M4
     - -4.29
     - -4.30 (-4.42 with the ratio finger)
   * - Mc1, Mc2
     - -4.91, +4.91
     - -5.03, +4.98

The four cell factors add up to one, so a VT0 shift common to the unit
follows the output one to one, which is what the monitor measures. The
measured factors are up to 6 % above UICM, because PSP's n falls towards
threshold.

Allocations at ff and 85 C
--------------------------

Each allocation is in millivolts at ff and 85 C, where 2 % is 2.95 mV. The
figure beside each names its run; the vt0 bench prints the drain pair
differences and the buffer's in-to-out difference at every corner and point,
and the CI run of 902d259 (``signoff run signoff/lacvt.toml``, extracted
leaves) made the figures below.

.. list-table::
   :header-rows: 1

   * - Source
     - Allocation
     - Figure at ff and 85 C
   * - UICM approximation
     - 0.8 mV
     - -2.95 mV before the ratio finger (``make kit-uicm``); the ratio finger cancels it with the rest, inside the total
   * - Drain-induced shift with every pair equal
     - 0.6 mV
     - not separated, inside the total
   * - Top drain pair (t2 against t4)
     - 0.3 mV
     - t2 - t4 = -1.08 mV, which moves the output by about 0.05 mV (11 to 13 mV/V on the stacked M2 and M4 times their factor of about 4); closed
   * - Clamp drain pair (ncl1 against ncl2)
     - 0.3 mV
     - ncl1 - ncl2 = -0.74 mV, about 0.04 mV of output; closed
   * - Mirror ratio
     - 0.2 mV
     - not separated, inside the total
   * - Buffer in-to-out difference
     - 0.2 mV
     - +0.52 mV, over its allocation; it is +0.15 to +0.52 mV over every corner and point, largest at ff_hot and 85 C
   * - Supply, 1.08 V to 1.32 V
     - 0.1 mV
     - 0.15 mV (0.64 mV/V, line bench at ff_hot); over its allocation
   * - Total systematic
     - 2.5 mV
     - -0.78 mV at 1.08 V and -0.63 mV at 1.32 V (-0.53 % and -0.42 %, extracted top cell); met

The budget closes line by line only for the two drain pairs. The UICM line
closes only through the ratio finger, and the buffer and supply lines exceed
their allocations by 0.32 mV and 0.05 mV, which the total absorbs at
ff_hot. The total is not the sum of the lines at the other corners: with the
ratio finger set for a flat drift at tt, the same finger leaves +1.1 % at tt
and up to +1.36 % at ss_cold and 85 C (see below), which is inside the 2 %
row and outside its 1 % stretch.

Mismatch
--------

VT steps on every unit give the sigma below (``make mismatch-budget`` at
4fd9879), which adds the terms as independent draws with AVT of 3.9 mV um
(NMOS) and 2.2 mV um (PMOS): 2.24 mV, 1.04 % of the output. The 30 fixed-seed
samples of the mismatch row give 0.98 % on the extracted leaves (CI run of
902d259). The 200 samples of ``make mismatch-200`` on the extracted leaves
give 2.22 mV, 1.03 %, with the largest deviation +5.92 mV (+2.8 %, 2.7 sigma)
in sample 54 (``runs/mismatch_200.txt``, circuit at 4fd9879). The limit is
1.5 %, which both meet; the design aimed at 0.75 % and missed it (design
notes, "Mismatch after the tape-out changes"). Note that every added instance
changes the draws of the others, so sample sets of different circuits are not
comparable sample by sample.

.. include:: ../runs/mismatch_budget.rst

Grouped by device, the clamp pair leads (0.73 and 0.72 mV), then the clamp
mirror branches Pc1 and Pc2 (0.70 and 0.69 mV), M2 (0.59 mV), the amplifier
loads and M1 (0.50 mV each), the amplifier inputs (0.48 mV each), M3 and the
clamp-drain diodes (0.45 and 0.44 mV). The buffer's mirror is now 0.39 and
0.41 mV.

Systematic error over corners
-----------------------------

Errors of the vt0 bench at every corner and temperature of the error row on
the extracted top cell (``signoff run signoff/lacvt_top.toml`` in the CI run
of 902d259, ratio finger of 8 um). Each cell gives the figure at 1.08 V and
at 1.32 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C
     - 27 C
     - 85 C
   * - tt
     - +1.10 %, +1.10 %
     - +1.10 %, +1.10 %
     - +0.89 %, +0.91 %
   * - ss_cold
     - +1.26 %, +1.26 %
     - +1.33 %, +1.34 %
     - +1.34 %, +1.36 %
   * - ff_hot
     - +0.61 %, +0.62 %
     - +0.33 %, +0.36 %
     - -0.53 %, -0.42 %

At tt the error falls by 0.21 % from 0 C to 85 C, inside the 0.35 % that the
model row allows. The fast corner still falls by about 1.1 % and the slow
corner hardly moves, so the process corner, not the temperature, sets the
spread of the error row. The supply changes the error by less than 0.11 %.

PMOS monitor
------------

The output of lacvtp is the source of M14p, which sits at \|VT0p\| above ground
when the loop holds M14p at forward level 3 with its n-well on its source.
The reference is the gm/ID method on one sg13_lv PMOS of M14p's composition
(two 6 um by 10 um fingers) with its source on its well at VSD = phi_t/2. It
gives 364.7 mV at tt and 27 C, 416.1 mV at ss and 0 C and 290.6 mV at ff and
85 C (vt0p bench). \|VT0p\| is smallest at ff and 85 C, where 2 % is 5.8 mV, so
the budget is set in millivolts there. Every figure below is from ``signoff
run signoff/lacvtp.toml`` at 085789a, on the extracted leaves.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget
     - Figure at ff and 85 C, 1.08 V and 1.32 V
   * - UICM approximation and the balance of the cells
     - what the other lines leave, about 2.8 mV
     - not separated, inside the total
   * - Copy-drain spread
     - under 0.05 mV (estimate of the plan review)
     - The vt0p bench prints the spread of the ratio copies' drains, 2.85 and
       3.00 mV, with the cell 2 copy highest.
   * - M12p drain against M13p drain
     - 1.2 mV
     - not separated, inside the total
   * - Amplifier offset through the clamp
     - none systematic; its mismatch is the largest part of the sigma below
     - The clamp drains differ by -0.25 and -0.34 mV.
   * - Buffer in-to-out difference
     - under 0.7 mV
     - -0.31 and -0.31 mV
   * - Supply, 1.08 V to 1.32 V
     - 1.0 mV
     - 0.66 mV (2.74 mV/V over 0.24 V, linep bench at ff_hot)
   * - Total
     - 5.8 mV (2 %)
     - -2.77 and -2.11 mV (-0.95 % and -0.73 %)

The error falls with temperature on every corner, by about 1.8 % from 0 to
85 C at tt, so the temperature rather than the process corner sets the spread
of the error row. The supply moves it by at most 0.23 % (ff_hot, 85 C). The
1 % stretch row is missed at three points, worst at ss_cold, 85 C and
1.08 V, by 0.12 %. The extracted top cell (``signoff run
signoff/lacvtp_top.toml`` at 085789a) gives the same range, -1.12 % to
+0.91 %. Each cell gives the figure at 1.08 V and at 1.32 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C
     - 27 C
     - 85 C
   * - tt
     - +0.75 %, +0.79 %
     - -0.52 %, -0.47 %
     - -1.09 %, -0.98 %
   * - ss_cold
     - +0.87 %, +0.91 %
     - -0.64 %, -0.60 %
     - -1.12 %, -1.05 %
   * - ff_hot
     - +0.57 %, +0.63 %
     - -0.44 %, -0.36 %
     - -0.95 %, -0.73 %

The plan review estimated a mismatch sigma of 0.74 % at tt from the core,
but the clamp diodes pass the offsets of the amplifier, the diodes and the
clamp copies to vx2 (design notes, "Mismatch through the clamp diodes"). With
those devices at four times their first area, VT steps of 1 mV on every
device give 2.76 mV (0.76 %), ``make mismatch-200p`` records 0.77 % over 200
fixed-seed samples on the schematic (``runs/mismatch_200p.txt`` at 79db6c7),
and the 30-sample row mismatch_p of ``signoff run`` gives 0.80 % on the
extracted leaves (085789a), against the 1.5 % limit and the 0.75 % aim.

Recorded runs
-------------

.. list-table::
   :header-rows: 1

   * - Command
     - What it shows
   * - ``make kit``
     - VT0, n and ISQ of the kit against channel length at three corners (``runs/kit_*.rst``)
   * - ``make kit-uicm``
     - n and ISQ at the cells' gate voltages against the gm/ID reference (``runs/kit_uicm.rst``)
   * - ``make mismatch-budget``
     - Output per mV of VT on every device and the sigma from them (``runs/mismatch_budget.rst``)
   * - ``make mismatch-200``
     - 200 fixed-seed mismatch samples at tt (``runs/mismatch_200.txt``)
   * - ``make loop-factor``
     - Output shift for a 1 mV VT step on M2 and on M1 (``runs/loop_factor.txt``)
   * - ``make mismatch-200p``
     - 200 fixed-seed mismatch samples of lacvtp at tt (``runs/mismatch_200p.txt``)
   * - ``make crossings-p``
     - The error and the loop margins of lacvtp at the range crossings (``runs/crossings_p.txt``)
