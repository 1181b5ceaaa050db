Design notes
============

Each entry is a design failure met while building lacvt and the PMOS monitor
lacvtp, with its cause and the fix. Figures name the run that made them. Runs
named "scratch" were made with throwaway decks that are not part of the
project, and only their figures are kept here.

Drain-induced shift of sg13_lv
------------------------------

The balanced core exists because of one property of the kit. One sg13_lv NMOS
of M1's first size (W = 13.2 um in three fingers, L = 10 um) held at a fixed
saturated current of 800 nA loses 20 to 22 mV of gate voltage per volt of
drain voltage at every corner: 216.4 mV at VDS = 0.15 V and 209.3 mV at 0.5 V
at tt and 27 C, 146.5 and 138.8 mV at ff and 85 C. At L = 20 um it is still
17.6 mV/V, so a longer channel is no cure. For the unit finger of the balanced
core (6 um by 20 um) the figure is 15 to 18 mV/V, and it differs by only about
1 mV/V between the level of M2 (if about 0.45) and that of M4 (if about 0.03),
from 0.15 V to 0.4 V at tt 27 C, tt 85 C, ff 85 C and ss 0 C (scratch
sweeps). In the unbalanced first circuit M1, M2 and M6 sat at drains that fall
with VT0 when hot while M5 was in triode, so nothing cancelled and the error
row missed by -4.26 % at ff and 85 C. The balanced core puts every device
whose threshold matters in a pair at equal drain voltages.

VT0 follows the finger width
----------------------------

The first balanced netlist drew M4 as one finger 514 um wide and gave an
equilibrium far from if1 = 3. At a fixed gate voltage in weak inversion the
current per um of a 20 um long sg13_lv NMOS rises from 2.2e-8 A at 1 um
fingers to 4.7e-8 A at 12 um and 8.7e-8 A at 50 um, and one 514 um finger
carried 4.5 times the current of 51 fingers of 10 um (scratch sweeps at tt,
27 C). VT0 in this kit therefore depends on the finger width as much as on the
length.

Fix: every matched NMOS of the core (M1 to M4, the clamp pair and D1) is built
from one unit finger of 6 um by 20 um and differs only in its finger count,
and the gm/ID reference device is M1 itself, two fingers of that unit. A 6 um
finger also raises VT0 by about 10 mV against a 12 um one (201 mV at tt and
27 C, 139 mV at ff and 85 C), which helps the headroom of cell 2.

Attempts at the error row
-------------------------

The error row must hold within 2 % of VT0 at every corner at 0, 27 and 85 C.
Each attempt is listed with its error at tt 27 C, tt 85 C and ff 85 C.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt, 27 C
     - tt, 85 C
     - ff, 85 C
     - Result
   * - 1: follower sizing of the plan, ideal unit currents and ideal clamp drain tie (scratch equilibrium sweep, 12 um fingers)
     - -1.54 %
     - -4.78 %
     - no equilibrium
     - the top drains differed by -13 to -60 mV, far from equal, because F1, F2, D1 and D2 had unequal widths and so unequal VT0
   * - 2: top drains forced equal by an ideal source (scratch)
     - -3.05 %
     - -5.45 %
     - -6.91 %
     - the drift remained, but in mV it was nearly the same on every corner and nearly PTAT (-4.9, -5.7 and -8.0 mV at 0, 27 and 85 C at tt), so a cell 2 ratio can cancel most of it
   * - 3: cascodes K2 and K4 with a common gate on nd2, 6 um unit fingers, ideal unit currents (scratch, ratio not adjusted)
     - -1.91 %
     - -3.67 %
     - -4.71 %
     - top drains equal within 0.5 to 2 mV at every corner; the residual in mV varied by only 0.6 mV between corners at one temperature
   * - 4: transistor mirror, amplifier with a Miller capacitor, start-up, M4 set to 58 fingers (scratch transients)
     - +0.63 %
     - +0.13 %
     - -0.23 %
     - met the row, but the supply rejection missed (see below)
   * - 5: the core as built, M4 of 57 unit fingers and a 3 um ratio finger (``signoff run signoff/lacvt.toml``, schematic)
     - +0.16 %
     - -0.34 %
     - -0.52 % (1.32 V), -0.67 % (1.08 V)
     - met at every corner and point, the stretch row of 1 % as well

The remaining curvature comes mostly from the UICM approximation: n at the
gate of cell 1 is 1.2 % to 2.0 % below the weak-inversion plateau that the
gm/ID reference uses, which alone moves the reference by -0.8 mV at 0 C and
-2.7 to -3.0 mV at 85 C (``make kit-uicm``). The ratio finger of M4 cancels the
PTAT part of it.

Cell 2 gate near ground at the fast, hot corner
-----------------------------------------------

With VT0 at 0.12 to 0.14 V at ff and 85 C and cell 2 in weak inversion, vg2
sits only 10 to 50 mV above ground. A follower F2 with a weak gate-source
voltage then left nd4 below the drain that K4 needs to stay saturated, and
with a diode sink on vg2 the follower current collapsed, so the loop had no
equilibrium at ff and 85 C (scratch equilibrium sweeps). Fix: the followers
are narrow, long devices in strong inversion (F1 0.3 um by 10 um, F2 0.3 um
by 30 um) that keep nd4 at least 0.1 V above t4 at every corner, cell 2 runs
at if3 about 0.47 instead of 0.3 to lift vg2 by about 20 mV, and D2 is a
five-finger diode, so its current stays at 117 nA at ff and 85 C
(``signoff run``, branch_min row; four fingers gave 97 nA).

High-current latch after the start-up kick
------------------------------------------

