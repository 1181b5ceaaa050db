lacvt datasheet
===============

lacvt is an always-on monitor of the zero-bias threshold voltage VT0 of a
sg13_lv NMOS on IHP SG13G2. Its output ``out`` equals VT0 as the gm/ID method
defines it, at the die's own process and temperature, and drives the 2 pF
sampling capacitor of a housekeeping ADC directly. You read VT0 with one ADC
conversion, with no trim, no external bias and no clock. The IP contains no
resistor and no logic, draws 1.96 uW at 1.2 V, and is 176.5 um by 261.4 um.

How it works
------------

In the unified current-control model an NMOS with its source at ground and
its forward inversion level at 3 has its gate exactly at VT0. A resistorless
self-biased core holds one NMOS (M1) at that level. Two self-cascode cells,
one in moderate and one in weak inversion, are clamped at one intermediate
voltage, and an integer-ratio PMOS mirror makes every branch current a
multiple of one unit current. The loop settles where the two cells' PTAT
voltages agree, which puts M1 at level 3, so its gate is the core's output
vt0. A PMOS-input follower copies vt0 onto ``out``. A capacitor-coupled
start-up kicks the loop at power-up and after a supply dip and draws no
static current.

Using the IP
------------

Connect ``vdd`` and ``vss`` to the always-on supply and ``out`` to the ADC
input. Nothing else is needed. After the supply comes up, wait for the
start-up time in the table below before the first conversion. The ADC may
switch its discharged sampling capacitor onto ``out`` at any time. Keep the
sampling switch closed for at least 3 us, because out needs up to 2.9 us (at
ss_cold) to come back within 1 % of its final value after the capacitor is
connected.
With the switch open ``out`` sees only its wiring and the switch (about 50 fF), and the buffer
stays stable there.

The output is VT0 itself, not a code or a ratio. Compare the reading with the
typical VT0 of the table to get the process and temperature shift of the
sg13_lv NMOS threshold, or feed it to a compensation loop that needs VT0.
Mismatch between lacvt's own devices spreads the reading by the sigma in the
table, so one reading per die is good to about 1 % (one sigma).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 V to 1.32 V
   * - vss
     - supply
     - Ground, also the substrate
   * - out
     - output
     - Buffered VT0 into the ADC sampling capacitor (2 pF), within 2 % of the
       gm/ID reference

The top cell has ``vdd``, ``vss`` and ``out`` as Metal3 pins on its left
edge, 0.5 um wide and 2 um deep, at y = 226.3, 227.3 and 229.3 um from the
cell's lower edge. ``make layout`` writes the LEF abstract
``build/lef/lacvt.lef`` (CLASS BLOCK, 176.5 um by 261.39 um) with these pins
and the obstructions of every metal layer.

