Design notes
============

Each entry is a design failure met while building lacvt, with its cause and
the fix. Figures name the run that made them.

Diode-connected M2 and M6 leave saturation at hot, fast corners
---------------------------------------------------------------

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
-----------------------------------------------------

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
------------------------------------------------------

ngspice's operating point falls into the zero-current state of the
self-biased core, and node sets on four nodes did not pull it out. Small-signal
benches therefore take their operating point from a transient start-up
(``optran``), and print figures only when the bias is live.

Reference extraction disturbed by the monitor
---------------------------------------------

The reference sweep first ran with the monitor powered, so every point also
solved the whole monitor and the reference moved by 0.5 mV between supply
values. A one-point kink in the swept current also produced a false gm/ID
peak. Fix: the benches power the monitor down for the sweep and tighten
reltol to 1e-6 (abstol = 1e-15 made the sweep hang), and ``scripts/gmid.py``
finds the plateau on a five-point median-filtered gm/ID.

ISQ rises with temperature in this kit
--------------------------------------

The plan expected ISQ to fall with temperature, so that the lowest branch
current would be at ss and 85 C. The kit sweeps show the opposite: at
L = 10 um the NMOS ISQ is 186 nA at ss and 0 C, 198 nA at tt and 27 C and
210 nA at ff and 85 C (``make kit``, recorded in ``runs/kit_*.rst``). Every
core current is a multiple of ISQ, so the branch rule of 100 nA is tightest
at ss and 0 C.

Output falls at 85 C
--------------------

With the follower-lifted drains the loop still drifted with temperature:
trimmed to zero at tt and 27 C, the equilibrium error was +1.6 % at 0 C and
-7.8 % at 85 C, and at ff and 85 C the loop had no operating point at all
(scratch equilibrium runs that force nd1 = nd2 and bisect the mirror gate).
Runs with the drains of M1, M2 and M6 held by ideal sources traced the cause.
Even at L = 10 um the sg13_lv devices have gds/ID of 0.35 /V to 0.6 /V in
weak inversion, and vt0 moves by +61 mV, -95 mV and +84 mV per volt on the
drains of M1, M2 and M6. The follower-set drains fall with VT0 when hot (nd6
from 0.38 V to 0.24 V between 27 C and 85 C), and the loop, whose slope is
only about 0.36 per unit of ln I, multiplies the result. With nd6 held at
0.5 V the drift almost vanished.

Attempts, each trimmed to zero at tt and 27 C (errors at tt 85 C and ff
85 C):

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt, 85 C
     - ff, 85 C
     - Result
   * - Weaker follower MF6 (0.15 um by 10 um) for a larger level shift
     - +1.2 % (not retrimmed)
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
------------------------------------------------------

At ff the core started, overshot when the start-up released, and fell back to
zero current (vt0 transient of the vt0 bench at ff, 0 C and 27 C). The sink
of the self-cascode follower had its gate on vt0, so once vt0 collapsed it
turned off and left ng charged on the large M5/M6 gate capacitance. M5 then
held vx at ground, M2 pulled nd2 low, and the amplifier read the state as too
much current and held vbp at the supply.

Fix: the sink MS6 is a diode at ng, so its current follows the self-cascode
level rather than vt0, and ng discharges with the loop.

Core loop rings at 2.2 MHz
--------------------------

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
----------------------

With the extra follower branches the monitor drew 3.04 uW at tt, 27 C and
1.2 V (vt0 bench). The buffer tail was cut from four mirror units to two
(0.3 uA), which keeps each buffer branch above 100 nA and its phase margin at
85 degrees. The power is now 2.69 uW.

Start-up fails on slow supply ramps at the fast, hot corner
-----------------------------------------------------------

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