The first start-up injected current into ncl2. The amplifier pulled vbp to
0.06 V, the mirror delivered 27 uA, the followers saturated with nd2 at the
supply, vx1 rose above vt0 and M2 turned off, and the clamp alone carried the
current with ncl2 above ncl1, which held the amplifier at its rail (scratch
transient at tt, 27 C, 10 us ramp). A fast supply ramp led to the same state
on its own, because vbp lags vdd on the gate capacitance of the mirror.
Fix: Mal, a small NMOS from vdd to vbp_amp with its gate on nd2, pulls vbp up
as soon as nd2 rises a threshold above vbp, which happens only when F1
saturates. In normal operation its gate-source voltage is at most 0.13 V with
its source at 0.55 V, so it is off. The kick now pulls vbp_amp down through a
weak device (Msu) instead of driving the amplifier input.

Core loop oscillation and the Miller capacitor
----------------------------------------------

With vbp as its only compensation node, the core loop had 54 dB of gain and
poles near 300 Hz and 3 kHz, the second one set by the 6,900 um2 gate of M4 on
vg2. It relaxed between 34 uA and 0.8 uA with a period of about 1 ms (scratch
transient). A Miller capacitor of 9.6 pF from vbp_amp to ncl2 gave 91 degrees,
but it tied vbp to ground through the amplifier, so vbp followed the supply
only partly and the supply rejection at 1 kHz was -21 dB against the -30 dB
limit (``signoff sim signoff/lacvt.toml psrr --corner tt``), and the design
review reached the same figure by hand (N1 in the design review table).

Fix: a diode load on each clamp drain (Dn1, Dn2) makes ncl2 a fast node, Cb
from vdd to vbp is the dominant pole and keeps vbp on the supply, and NMOS
cascodes on the amplifier inputs (Ka, Kb) restore the loop gain to 40 to 48 dB.
The margin is 70 to 77 degrees and the rejection is -52 dB at 1 kHz at the
worst corner (``signoff run``).

Low loop gain at 1.08 V on the slow, cold corner
------------------------------------------------

With mirror units of 6 um by 30 um the loop gain fell from 47 dB at 1.32 V to
27 dB at ss, 0 C and 1.08 V, and the line sensitivity reached 9 mV/V there
against the 10 mV/V limit (scratch AC and DC sweeps). The units ran with nd2
at 0.72 V, close to the edge of saturation. Fix: each mirror branch is two
units of 6 um by 30 um, so the gate-source voltage and the saturation voltage
fall, the loop gain stays at 40 dB at ss, 0 C and 1.08 V, and the worst line
sensitivity is 0.8 mV/V (``signoff run``).

Start-up on slow ramps
----------------------