.. list-table:: Operating conditions
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply
     - 1.08 V to 1.32 V
   * - Temperature
     - 0 C to 85 C
   * - Load on out
     - 50 fF (switch open) to 2 pF plus the switch

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 22 22 14 10 10

   * - Parameter
     - Condition
     - Value
     - Limit
     - Source
     - Run
   * - Output (VT0)
     - tt, 27 C, 1.2 V
     - 215.3 mV (reference 213.0 mV)
     -
     - extracted leaves
     - CI
   * - Output over corners
     - ss_cold (1.08 V) at 0 C to ff_hot (1.32 V) at 85 C
     - 261.4 mV to 146.7 mV
     -
     - extracted leaves
     - CI
   * - Output minus reference VT0
     - tt, 27 C, 1.2 V
     - +1.10 %
     - -2 % to +2 %
     - extracted leaves
     - CI
   * - Output minus reference VT0
     - every corner, 0, 27 and 85 C, 1.08 and 1.32 V
     - -0.53 % to +1.36 % (worst at ss_cold, 85 C, 1.32 V)
     - -2 % to +2 %, stretch -1 % to +1 % (missed)
     - extracted top
     - CI
   * - Mismatch, sigma over mean
     - tt, 27 C, 1.2 V, 30 samples
     - 0.98 %
     - at most 1.5 %
     - extracted leaves
     - CI
   * - Mismatch, sigma over mean
     - tt, 27 C, 1.2 V, 200 samples
     - 1.03 % (sigma 2.22 mV, largest deviation +2.8 %)
     - at most 1.5 %
     - extracted leaves
     - mismatch record
   * - Line sensitivity
     - 1.08 V to 1.32 V, every corner
     - 0.04 to 0.64 mV/V (worst at ff_hot)
     - at most 10 mV/V
     - extracted top
     - CI
   * - Supply rejection
     - 1 kHz, every corner
     - -54.1 to -51.6 dB (worst at ff_hot)
     - at most -30 dB
     - extracted top
     - CI
   * - Supply rejection
     - 100 kHz, every corner
     - -41.2 to -40.2 dB
     - stretch, at most -25 dB
     - extracted leaves
     - CI
   * - Supply rejection, worst from 10 Hz to 10 MHz
     - every corner
     - -39.5 dB at 2.0 MHz (ff_hot)
     -
     - extracted leaves
     - datasheet runs
   * - Supply power
     - tt, 27 C, 1.2 V
     - 1.96 uW (1.64 uA)
     - at most 3 uW, project target 2.0 uW
     - extracted leaves
     - CI
   * - Supply for out within 1 % of its 1.2 V value
     - slow supply ramp, every corner
     - from 0.85 V (ff_hot) to 0.96 V (ss_cold)
     -
     - extracted leaves
     - datasheet runs
   * - Settling, 5 ms after the supply ramp
     - 10 us ramp, every corner
     - 0 %
     - at most 1 %
     - extracted top
     - CI
   * - Settling, 5 ms after the supply ramp
     - 1 ms and 10 ms ramps, every corner
     - 0 %
     - at most 1 % (project)
     - extracted leaves
     - CI
   * - Settling after a 100 us dip to 0.6 V
     - every corner
     - 0 %
     - at most 1 % (project)
     - extracted leaves
     - CI
   * - Start-up, out within 1 % of final, from the start of the ramp
     - 10 us, 1 ms and 10 ms ramps, every corner
     - 180 to 287 us, 0.97 to 1.21 ms, 7.1 to 8.9 ms
     -
     - extracted leaves
     - datasheet runs
   * - Recovery after the ADC connects a discharged 2 pF capacitor, to within 1 %
     - tt, ss_cold, ff_hot
     - 2.30 us, 2.91 us, 1.95 us
     -
     - schematic
     - ADC reconnect record
   * - Buffer phase margin
     - 2 pF, every corner
     - 80.2 to 81.4 deg
     - at least 55 deg
     - extracted leaves
     - CI
   * - Buffer phase margin
     - 50 fF (switch open), every corner
     - 64.3 to 68.5 deg
     - at least 45 deg (project)
     - extracted leaves
     - CI
   * - Core loop phase margin
     - every corner
     - 78.6 to 85.9 deg
     - at least 45 deg
     - extracted leaves
     - CI
   * - Smallest current of any path from vdd to vss
     - every corner, 0, 27 and 85 C
     - 104.8 nA (F1, ss_cold, 0 C)
     - at least 100 nA (project)
     - schematic
     - CI
   * - Largest current in a start-up device once settled
     - every corner, 0, 27 and 85 C
     - 0.49 nA (Pch, ff_hot, 85 C)
     - at most 1 nA (project)
     - schematic
     - CI
   * - Buffer headroom, tail VSD above its saturation voltage
     - 1.08 V, ss_cold, 0 C
     - 314 mV, pair at gm/ID of 33 /V
     - at least 100 mV (project)
     - schematic
     - CI
   * - Model against the transistors
     - tt, 0 to 85 C, 1.08 and 1.32 V
     - 0.23 % (worst at 85 C, 1.08 V)
     - at most 0.5 %
     - model
     - CI
   * - Area
     - drawn lacvt cell
     - 46 135 um^2 (176.5 um by 261.4 um)
     - at most 80 000 um^2 (goal)
     - layout
     - CI

Sources: "extracted top" is the Magic extraction of the drawn lacvt cell,
"extracted leaves" the extractions of vt0_core and vt0_buffer joined by the
SPICE top level, "schematic" the xschem netlists with junction areas, and
"model" the Verilog-A model. The runs are:

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - CI
     - ``.ci/run`` on a clean clone of 902d259 with an empty HOME, which runs
       ``make check``: ``signoff run`` on every configuration in ``signoff/``
       (55 min 53 s on 8 cores shared with the mismatch record, every configuration SIGNOFF PASS);
       a second ``.ci/run`` on a clean clone of 54befeb gave the same figures
   * - datasheet runs
     - ``make datasheet-runs`` with the circuit at 4fd9879
       (``runs/datasheet.toml``)
   * - mismatch record
     - ``make mismatch-200`` with the circuit at 4fd9879
       (``runs/mismatch_200.txt``)
   * - ADC reconnect record
     - ``make adc-reconnect`` with the circuit at 4fd9879
       (``runs/adc_reconnect.txt``)

