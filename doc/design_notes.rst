Design notes
============

Each entry is a design failure met while building lacvt, with its cause and
the fix. Figures name the run that made them.

Diode-connected M2 and M6 leave saturation at hot, fast corners
---------------------------------------------------------------

The first core wired M2 and M6 as diodes, as in the thesis. The sg13_lv NMOS
VT0 is only 0.2 V at L = 10 um (0.16 V at ff and 85 C), so a diode in weak
inversion with its source on vx sees a drain-source voltage of about
2 phi_t. Its reverse level is then 12 % of its forward level, and the loop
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