With the capacitor to ground and a mirror unit charging it, as in the thesis,
a 10 ms ramp left the core in a state of a few nanoamps at tt, 27 C. The mirror
conducted a subthreshold current while the supply rose, which charged Cs along
with vdd, so the kick never armed, and in that state the amplifier inputs sit
at 10 to 20 mV and the loop has no gain to escape (scratch transients). Fix:
the kick latches. Pk pulls nsu up while ncs is low, nsu turns on Mdn, which
holds Cs empty, and only Mk, gated by vt0, releases the latch once vt0 is close
to VT0. A first latch released too early at low supply, when Pk was still weak,
and Cs then charged at full unit current before the core had settled. Pch was
therefore made a sixth of a unit (now a twentieth, see "Start-up on a slow
ramp with a narrow Mdn"), so Cs charges slowly and a core that falls back is
kicked again. The 10 us, 1 ms and 10 ms ramps now settle at every
corner (``signoff run``, settling and settling_slow_ramp rows).

Mismatch from the amplifier and the diode loads
-----------------------------------------------

With the diode loads on the clamp drains, an offset between ncl1 and ncl2
becomes a current imbalance in the clamp, so the amplifier inputs and the
diodes enter the output with factors of 5 to 6. With inputs of 6 um by 22 um
and diodes of 4 um by 20 um the 30-sample sigma was 1.26 % of the output
(``signoff run``), and VT steps on each device gave 2.0 and 1.8 mV from the
inputs and 1.2 mV from each diode (``scripts/mismatch_budget.py``). A longer
input (24 um by 80 um) lowered VT0 by the short-channel effect and raised the
amplifier current, so the power reached 2.93 uW (``signoff sim ... vt0``).
Fix: the inputs and the diodes are stacks of four devices of four unit-width
fingers each, 1,920 um2 and 1,280 um2 at the unit length. Their terms fell to
0.2 mV each, the sum of all terms to 2.17 mV (1.08 %, ``make mismatch-budget``)
and the 200-sample sigma is 1.16 % (``make mismatch-200``), under the 1.5 %
limit but above the 1.0 % target. M1, the clamp pair and M2 now lead.

Planted fault with a missing mirror unit
----------------------------------------

With each mirror branch made of two units, leaving one of the pair that feeds
cell 1 out of the schematic halved the current of M2, and the core fell to
0.66 uA, where the vt0 bench prints no figures. The fault is therefore one unit
finger missing from M2, the device that those units feed, which moves the
output by +13.6 % at tt and fails function_tt with a measured figure
(``signoff run``, faults check).

Supply rejection lost to the bottom plate of Cb
-----------------------------------------------

The first drawing of the core put the bottom plates of Cb (Metal5) on vbp, as
the schematic's terminal order gave. The extracted top cell then had 198 fF
from vbp to the substrate, and supply rejection at 1 kHz fell from -68.3 dB on
the schematic without wire loads to -56.8 dB at tt (``signoff sim
signoff/lacvt_top.toml psrr --corner tt``). That is more than a quarter of the
row's margin. Scratch runs of the extracted netlist found the cause: with
every wiring capacitor removed the figure was -69.9 dB, with only the 198 fF
from vbp to vss it was -55.3 dB. vbp must follow vdd through Cb, and a
capacitor to ground turns part of each supply tone into a change of every
mirror current.

Fix: the schematic and the drawing put Cb's top plate on vbp, so the bottom
plate's substrate capacitance sits on vdd. The core's port trunks now end at
the edge that the top cell reaches, and the vdd wells of the PMOS rows reach
under their gate channels and under the capacitor channel. vbp now has 84 fF
to the substrate, which is mostly its Metal3 tracks, and the tt figure is
-63.3 dB. Removing that last 84 fF in a scratch run gave -85 dB, so a shield
under the vbp tracks is the next step if the row ever needs it.

The stretch row at 100 kHz fell from -47.9 dB on the schematic to -40.9 dB at
tt, more than a quarter of its margin. Removing single capacitors from the
extracted netlist in scratch runs pointed at 42 fF from vdd to nd2, the gate
of the cascodes and followers (-46.3 dB without it). In the mirror row's
channel the nd2 track ran next to the vdd track. Every channel now puts vdd at
the bottom with vss or an empty track beside it, which left 17 fF and gave
-43.5 dB at tt.

Drawing faults caught by DRC and LVS
------------------------------------

The first runs of ``signoff run --only drc,lvs`` on the drawn leaves found
four faults of the drawing script, each mended in the script:

- The tie's via sat on the first dummy's source strip, and the two Via2 cuts
  overlapped into one that was not square (V2.a). The tie now joins its track
  at the middle of the first gate, where no source or drain stub runs.
- The capacitor tabs had two Via4 cuts with a Metal4 pad each, and the stub
  did not reach the pads (M4.b, M4.d), so LVS found every plate open. A Metal4
  bar now joins both pads to the stub.
- The buffer mirror was drawn as two fingers of MB3 and MB4, each 3 um wide,
  against one 3 um device each in the schematic. Each is now one finger.
- Cb as one 115 um plate breaks the largest MIM device the kit allows
  (5625 um^2), so it is three plates of 66.4 um in the schematic and the
  drawing.

The planted faults then failed to build when signoff built two fault copies
at once, because the kit's PCell library writes and deletes its preprocessed
modules under one name in the temporary folder. ``make layout`` now gives
each checkout its own folder under ``build/tmp``.

Model error at the hot end
--------------------------

The model row holds the Verilog-A model within 0.5 % of the transistors from
0 to 85 C at tt. The model takes VT0(T) from the reference device and only e,
S and Vos from the circuit at 27 C, so any change of the circuit's relative
error with temperature is a model error. With the 3 um ratio finger of M4,
chosen for the least error row figure over the three corners, the relative
error at tt fell from +0.15 % at 27 C to -0.36 % at 85 C, and the model missed.
The fall comes mostly from n, which sits further below its weak-inversion
value at the hot end (see the error budget). The ratio finger sets the PTAT
part of the output, so it tilts the relative error against temperature.

Attempts, each judged by the model bench at tt on the extracted leaves
(``signoff sim signoff/lacvt.toml model --corner tt``), with the error row at
its two corner ends from the vt0 bench:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model error, worst
     - Error row, ss_cold 0 C and ff_hot 85 C at 1.08 V
     - Result
   * - 1: M4t 3 um, as drawn (at de80645)
     - 0.554 % at 85 C, 1.08 V
     - +0.39 % and -0.67 % (``make check`` of the drawing)
     - missed
   * - 2: M4t 4.5 um (at f857317)
     - 0.400 % at 85 C, 1.08 V
     - +0.66 % and -0.12 %
     - met, with the error row and its 1 % stretch row still met
   * - scratch: M4t 6 um
     - 0.226 % at 85 C, 1.08 V
     - not run; +0.95 % at tt 27 C
     - rejected, because the 1 % stretch row would have no margin at ss_cold

The 4.5 um finger held the model row, but its error still drifted by 0.82 %
from 0 to 85 C at tt once the devices became stacks of 10 um units. The next
entry sets the finger for that drift first.

Ratio finger set for the drift
------------------------------

M4's fractional finger M4t is a ratio finger, fixed in the drawing. It sets
the PTAT part of the output, so it moves the error row and its drift from 0 to
85 C together, and no width makes both small. The model row needs a drift of
at most 0.35 % at tt, so the width was chosen for the drift first and then, of
the widths that meet it, the narrowest, which gives the smallest error. Each
width was run with the vt0 bench on the schematic at tt (scratch, circuit of
attempt 2 in the next entry):

.. list-table::
   :header-rows: 1

   * - M4t
     - Error at 0, 27 and 85 C
     - Drift, 0 to 85 C
     - Result
   * - 1.5 um
     - -0.43, -0.66, -1.60 %
     - -1.16 %
     - missed
   * - 4.5 um (the earlier finger)
     - +0.05, -0.10, -0.78 %
     - -0.82 %
     - missed
   * - 7.5 um
     - +0.87, +0.84, +0.49 %
     - -0.38 %
     - missed
   * - 8 um
     - +1.04, +1.03, +0.74 %
     - -0.30 %
     - chosen
   * - 8.5 um
     - +1.22, +1.23, +1.00 %
     - -0.21 %
     - met, with a larger error

With 8 um the error row runs from -0.77 % (ff_hot, 85 C) to +1.24 %
(ss_cold, 27 C) and the model bench gives 0.31 % (scratch, schematic), so the
locked rows hold and the 1 % stretch row of the error is missed at tt and
ss_cold. The final circuit (next entry) drifts by -0.24 % with +1.07 % at tt
0 C and +0.83 % at tt 85 C, and its model error is 0.26 % (scratch,
schematic).

Branches under the floor and the power target
---------------------------------------------

The bias bench used to add each clamp diode stack to its clamp device, so its
smallest branch was D2 at 119 nA while Dn1 carried 74 nA at ss_cold. The
bench now reads every path from vdd to vss on its own. Lifting the diode
stacks to the floor and cutting the power from 2.18 uW to 2.0 uW at tt took
these attempts, each run with a path-current deck and the vt0 bench on the
schematic at tt, ss_cold and ff_hot and at 0, 27 and 85 C (scratch):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Power at tt
     - Smallest path
     - Result
   * - start: two 99 nA mirror units on every branch, a four-unit buffer tail (38d084e)
     - 2.18 uW
     - Dn1, 76 nA at tt
     - missed both
   * - 1: clamp branches of 7.5 um units, Dn 26.4 um, D1 3.6 um, D2 24 um, amplifier inputs 20.4 um, a tail of three 5 um stacks
     - 1.84 uW
     - F1, 88 nA at ss_cold; amplifier 99 nA
     - missed; the wide diode stacks also took 5 nA from Mc1 and moved the output by -1.3 mV
   * - 2: Dn 24.9 um, D1 4.2 um, D2 26.4 um, amplifier inputs 22 um, amplifier loads scaled to 3.6 um
     - 1.93 uW
     - 108.7 nA (F2, ff_hot 85 C)
     - met, until the ratio finger was set
   * - 3: ratio finger 8 um
     - 2.04 uW
     - 114.9 nA
     - missed; the finger raised every core branch by 5 %
   * - 4: clamp branches of 7.2 um units, Dn 22.9 um, D1 4.1 um, D2 25.8 um, amplifier inputs 20.5 um, tail of 4.5 um stacks
     - 1.94 uW
     - 107.0 nA (Dn1, ss_cold 0 C)
     - met, but the ADC reconnect took 5.3 us (below)
   * - 5: tail of 5.4 um stacks, D1 3.9 um, amplifier inputs 19.8 um (the circuit as built)
     - 1.96 uW
     - 104.7 nA (F1, ss_cold 0 C)
     - met

The followers' sinks and the diode stacks do not follow the mirror. F2 falls
from 145 nA at tt to 115 nA at ff_hot and 85 C because vg2 is lowest there,
and F1 and the diode stacks are smallest at ss_cold and 0 C, so each was sized
at its own worst point. Once settled, the start-up devices carried at most
0.54 nA (Pch at ff_hot and 85 C) with the narrow Mdn and Msu of 38d084e, but
the narrow Mdn broke the start-up on slow ramps (see "Start-up on a slow ramp
with a narrow Mdn").

Buffer offset and reconnect after the tail cut
----------------------------------------------

Cutting the buffer tail from four 6 um stacks to three 5 um stacks left the
old 3 um by 10 um mirror at if of about 2, so mir sat below out and the
buffer's in-to-out difference at ff_hot and 85 C went from +0.41 mV to
-0.82 mV, which took the error there to -3.09 % (scratch, vt0 bench on the
schematic). Three 6 um by 10 um units in series put the mirror back at
if = 3, where its VGS is vt0, and the difference fell to within 0.05 mV at
every corner and point. Their 360 um2 of gate on mir then brought the mirror
pole close to the unity-gain frequency. The buffer margin fell to 69 degrees,
and a discharged 2 pF switched onto out took 4.8 us at tt and 5.3 us at
ss_cold to recover within 1 % (``make adc-reconnect`` at 6a4f2ca), against the
datasheet's advice to keep the sampling switch closed for 3 us. Fix: the
mirror is two 3 um by 7.5 um units in series (W/L 0.2, if = 3 at half the
tail current, 45 um2 each), and the tail is three 5.4 um stacks (0.28 uA).
The recovery is then 2.3, 2.9 and 2.0 us at tt, ss_cold and ff_hot (scratch),
the buffer margin 81 degrees at tt, and its in-to-out difference +0.11 to
+0.27 mV.

Model reconnect with the mirror pole read from out
--------------------------------------------------

The first output stage of the Verilog-A model steered the tail current by a
tanh of the pair's input and passed the mirror's half through a linear pole.
Its tau of 63 ns came from the phase of the admittance at out at low
frequency, where the cap on out and the mirror pole fold together. Against
the transistors' 2.30 us the model recovered from the ADC reconnect in
2.99 us (+30 %), on the model bench's reconnect deck at tt with the
transistors as extracted leaves (scratch). A
mirror whose gate moves in units of n UT, so that a starved mirror is slow to
turn on again, gave 2.93 us (scratch). A capacitance on the pair's common
source, fitted to the same admittance, could not be told apart from the
other terms: fits up to 1 MHz and 10 MHz gave 242 fF and 48 fF (scratch).
Fix: tau is read from the lag of the mirror node behind the common source,
which sees the mirror alone and gives 155 ns at every frequency up to 1 MHz,
and cout from the admittance at 10 MHz once the pair and mirror are taken
out. The common source moves by half of out at every frequency, as the model
assumes, so the model has no node for it. The model now recovers in 2.50 us
(+8.9 %) and dips by 185.4 mV against 185.0 mV (model bench at tt in the CI
run of 20564d4).

Model cards stopped by a row missed at a corner
-----------------------------------------------

The first ``make model-cards`` on a fresh clone wrote all three cards but
exited with an error and kept none of them. ``signoff sim`` judges every row
at each corner it is given, so the model row, which the specification holds
at tt, failed at ff_hot (0.88 % at 85 C and 1.08 V, ``runs/model_cards.txt``),
and the target took that exit status for its own. Fix: the target records the
run whatever its status and fails only when a corner gives no card.

Symbol netlisted as an empty subcircuit
---------------------------------------

The first xschem symbol of lacvt had type subcircuit. With no lacvt.sch
beside it, xschem netlisted the test schematic with an empty ``.subckt lacvt
vdd vss out`` and ``.ends``, and ngspice keeps the first definition of a
subcircuit without a warning, so a deck that reads that netlist first
simulates an empty cell (scratch netlist of ``tests/cases/lacvt_place.sch``).
Fix: the symbol is a primitive that writes only the call, and the placement
test fails when the netlist holds any ``.subckt lacvt``.

Start-up on a slow ramp with a narrow Mdn
-----------------------------------------

Once Mdn became three 0.3 um by 10 um units in series, so that it leaks under
1 nA when off, the core stayed at 46 nA with vt0 at 22 mV after a 10 ms ramp
at ff_hot (``signoff run signoff/lacvt.toml``, settling_slow_ramp row, no
live output). The circuit of 38d084e failed in the same way (scratch, vt0
bench on the schematic). During the ramp Pk and the leakage of Mk hold nsu
near 80 mV, where the old 1 um by 1 um Mdn still sank a few hundred
nanoamps and held Cs empty. The narrow Mdn sinks about 2 nA there, less than
Pch feeds into Cs, so ncs rose with the supply, Pk turned off and the kick
never came. Fix: Pch is three 0.3 um by 10 um units in series, a twentieth of
a mirror unit, so the narrow Mdn holds Cs empty. A Pk of 1 um units alone did
not start (scratch). The 10 us, 1 ms and 10 ms ramps now settle at tt,
ss_cold and ff_hot, the 10 ms ramp also at 0 and 85 C on each, and the
100 us dip to 0.6 V restarts at every corner (scratch, schematic).

Mismatch after the tape-out changes
-----------------------------------

The plan aimed the mismatch sigma at 0.75 % of the output, half the 1.5 %
limit. The buffer's mirror and pair were made larger for it (45 um2 and
160 um2 a device against 30 um2 and 40 um2), but the 200-sample sigma came
out at 1.03 % (2.22 mV, ``make mismatch-200`` at 4fd9879) against 1.00 %
before the stacks, and the VT-step budget gives 1.04 % (``make
mismatch-budget``). The first buffer mirror of three 6 um by 10 um units
(180 um2) had to go, because its gate capacitance slowed the ADC reconnect
(see "Buffer offset and reconnect after the tail cut"). The core now leads:
the clamp pair, the clamp mirror branches, M2, M1 and the amplifier each give
0.48 to 0.73 mV. Reaching 0.75 % needs about twice the area on all of them.
M1 is also the reference device, so a larger M1 moves VT0 and with it the
ratio finger, the drift and every record, and the amplifier inputs and clamp
devices would add about 6,000 um2 of gate. The aim stays on the pending list
with its figure.

Drawing over its area goal after the resize
-------------------------------------------

The first compact drawing, made from the sizes before the branch and buffer
changes, gave a top cell of 49,823 um2. With the new sizes the same plans
gave 81,894 um2, over the 80,000 um2 goal (``make layout`` and ``signoff run
signoff/lacvt_top.toml --only drc,lvs,lef,goals``). The clamp-drain stacks,
drawn as four interleaved levels, put about 17 nets on every row, so their
rows grew to the height of their tracks, and every dummy took the widest unit
of its block, so the 8 um ratio finger made every row of cell 2 8 um tall. In
the same drawing, finger widths such as 22.9 um in six fingers put half a
finger off the 5 nm grid, and DRC found 612 off-grid Metal1, Metal2 and Via1
shapes. Fix: each stack level is a common-centroid grid of its own, nets whose
spans do not meet share a track, dummies take their neighbour's width, finger
widths are drawn on a 10 nm grid and the schematic's widths lie on it
(22.8 um for the clamp-drain diodes). The top cell is 46,135 um2 (CI run of
902d259).

VT-step runs on the drawn configuration
---------------------------------------

``make mismatch-budget`` and ``make loop-factor`` edit the schematic netlists
and ran the vt0 bench of ``signoff/lacvt.toml``, which simulates the
extracted layout since the leaves were drawn, so every shifted run failed
with nodes the extraction does not have, and the names M1 and M2 no longer
matched the stacks. Fix: the runs use ``runs/records.toml``, which simulates
the schematic, and a device name shifts every unit of its stack.

Core block loaded by the buffer
-------------------------------

The model bench first took e from the core alone, loaded by a capacitor in
place of the buffer input. The model was then 0.17 % above the transistors at
27 C, where it should agree exactly. The core's vt0 was 0.37 mV higher alone
than inside lacvt, because the gate leakage of the buffer tail MB5 (0.32 nA on
vbp at 27 C, read from the bias source of a buffer operating point) loads the
amplifier output, and the core loop turns that current into a shift of its
output. Fix: the bench runs the core with the buffer as its load, and the
buffer alone, biased at the core's vt0 and vbp, gives Vos. The model now
agrees within 0.01 % at 27 C.

Start-up not re-armed after a dip of a few microseconds
-------------------------------------------------------

The recorded dips (100 us and 1 ms, 0.3 to 0.7 V, ``make dip-depths``) all
restart, but a dip of a few microseconds does not. At ss_cold, after a 2 us
dip to 0.4 V with 10 us edges and back to 1.08 V, out sat at 60.0 to 62.4 mV
from 5 to 10 ms after the return, against 261.35 mV before the dip, with
2.9 nA from the supply. A 100 us dip to the same level settled to 261.35 mV
in the same run (``signoff sim runs/records.toml supply_dip --corner ss_cold
--samples 0 --at dip_low=0.4 --at dip_time=2u,100u`` at ef57975, schematic,
not kept under ``runs/``).

The cause below was read from the schematic, and ncs was not probed in that
run. Mdis, a PMOS with its gate on vdd and its source on ncs, discharges Cs
only once vdd falls about a threshold below ncs, and slowly near that point,
so a dip of a few microseconds leaves ncs well above the dip level. At 1.08 V
Pk then has too little gate drive to raise nsu, Msu never kicks, and Pch
charges ncs again, which disarms the start-up. The core regrows only through
its own loop gain at nanoamperes.

Fix: none yet. The datasheet states the failing case under "Using the IP",
and ``signoff/pending`` lists it as startup_short_dip. A discharge of Cs that
does not depend on the depth of the dip is the change to try.

PMOS monitor (lacvtp)
---------------------

The notes below belong to lacvtp. Its figures are from the schematic with
estimated wire loads, because the cell is not drawn yet.

Core loop without clamp diodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first netlist of vt0p_core had no diodes on the clamp drains, so both
were high-impedance nodes and the core loop had two low-frequency poles
besides Cb on vbn. In an open-loop sweep of vbn the clamp-drain difference
moved by 26 V per volt, and the loop never settled (scratch).

Fix: PMOS diodes Dp1 and Dp2 of M14p's composition at if = 3 hold the clamp
drains at low impedance, as Dn1 and Dn2 do in the NMOS core. The same sweep
then gives 0.23 V/V, Cb is the dominant pole, and the core loop has 64.0 to
120 degrees of phase margin (corep_loop bench, signoff sim at 598f151,
schematic). A Miller capacitor, which cost the NMOS core its supply
rejection (see "Core loop oscillation and the Miller capacitor"), is not
used.

Start-up latch that stayed on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The latch of the start-up releases when Mkp, gated by g1, takes nsu high
against Nk. With Mkp of 1 um by 1 um, and then of 10 um by 2.5 um, against an
Nk of 0.3 um by 30 um, the latch held after the core was up. nsu stayed at
0.2 to 0.5 V, the start-up stayed on, and the monitor drew 7.6 uA and then
5.3 uA at tt (earlier netlists). By hand the latch releases only when Mkp is
at least about 17 squares against that Nk.

Fix: Nk is five 0.15 um by 10 um units in series (0.15 um by 50 um) and Mkp is
10 um by 1 um, so the kick ends near the operating point. The settling rows
after 10 us, 1 ms and 10 ms ramps and after the 100 us dip to 0.6 V are met
at every corner (signoff sim at 598f151, schematic).

Start-up leak through Mdis at the fast, hot corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Mdis, which lets ncs follow vdd down when the supply falls, was first one
0.5 um by 1 um NMOS. At ff_hot and 85 C it leaked 2.48 nA from vdd into ncs,
which Nch drew off to vss, so the startup_leak_p row missed with 2.49 nA
against 1 nA (signoff sim of the circuit before the change, schematic).

Fix: Mdis is three 0.15 um by 10 um units in series (0.15 um by 30 um). The
largest start-up current is now 0.46 nA, in Nch at ff_hot and 85 C, where
Mdis leaks 0.45 nA and Mkp and Nk carry 0.36 and 0.34 nA. The dip row is still
met at every corner (signoff sim at 598f151, schematic).

Cascode under M12p
~~~~~~~~~~~~~~~~~~

M13p is a diode, so its drain sits at vdd - \|VT0p\|, while M12p's drain is
vt0p at \|VT0p\|. M12p's copy into M14p is therefore not exact, and the output
moves by about 1 mV at ff and 85 C. A PMOS cascode under M12p with its gate
on q2 moved the error by -0.15 % and left the line sensitivity at 4.55 mV/V
at ff_hot (earlier netlist), against 4.24 mV/V without it (linep bench,
signoff sim at 598f151, schematic). It was dropped, and the term is a line of
1.2 mV in the error budget.

Buffer mirror at if = 11 and a tail of three copies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The in-to-out difference of vt0p_buffer is the distance of mir from vt0p
divided by the loop gain. A mirror near if = 15 would lift mir toward vt0p,
but it would leave MB4 less than 75 mV above saturation at ff_hot and 85 C,
where out sits at 0.29 V. The mirror is therefore two 2.5 um by 10 um units
in series near if = 11. mir sits 30 to 95 mV below vt0p, the loop gain of
about 130 divides that, and the in-to-out difference is -0.29 to -0.65 mV at
every corner and point (vt0p bench, signoff sim at 598f151, schematic).

A tail of two copies of M13p took 3.8 us to bring out back within 1 % after a
discharged 2 pF was switched onto it at ss_cold. Three copies (0.52 uA at tt)
take 2.5 us (scratch decks of the buffer alone). ``make adc-reconnect-p``
records the whole monitor (``runs/adc_reconnect_p.txt``, see the record).

Mismatch through the clamp diodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clamp diodes Dp1 and Dp2 that made Cb dominant also hold the clamp
drains at low impedance, so an offset of the amplifier, of a clamp diode or
of a clamp copy no longer meets the gain of Mc2p. It moves the current of
Mc2p against Mc1p, hence vx2 against vx1, and the output follows with 2 to
6 mV per mV of VT. With the amplifier, the diodes and every ratio copy of
120 um2 (NMOS copies of two 12 um by 10 um units), 200 fixed-seed samples
gave a sigma of 1.41 % at tt (``make mismatch-200p`` at 598f151), and the
30-sample row mismatch_p of ``signoff run`` missed with 1.52 % against 1.5 %
(signoff run at 2bec484). A 1 mV VT step on each device in turn (scratch
decks of the whole monitor at tt) put 1.3 mV of output sigma on each of Na,
Nb, Pa, Pb, Dp1 and Dp2 and 1.2 mV on each of the eight clamp-copy units,
5.1 mV (1.39 %) in all.

Fix: the amplifier inputs and the clamp diodes are two 24 um by 10 um units in
series, and every ratio copy and the amplifier's mirror four 24 um by 10 um
units in series. Each keeps its W/L, so the levels and ratios stand, at four
times the area. The same VT steps give 2.76 mV (0.76 %) in all, and no device
above 0.52 mV. The larger gates on vbn add to Cb, and the core loop keeps
67 to 123 degrees of phase margin (signoff sim at 79db6c7, schematic).

Narrow start-up units in the drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Nk and Mdis are 0.15 um wide, so that their leak at ff_hot stays under 1 nA.
Below 0.3 um the kit's PCell draws a dogbone, with 0.3 um contact pads at both
ends and the gate 30 nm further in. The first drawing of vt0p_core placed
those units on the pitch of wider ones, failed DRC and left the gates of Nk
unconnected.

Fix: units below 0.3 um are placed on a pitch of L + 0.44 um instead of
L + 0.38 um, and their gate contact reaches the shorter gate end (see the
layout guide). DRC is clean and LVS matches on vt0p_core and on lacvtp, and
the drawings of lacvt are unchanged.

PMOS monitor error against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The error of lacvtp falls with temperature. On the circuit of 598f151 it
went from +0.86 % at tt and 0 C to -0.39 % at 27 C and -0.78 % at 85 C, and
the stretch row of 1 % missed at ss_cold, 85 C and 1.08 V with -1.06 %
(signoff sim at 598f151, schematic). After the copies grew (see "Mismatch
through the clamp diodes") it goes from +0.75 % to -0.52 % and -1.09 % at tt,
and the stretch row misses with -1.12 % at the same point (signoff run at
085789a, extracted leaves). The cause is in the generator: at 598f151 the
ratio of M14p's current to the ISQ of the reference device fell from 3.86
at 0 C to 3.53 at 27 C and 3.48 at 85 C at tt (biasp bench and the reference
extraction of the same runs), so M14p
sits at if = 3.22, 2.94 and 2.90, which alone moves the output by +3.0 mV at
0 C. Most of the change lies between 0 and 27 C, where the kit's n of the
reference device also moves fastest (1.148 at 0 C, 1.202 at 27 C and 1.236 at
85 C).

Three attempts were made to close 1 % on the circuit of 598f151, each run at
tt at 0, 27 and 85 C in scratch decks of the core and buffer with the error
against the same reference:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Error at 0, 27 and 85 C (%)
   * - Built: M4p of 86 units, if2 = 0.6, if3 = 0.5
     - +0.86, -0.39, -0.78
   * - 1. A PMOS cascode under M12p with its gate on q2
     - -1.22 to +0.84 over every corner and point (signoff sim of that netlist)
   * - 2. M4p of 76 units
     - -3.87, -5.70, -7.33
   * - 2. M4p of 96 units
     - +4.58, +3.80, +4.52
   * - 3. M3p 46 and M4p 148 units (if3 = 0.3)
     - +0.92, -0.33, -0.75
   * - 3. M2p and the clamp 13, M3p 44, M4p 204 units (if2 = 0.45, if3 = 0.3)
     - +4.24, +3.40, +3.94
   * - 3. M2p and the clamp 8, M3p 37, M4p 79 units (if2 = 0.8, if3 = 0.4)
     - -5.54, -7.57, -9.43

Every knob of the generator adds a PTAT term, so the span from 0 to 85 C
shrinks only as the offset grows, and the bend between 0 and 27 C stays in
every variant. The built sizes give the smallest worst case, and the row
stays listed in ``signoff/pending`` with its best figure.

First circuit (unbalanced core)
-------------------------------

The notes below belong to the unbalanced core of the first circuit, which the
balanced core replaced.

Diode-connected M2 and M6 leave saturation at hot, fast corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first core wired M2 and M6 as diodes, as in the thesis. The sg13_lv NMOS
VT0 is only 0.2 V at L = 10 um (0.16 V at ff and 85 C), so a diode in weak
inversion with its source on vx sees a drain-source voltage of about
2 phi_t. Its reverse level is then about 13 % of its forward level
(exp(-VDS/phi_t) in weak inversion), and the loop
settles far from if1 = 3 (kit sweeps of ``scripts/kit_table.py`` and scratch
equilibrium runs at tt, 0 C to 85 C).

Fix: M2 and M6 are no longer diodes. A source follower (MF2, MF6) closes each
diode loop one VGS higher, so both drains sit about 0.25 V above their gates
and the devices stay saturated at every corner. ``scripts/uicm_design.py``
models this with ``--drain-shift``.

Miller capacitor across M3 and an unlimited amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A compensation capacitor from vbp to nd1 gave a positive feedback path
around the non-inverting amplifier. In the start-up transient the amplifier,
a pseudo-differential pair with grounded sources, sourced tens of microamps
into vbp as soon as nd1 rose above vt0, overpowered the start-up device and
latched the core at zero current. The loop also oscillated with a period of
a few microseconds (scratch transients at tt, 27 C).

Fix: the amplifier is a differential pair with a tail biased from vt0, so its
output current is limited, and it compares the two mirror drains nd1 and nd2,
which the followers lift to about 0.45 V. The capacitor across M3 was
removed.

Zero-current operating point in small-signal analyses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice's operating point falls into the zero-current state of the
self-biased core, and node sets on four nodes did not pull it out. Small-signal
benches therefore take their operating point from a transient start-up
(``optran``), and print figures only when the bias is live.

Reference extraction disturbed by the monitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference sweep first ran with the monitor powered, so every point also
solved the whole monitor and the reference moved by 0.5 mV between supply
values. A one-point kink in the swept current also produced a false gm/ID
peak. Fix: the benches power the monitor down for the sweep and tighten
reltol to 1e-6 (abstol = 1e-15 made the sweep hang), and ``scripts/gmid.py``
finds the plateau on a five-point median-filtered gm/ID.

ISQ rises with temperature in this kit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan expected ISQ to fall with temperature, so that the lowest branch
current would be at ss and 85 C. The kit sweeps show the opposite: at
L = 10 um the NMOS ISQ is 186 nA at ss and 0 C, 198 nA at tt and 27 C and
210 nA at ff and 85 C (``make kit``, recorded in ``runs/kit_*.rst``). Every
core current is a multiple of ISQ, so the branch rule of 100 nA is tightest
at ss and 0 C.

Output falls at 85 C
~~~~~~~~~~~~~~~~~~~~

With the follower-lifted drains the loop still drifted with temperature:
set for zero error at tt and 27 C, the equilibrium error was +1.6 % at 0 C and
-7.8 % at 85 C, and at ff and 85 C the loop had no operating point at all
(scratch equilibrium runs that force nd1 = nd2 and bisect the mirror gate).
Runs with the drains of M1, M2 and M6 held by ideal sources traced the cause.
Even at L = 10 um the sg13_lv devices have gds/ID of 0.35 /V to 0.6 /V in
weak inversion, and vt0 moves by +61 mV, -95 mV and +84 mV per volt on the
drains of M1, M2 and M6. The follower-set drains fall with VT0 when hot (nd6
from 0.38 V to 0.24 V between 27 C and 85 C), and the loop, whose slope is
only about 0.36 per unit of ln I, multiplies the result. With nd6 held at
0.5 V the drift almost vanished.

Attempts, each with its ratio set for zero error at tt and 27 C (errors at tt 85 C and ff
85 C):

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt, 85 C
     - ff, 85 C
     - Result
   * - Weaker follower MF6 (0.15 um by 10 um) for a larger level shift
     - +1.2 % (ratio not reset)
     - not run
     - a second, high-current operating point, because the sink gated from vt0 outgrew the weak follower
   * - Cascode on M6 with its gate on nd2, sink gated from vt0
     - -3.0 %
     - -6.5 %
     - latched in the high-current state at tt, ss and ff
   * - Diode sink at ng with the weak follower
     - -6.4 %
     - -18.9 %
     - latched at tt in a full transient
   * - Cascode MC6 from nd2, follower MF6 of 0.3 um by 10 um, diode sink at ng
     - -2.4 %
     - -4.3 %
     - starts at every corner; kept

The last attempt is in the schematic. The remaining error at the fast corner
at 85 C keeps the error row on the pending list.

Core at zero current after start-up at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff the core started, overshot when the start-up released, and fell back to
zero current (vt0 transient of the vt0 bench at ff, 0 C and 27 C). The sink
of the self-cascode follower had its gate on vt0, so once vt0 collapsed it
turned off and left ng charged on the large M5/M6 gate capacitance. M5 then
held vx at ground, M2 pulled nd2 low, and the amplifier read the state as too
much current and held vbp at the supply.

Fix: the sink MS6 is a diode at ng, so its current follows the self-cascode
level rather than vt0, and ng discharges with the loop.

Core loop rings at 2.2 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~

The core_loop bench gave a phase margin of -15 degrees, while the vt0
transient looked settled. A transient with a 5 ns step showed a sustained
2.2 MHz oscillation of 20 mV on vbp and 2 mV on vt0, which the 1 us step of
the normal benches damps numerically. Two high-impedance nodes (nd1 and the
amplifier output) made a two-integrator loop, and the follower loops around
M2 and M6 added a resonance near 400 kHz.

Fix: a 20 pF cap_cmim from vbp to vdd sets the dominant pole (and keeps vbp
on the supply for rejection), and 2.4 pF capacitors from nd2 to vt0 and from
nd7 to ng make M2 and M6 act as diodes above the follower loop bandwidth.
The margin is 68 to 73 degrees at every corner. A capacitor from vbp to nd1
was tried first and was rejected, because it coupled the amplifier output back
to its input and stopped the start-up.

The phase-margin measure also took only the first unity crossing, which gave
104 degrees on a loop gain that crossed unity three times. It now takes the
smallest margin of every crossing.

Supply power over 3 uW
~~~~~~~~~~~~~~~~~~~~~~

With the extra follower branches the monitor drew 3.04 uW at tt, 27 C and
1.2 V (vt0 bench). The buffer tail was cut from four mirror units to two
(0.3 uA), which keeps each buffer branch above 100 nA and its phase margin at
85 degrees. The power is now 2.69 uW.

Start-up fails on slow supply ramps at the fast, hot corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 1 ms and 10 ms supply ramps the core started at tt and at ss_cold but
stayed at zero current at ff_hot, 85 C (vt0 bench, ``settling_slow_ramp``
row). In the 1 ms case nst rose only to 88 mV during the ramp, because the
current that Cs couples in (about 2.6 nA) was sunk by the subthreshold current
of M8, whose gate sits near 20 mV in the zero-current state. M9 never turned
on, and the 20 pF Cb from vdd to vbp held the PMOS mirror off while the
supply rose.

A second device stacked under M8 (M8b) halves that leakage, and the 1 ms ramp
now starts at every corner. A 10 ms ramp still fails at ff_hot, 85 C: nst
stays at 30 mV, because the coupled current is only a few hundred picoamps,
and a Cs of 5.4 pF did not change that in a scratch run. The capacitor kick
is the start-up that the thesis describes, and its appendix on start-up
notes this weakness. The row stays on the pending list.