The circuit at 4fd9879 is the circuit of 902d259. The buffer headroom was
also read at 1.08 V on the other corners (at most 563 mV). The records of the
range crossings, the local loop steps and the supply dip depths under
``runs/`` were made on the schematic at 4fd9879 too.

Curves
------

.. figure:: datasheet_error.png
   :width: 600

   Output minus reference VT0 against temperature on the extracted top cell
   at every corner and both supply ends (CI).

.. figure:: datasheet_supply.png
   :width: 600

   Output during a slow supply sweep from 0.3 V to 1.35 V at 30 mV/ms, and
   its deviation from the 1.2 V value across the supply range (datasheet
   runs).

.. figure:: datasheet_psrr.png
   :width: 600

   Supply rejection from 10 Hz to 10 MHz into 2 pF, from an AC analysis on a
   live operating point (datasheet runs). At 1 kHz it agrees with the
   transient tones of the psrr bench within 0.5 dB.

.. figure:: datasheet_startup.png
   :width: 600

   Output after supply ramps of 10 us, 1 ms and 10 ms from zero, with every
   node at zero at the start (datasheet runs). The dots mark where out stays
   within 1 % of its final value.

.. figure:: datasheet_mismatch.png
   :width: 600

   Output over 200 fixed-seed mismatch samples at tt, 27 C and 1.2 V
   (mismatch record).

Verilog-A model
---------------

``model/lacvt.va`` is a behavioural model of lacvt for system simulation, for
example of the ADC that reads it. Run ``make model`` to compile it with
OpenVAF into ``build/model/lacvt.osdi``, and load it in ngspice with
``pre_osdi build/model/lacvt.osdi`` (or an ``osdi`` line in ``.spiceinit``).
It has the ports of the IP:

.. code-block:: spice

   .model lacvt_typ lacvt
   n1 vdd 0 out lacvt_typ

The model computes

   out = VT0(T) (1 + e) + S (VDD - 1.2 V) + Vos

behind a single pole of time constant tau, and draws idd from vdd. VT0(T) is
the gm/ID reference device's VT0, fitted as a quadratic around 27 C. Only e, S
and Vos come from the circuit, at 27 C: e is the core's relative error with
the buffer as its load, Vos the buffer's input-to-output difference, and S
the slope of the output between 1.08 V and 1.32 V. The defaults are the fit
at tt.

.. list-table:: Model parameters
   :header-rows: 1

   * - Parameter
     - Default (fit at tt)
     - Meaning
   * - vt0_nom
     - 212.951 mV
     - VT0 of the reference device at tnom
   * - kt
     - -610.5 uV/K
     - First-order temperature coefficient of VT0
   * - kt2
     - -0.853 uV/K^2
     - Second-order temperature coefficient of VT0
   * - tnom
     - 27 C
     - Temperature of the fit
   * - e
     - +0.995 %
     - Relative error of the core at 27 C and 1.2 V
   * - s
     - 53.4 uV/V
     - Output slope against the supply
   * - vos
     - 0.191 mV
     - Buffer input-to-output difference at 27 C and 1.2 V
   * - vdd_nom
     - 1.2 V
     - Supply at which e and vos hold
   * - tau
     - 0.581 us
     - Settling time constant, 1/(2 pi 274 kHz), from the buffer loop
       unity crossing into 2 pF at tt
   * - idd
     - 1.636 uA
     - Supply current

At tt the model follows the transistors within 0.01 % at 0 C and 27 C, and
its error grows to +0.09 % at 55 C and +0.24 % at 85 C, because the
circuit's relative error falls by about 0.25 % from 27 C to 85 C while the
model holds e fixed (``signoff sim signoff/lacvt.toml model --corner tt`` at
a870513, which also gave the defaults above). A circuit whose PTAT offset
changes, for example a cell 2 ratio one unit short, moves that error past the
0.5 % limit (0.730 % in the planted fault's run).

The model holds from 1.08 V to 1.32 V and from 0 C to 85 C once the monitor
has started. It has no start-up behaviour, so it gives its output at any
supply, and its pole stands for the small-signal settling after the ADC
connects (the buffer's unity crossing into 2 pF), not for the slew-limited
start-up. To model another corner, refit it with the model bench at that
corner (``signoff sim signoff/lacvt.toml model --corner ff_hot``), which
prints every parameter.

Layout
------

.. image:: layout_lacvt.png
   :width: 600

The drawn cell is 176.5 um by 261.4 um (46 135 um^2). The core sits at the
bottom and the buffer above it, and the MIM capacitors stand over the core's
transistor arrays. Every matched array is a two-dimensional common-centroid
block of units with dummies. The layout guide gives the floorplan and the
arrangement of every block.
