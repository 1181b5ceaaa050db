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
start-up kicks the loop at power-up and after a supply dip of 100 us or
longer, and draws no static current.

Using the IP
------------

Connect ``vdd`` and ``vss`` to the always-on supply and ``out`` to the ADC
input. Nothing else is needed. After the supply comes up, wait for the
start-up time in the table below before the first conversion. A reading
taken earlier can be high: after a fast (10 us) supply ramp out overshoots
its final value by up to 36 % before it settles. A supply dip of a few
microseconds to about 0.4 V, with the supply returning to 1.08 V, is
failing. At the slow corner, and at tt and 85 C, the start-up does not
re-arm, and out stays far below VT0 for several milliseconds. The ADC may
switch its discharged sampling capacitor onto ``out`` at any time. Keep the
sampling switch closed for at least 3 us, because out needs up to 2.9 us to
come back within 1 % of its final value after the capacitor is connected.
That time is reached at ss_cold, the slow process at 0 C and 1.08 V, one of
the three corners listed under "Electrical characteristics". This holds for
a capacitor discharged just before it is connected. A capacitor that still
holds another input's voltage takes longer, so discharge it first. With the
switch open ``out`` sees only its wiring and the switch (about 50 fF), and
the buffer stays stable there.

The output is VT0 itself, not a code or a ratio. Compare the reading with the
typical VT0 of the table to get the process and temperature shift of the
sg13_lv NMOS threshold, or feed it to a compensation loop that needs VT0.
Mismatch between lacvt's own devices spreads the reading by the sigma in the
table, so one reading per die is good to about 1 % (one sigma) at tt and
27 C. The spread is larger when hot, most at the fast corner, where VT0 is
lowest.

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

The figures below are given at three corners of process, supply and
temperature: tt, ss_cold and ff_hot. The passives (the MIM capacitors of
the core) take their worst case at the slow corner and their best case at the
fast one.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow NMOS and PMOS
     - 1.08 V
     - 0 C
     - worst case
   * - ff_hot
     - fast NMOS and PMOS
     - 1.32 V
     - 85 C
     - best case

Rows that name a corner and a temperature or supply of their own take the
corner's process and passives at that temperature and supply.

The reference is the gm/ID method on M1's composition, two sg13_lv NMOS of
12 um by 10 um (two fingers each) in series, at VDS = phi_t/2, with the gate
swept from -0.2 V so that the weak-inversion maximum of gm/ID lies inside the
sweep.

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
     - ss_cold (0 C, 1.08 V), tt (27 C, 1.2 V), ff_hot (85 C, 1.32 V)
     - 261.4 mV, 215.3 mV, 146.7 mV (references 258.1 mV, 213.0 mV,
       147.3 mV)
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
     - 2 pF load, every corner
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
   * - Start-up overshoot, largest excursion of out above its final value
     - 10 us ramp, every corner
     - 45.3 to 55.9 mV (17 % to 36 % of final, largest share at ff_hot),
       about 30 us after the ramp starts; under 0.06 mV after 1 ms and 10 ms
       ramps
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
   * - Output noise density at out (estimate from .noise)
     - 1 kHz, 2 pF load, every corner
     - 1.05 to 1.37 uV/sqrt(Hz) (worst at ff_hot)
     -
     - extracted leaves
     - datasheet runs
   * - Output noise at out (estimate from .noise)
     - 1 Hz to 100 MHz, 2 pF load, every corner
     - 106 to 131 uV rms (worst at ff_hot), against 43 to 50 uV for the
       kT/C of 2 pF
     -
     - extracted leaves
     - datasheet runs
   * - Output resistance at out
     - 1 Hz to 1 kHz, 2 pF load, every corner
     - 227 to 280 kohm (240 kohm at tt, 280 kohm at ff_hot)
     -
     - extracted leaves
     - datasheet runs
   * - Output impedance at out
     - 100 kHz, 2 pF load, every corner
     - 218 to 270 kohm
     -
     - extracted leaves
     - datasheet runs
   * - Model against the transistors
     - tt, 0 to 85 C, 1.08 and 1.32 V
     - 0.23 % (worst at 85 C, 1.08 V)
     - at most 0.5 %
     - model
     - CI
   * - Model against the transistors, dip when the ADC connects a
       discharged 2 pF capacitor
     - tt, 27 C, 1.2 V
     - 185.4 mV against 185.0 mV on the transistors (+0.2 %)
     - within 30 % (project)
     - model
     - CI
   * - Model against the transistors, recovery to within 1 % after the ADC
       connects a discharged 2 pF capacitor
     - tt, 27 C, 1.2 V
     - 2.50 us against 2.30 us on the transistors (+8.9 %)
     - within 30 % (project)
     - model
     - CI
   * - Model output below its start edge
     - tt, 0.6 V supply
     - 0.0 mV, with 0.64 nA from the supply
     - at most 5 mV (project)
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
     - ``.ci/run`` on a clean clone of 20564d4 with an empty HOME, which runs
       ``make check``: ``signoff run`` on every configuration in ``signoff/``
       (36 min 28 s on 8 cores, every configuration SIGNOFF PASS); the runs
       on 902d259 and 54befeb, with the same circuit, gave the same figures
       for the rows they share
   * - datasheet runs
     - ``make datasheet-runs`` with the circuit at 4fd9879
       (benches in ``runs/datasheet.toml``, record ``runs/datasheet_runs.txt``)
   * - mismatch record
     - ``make mismatch-200`` with the circuit at 4fd9879
       (``runs/mismatch_200.txt``)
   * - ADC reconnect record
     - ``make adc-reconnect`` with the circuit at 4fd9879
       (``runs/adc_reconnect.txt``)
   * - model cards
     - ``make model-cards`` on a fresh clone of 491e594, with only the
       README's tools on PATH
       (``runs/model_cards.txt``, cards in ``model/lacvt_cards.lib``)

The circuit at 4fd9879 is the circuit of 902d259. The buffer headroom was
also read at 1.08 V on the other corners (at most 563 mV, CI). The records of
the range crossings, the local loop steps and the supply dip depths under
``runs/`` were made on the schematic at 4fd9879 too.

Curves
------

.. figure:: datasheet_error.png
   :width: 600

   Output minus reference VT0 against temperature at every corner and both
   supply ends. Source: extracted top cell, CI run.

.. figure:: datasheet_supply.png
   :width: 600

   Output during a slow supply sweep from 0.3 V to 1.35 V at 30 mV/ms, and
   its deviation from the 1.2 V value across the supply range. Source:
   extracted leaves, datasheet runs (``runs/datasheet_runs.txt``).

.. figure:: datasheet_psrr.png
   :width: 600

   Supply rejection from 10 Hz to 10 MHz into 2 pF, from an AC analysis on a
   live operating point. At 1 kHz it agrees with the transient tones of the
   psrr bench within 0.5 dB. With the switch open (50 fF) the rejection is
   weaker in the megahertz range. Source: extracted leaves, datasheet runs
   (``runs/datasheet_runs.txt``).

.. figure:: datasheet_startup.png
   :width: 600

   Output after supply ramps of 10 us, 1 ms and 10 ms from zero, with every
   node at zero at the start. The dots mark where out stays within 1 % of
   its final value. After the 10 us ramp out overshoots its final value by
   up to 56 mV about 30 us after the ramp starts, inside the start-up time.
   Source: extracted leaves, datasheet runs (``runs/datasheet_runs.txt``).

.. figure:: datasheet_mismatch.png
   :width: 600

   Output over 200 fixed-seed mismatch samples at tt, 27 C and 1.2 V.
   Source: extracted leaves, mismatch record (``runs/mismatch_200.txt``).

Placing the cell
----------------

In a schematic, add the IP's ``xschem`` folder to your library path (for
example ``append XSCHEM_LIBRARY_PATH :<ip>/xschem`` in your xschemrc) and
place ``lacvt.sym``. It has the pins vdd, vss and out, in the order of the
subcircuit, and netlists to a call of the subcircuit ``lacvt``, for example
``x1 vdd 0 out lacvt``. xschem writes no definition of lacvt, so your deck
includes ``spice/lacvt.spice``, which calls the two leaves ``vt0_core`` and
``vt0_buffer``, and the leaves themselves. ``make netlist`` writes the leaves
from their xschem schematics into ``build/netlist/vt0_core.spice`` and
``build/netlist/vt0_buffer.spice``. The test schematic
``tests/cases/lacvt_place.sch`` shows the symbol placed with a supply ramp
and the 2 pF load.

The leaves use the kit's sg13_lv NMOS and PMOS and its MIM capacitor
cap_cmim, so a deck includes the kit's ``cornerMOSlv.lib`` and
``cornerCAP.lib`` at the corner you want, and loads the kit's PSP model
through the kit's ``.spiceinit``. Copy ``libs.tech/ngspice/.spiceinit`` of the
kit beside your deck and set ``PDK_ROOT`` and ``PDK=ihp-sg13g2``, so that
ngspice finds the kit's model libraries by name. This deck, run from a folder
that holds the lacvt checkout as ``lacvt``, starts the monitor and settles out
at 215.3 mV with 1.63 uA from the supply at 1 ms (schematic netlists, one run
of the deck as printed with the circuit of 20564d4):

.. code-block:: spice

   * lacvt placed in a testbench
   .lib cornerMOSlv.lib mos_tt
   .lib cornerCAP.lib cap_typ
   .include lacvt/build/netlist/vt0_core.spice
   .include lacvt/build/netlist/vt0_buffer.spice
   .include lacvt/spice/lacvt.spice
   vsup vdd 0 pwl(0 0 10u 1.2)
   xmon vdd 0 out lacvt
   xadc out 0 cap_cmim w=36.5u l=36.5u m=1
   .tran 1u 1m 0 1u uic
   .end

Feed vdd from the always-on supply with a real source impedance (the benches
use 10 ohm) and an edge of 10 us or slower, and load out with the ADC's
sampling capacitor and switch. No bias, reference or clock is needed.

``make layout`` draws the cell and writes its LEF abstract
``build/lef/lacvt.lef`` (CLASS BLOCK). The cell is 176.5 um wide and
261.39 um tall with its origin at the lower left corner. The three pins lie
on the left edge, on Metal3. The abstract blocks Metal1 to Metal4 over the
cell, leaving only the pins open, and Metal5 and TopMetal1 over the MIM
capacitors in the lower part of the cell (up to y = 153 um), so route to the
pins from the left.

.. list-table:: Pins of the LEF abstract
   :header-rows: 1

   * - Pin
     - Use
     - Layer
     - x (um)
     - y (um)
   * - vdd
     - power
     - Metal3
     - 0.000 to 2.000
     - 226.050 to 226.550
   * - vss
     - ground
     - Metal3
     - 0.000 to 2.000
     - 227.050 to 227.550
   * - out
     - signal, output
     - Metal3
     - 0.000 to 2.000
     - 229.050 to 229.550

Verilog-A model
---------------

``model/lacvt.va`` is a behavioural model of lacvt for system simulation, for
example of the ADC that reads it. It has the ports of the IP. Run ``make
model`` to compile it with OpenVAF into ``build/model/lacvt.osdi``, load that
file in ngspice with ``pre_osdi build/model/lacvt.osdi`` (or an ``osdi`` line
in ``.spiceinit``), and include the card of the corner you want from
``model/lacvt_cards.lib``:

.. code-block:: spice

   .include model/lacvt_cards.lib
   n1 vdd 0 out lacvt_tt

The model's output target is

   Vtarget = on(VDD) [VT0(T) (1 + e) + S (VDD - 1.2 V) + Vos]

where VT0(T) is the gm/ID reference device's VT0, fitted as a quadratic
around 27 C, e is the core's relative error with the buffer as its load, S
the slope of the output between 1.08 V and 1.32 V, and Vos the buffer's
input-to-output difference, all three at 27 C. A circuit whose error drifts
with temperature shows up as a model error, because e is held at its 27 C
value.

The output reaches ``out`` through the follower's own output stage, so a
discharged sampling capacitor dips and recovers as it does on the
transistors. The input pair steers the tail current itail by

   x = tanh(gm (Vtarget - V(out)) / itail)

The output device's share, itail (1 + x) / 2, flows into out at once. The
other share passes the NMOS mirror, whose gate u (in units of n UT) follows
(tau / 2) du/dt = (1 - x) / 2 - exp(u) / 2, and the mirror sinks
itail exp(u) / 2 from out. The mirror time constant tau is the loop's second
pole, and a mirror starved during a large step takes longer to return, as the
transistors' mirror does. cout is the capacitance the buffer itself puts on
out. At low frequency out has an output resistance of 1/gm, and into 2 pF the
loop crosses unity near gm / (2 pi (2 pF + cout)). The supply current is
idd, whatever out does, because the tail current is only steered.

Below the lowest supply at which the monitor starts, the model's output falls
to zero and its supply current to the leakage:

   on(VDD) = (1 + tanh((VDD - vstart) / vedge + atanh 0.98)) / 2

so on is 0.99 at vstart. vstart is the lowest supply from which the
transistors' out stays within 1 % of its 1.2 V value during the slow supply
sweep of the datasheet runs (30 mV/ms from 0.3 V), taken at the corner's own
temperature: 0.881 V at tt and 27 C (model bench in the CI run), 0.956 V
at ss_cold and 0 C and 0.851 V at ff_hot and 85 C (``make model-cards``). ileak is the
transistors' supply current while the sweep holds 0.3 V. On the transistors
out rises gradually below vstart (150 mV at 0.6 V at tt, datasheet runs), so the model marks
the supplies where out is not a valid reading rather than following that
curve. The model has no start-up delay: after a supply ramp its out comes up
within microseconds, where the transistors need the start-up time of the
table.

.. list-table:: Model parameters
   :header-rows: 1

   * - Parameter
     - Default (card at tt)
     - Unit
     - Meaning
   * - vt0_nom
     - 0.212951
     - V
     - VT0 of the reference device at tnom
   * - kt
     - -610.53e-6
     - V/K
     - First-order temperature coefficient of VT0
   * - kt2
     - -0.8526e-6
     - V/K^2
     - Second-order temperature coefficient of VT0
   * - tnom
     - 27
     - C
     - Temperature of the fit
   * - e
     - 10.13e-3
     - fraction
     - Relative error of the core at 27 C and 1.2 V
   * - s
     - 50.5e-6
     - V/V
     - Output slope against the supply
   * - vos
     - 0.1914e-3
     - V
     - Buffer input-to-output difference at 27 C and 1.2 V
   * - vdd_nom
     - 1.2
     - V
     - Supply at which e and vos hold
   * - gm
     - 4.175e-6
     - S
     - Transconductance of the follower's pair
   * - itail
     - 0.2758e-6
     - A
     - Tail current, the largest current into or out of out
   * - tau
     - 154.7e-9
     - s
     - Time constant of the mirror pole
   * - cout
     - 0.2443e-12
     - F
     - Capacitance of the buffer on out
   * - idd
     - 1.637e-6
     - A
     - Supply current once started
   * - vstart
     - 0.8809
     - V
     - Supply from which out is within 1 % of its settled value
   * - vedge
     - 10e-3
     - V
     - Width of the start edge, a modelling choice and not fitted
   * - ileak
     - 0.637e-9
     - A
     - Supply current below the start edge

The model bench fits every parameter from block simulations on the extracted
leaves. VT0(T) comes from the reference device at 0, 27, 55 and 85 C. e, S
and Vos come from the core loaded by the buffer and from the buffer alone at
27 C. gm, tau and cout come from an ac run of the buffer with out driven at
its own level: gm is the conductance at out at 10 Hz, tau the lag of the
mirror node behind the common source at 100 kHz, and cout the capacitance
left at 10 MHz once the pair and mirror are taken out. itail is the buffer's
supply current. Run ``make model-cards`` to fit the model at tt, ss_cold and
ff_hot and print one card for each in SI units. It writes
``model/lacvt_cards.lib`` and the record ``runs/model_cards.txt``, and needs
only the tools that the README installs.

At tt the model follows the transistors within 0.01 % at 0 C and 27 C, and
its error grows to +0.08 % at 55 C and +0.23 % at 85 C, because the
circuit's relative error falls by about 0.25 % from 27 C to 85 C while the
model holds e fixed (CI run). When the ADC connects a discharged 2 pF
capacitor at tt, the model dips by 185.4 mV against 185.0 mV on the
transistors and recovers to within 1 % in 2.50 us against 2.30 us. Each card
was also compared with the extracted leaves of its own corner (``make
model-cards``):

.. list-table:: Cards against the transistors
   :header-rows: 1

   * - Card
     - Output, 0 to 85 C, 1.08 and 1.32 V
     - Reconnect dip, model against transistors
     - Reconnect recovery, model against transistors
   * - lacvt_tt
     - within 0.23 %
     - 185.4 mV against 185.0 mV
     - 2.50 us against 2.30 us (+8.9 %)
   * - lacvt_ss_cold
     - within 0.08 %
     - 214.1 mV against 213.6 mV
     - 3.03 us against 2.80 us (+8.3 %)
   * - lacvt_ff_hot
     - within 0.88 % (at 85 C, 1.08 V)
     - 157.2 mV against 156.9 mV
     - 2.06 us against 2.81 us (-26.5 %)

The reconnect runs are at 27 C on each corner's process. At ff the
transistors overshoot their final value by 1.2 % about 2.5 us after the
connect and only then settle inside the 1 % band, which the model does not
do, so the model's recovery there is the shorter. The fast card's output
error at 85 C is the drift of the fast circuit's relative error, which the
model holds at its 27 C value; the specification's model row holds at tt. A circuit whose PTAT offset changes, for example a cell 2
ratio one unit short, moves that error past the 0.5 % limit (0.730 % in the
planted fault's run).

Layout
------

.. image:: layout_lacvt.png
   :width: 600

The drawn cell is 176.5 um by 261.4 um (46 135 um^2). The core sits at the
bottom and the buffer above it, and the MIM capacitors stand over the core's
transistor arrays. Every matched array is a two-dimensional common-centroid
block of units with dummies. The layout guide gives the floorplan and the
arrangement of every block.

PMOS monitor lacvtp
-------------------

lacvtp monitors \|VT0p\|, the magnitude of the zero-bias threshold voltage of a
sg13_lv PMOS, as lacvt monitors the NMOS VT0. It is a cell of its own with
the ports of lacvt, and you connect it in the same way. lacvtp is drawn,
with its pins on its left edge and a LEF abstract (``build/lef/lacvtp.lef``),
and its rows are judged on the extracted leaves and top cell. It has no
Verilog-A model yet.

How lacvtp works
~~~~~~~~~~~~~~~~

A PMOS with its source on its well, held at forward inversion level 3, has
its source exactly \|VT0p\| above its gate. lacvtp holds M14p, whose gate and
drain are on vss, at that level, so its source vt0p sits \|VT0p\| above ground.

The core is the balanced core of lacvt turned over. Cell 1 is M1p in triode
under the diode-connected M2p, at levels 3 and 0.6, so the gate g1 of M1p
sits \|VT0p\| below vdd without a follower lift. Cell 2 is M3p under the
diode-connected M4p in weak inversion. The clamp pair Mc1p and Mc2p holds
the two cells' intermediate nodes equal, and the PMOS diodes Dp1 and Dp2 hold
the clamp drains at low impedance. An NMOS mirror on vbn sinks one unit
current Iref, about 3.6 ISQ (170 nA at tt), from every branch. Each ratio
copy has an NMOS cascode with its gate on g1, so every copy's drain sits at
one level. The copy of the K1 branch feeds M13p, a diode of M14p's
composition at level 3, so vbp sits \|VT0p\| below vdd, and M12p copies that
current into M14p. A pseudo-differential amplifier with PMOS inputs on the
clamp drains drives vbn, where Cb sets the dominant pole of the loop. A
capacitor-coupled start-up kicks the loop at power-up and after a supply dip.
The follower vt0p_buffer, with a PMOS pair in weak inversion and a tail of
three copies of M13p, copies vt0p onto ``out``.

Using lacvtp
~~~~~~~~~~~~

Connect ``vdd`` and ``vss`` to the always-on supply and ``out`` to the ADC
input. The supply, temperature and load ranges are those of lacvt. In a
deck, include the leaf netlists ``build/netlist/vt0p_core.spice`` and
``build/netlist/vt0p_buffer.spice``, which ``make netlist`` writes, and
``spice/lacvtp.spice``, and call the subcircuit, for example ``x1 vdd 0 out
lacvtp``. In xschem, place ``xschem/lacvtp.sym``, a primitive symbol made as
lacvt's, whose pins follow the subcircuit's ports. The kit's libraries and
``.spiceinit`` are set up as for lacvt (see "Placing the cell"). The
recovery after the ADC connects its capacitor, given in the table below,
holds for a capacitor discharged just before it is connected. A capacitor
that still holds another input's voltage takes longer, so discharge it first.

.. list-table:: Ports of lacvtp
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
     - Buffered \|VT0p\| into the ADC sampling capacitor (2 pF), within 2 % of
       the gm/ID reference

Characteristics of lacvtp
~~~~~~~~~~~~~~~~~~~~~~~~~

The corners are those of lacvt. The reference is the gm/ID method on one
sg13_lv PMOS of M14p's composition (two 6 um by 10 um fingers) with its
source on its well at VSD = phi_t/2. VSG is swept from -0.2 V, as lacvt's
gate is, so that the weak-inversion maximum of gm/ID lies inside the sweep.

.. list-table::
   :header-rows: 1
   :widths: 24 22 26 16 12

   * - Parameter
     - Condition
     - Value
     - Limit
     - Run
   * - Output (\|VT0p\|)
     - tt, 27 C, 1.2 V
     - 362.9 mV (reference 364.7 mV)
     -
     - leaves
   * - Output over corners
     - ss_cold (0 C, 1.08 V), tt (27 C, 1.2 V), ff_hot (85 C, 1.32 V)
     - 419.8 mV, 362.9 mV, 288.5 mV (references 416.1 mV, 364.7 mV, 290.6 mV)
     -
     - leaves
   * - Output minus reference \|VT0p\|
     - tt, 27 C, 1.2 V
     - -0.49 %
     - -2 % to +2 %
     - leaves
   * - Output minus reference \|VT0p\|
     - every corner, 0, 27 and 85 C, 1.08 and 1.32 V
     - -1.12 % (ss_cold, 85 C, 1.08 V) to +0.91 % (ss_cold, 0 C, 1.32 V) on the extracted leaves and on the extracted top cell
     - -2 % to +2 %, stretch -1 % to +1 % (missed by 0.12 %)
     - leaves, top
   * - Mismatch, sigma over mean
     - tt, 27 C, 1.2 V
     - 0.80 % over 30 samples on the extracted leaves, 0.77 % over 200 samples on the schematic
     - at most 1.5 %
     - leaves, mismatch record
   * - Line sensitivity
     - 1.08 V to 1.32 V, every corner
     - 0.70 to 2.74 mV/V (worst at ff_hot)
     - at most 10 mV/V
     - leaves, top
   * - Supply rejection
     - 1 kHz, every corner
     - -49.9 to -48.3 dB (worst at ss_cold)
     - at most -30 dB
     - leaves, top
   * - Supply rejection
     - 100 kHz, every corner
     - -36.9 to -35.6 dB (worst at ss_cold)
     - stretch, at most -25 dB
     - leaves
   * - Supply power
     - tt, 27 C, 1.2 V
     - 2.63 uW (2.20 uA)
     - at most 3 uW
     - leaves
   * - Supply power
     - ss_cold, ff_hot
     - 2.07 uW, 3.80 uW
     -
     - leaves
   * - Settling, 5 ms after the supply ramp
     - 10 us ramp, every corner
     - under 0.001 %
     - at most 1 %
     - leaves, top
   * - Settling, 5 ms after the supply ramp
     - 1 ms and 10 ms ramps, every corner
     - under 0.001 %
     - at most 1 % (project)
     - leaves
   * - Settling after a 100 us dip to 0.6 V
     - every corner
     - under 0.001 %
     - at most 1 % (project)
     - leaves
   * - Fall of out during the dip to 0.6 V
     - tt, ss_cold, ff_hot
     - 25.4 mV, 42.6 mV, 12.0 mV
     -
     - leaves
   * - Restart after dips to 0.3 to 0.7 V for 100 us and 1 ms
     - ss_cold, ff_hot
     - every run settles within 0.001 %
     -
     - dip record
   * - Recovery after the ADC connects a discharged 2 pF capacitor, to within 1 %
     - tt, ss_cold, ff_hot
     - 2.41 us, 2.92 us, 1.81 us
     -
     - ADC reconnect record
   * - Buffer phase margin
     - 2 pF, every corner
     - 68.5 to 72.1 deg
     - at least 55 deg
     - leaves
   * - Buffer phase margin
     - 50 fF (switch open), every corner
     - 67.4 to 69.0 deg
     - at least 45 deg (project)
     - leaves
   * - Core loop phase margin
     - every corner
     - 66.6 to 123 deg
     - at least 45 deg
     - leaves
   * - Buffer in-to-out difference
     - every corner and point
     - -0.65 to -0.31 mV
     -
     - leaves
   * - Spread of the ratio copies' drains
     - every corner and point
     - 1.6 to 3.0 mV, the cell 2 copy highest
     -
     - leaves
   * - Smallest current of any path from vdd to vss
     - every corner, 0, 27 and 85 C
     - 147.4 nA (clamp diode, ss_cold, 0 C)
     - at least 100 nA (project)
     - schematic
   * - Largest current in a start-up device once settled
     - every corner, 0, 27 and 85 C
     - 0.46 nA (Nch, ff_hot, 85 C)
     - at most 1 nA (project)
     - schematic
   * - Headroom at 1.08 V, VDS above the saturation voltage
     - ss_cold, 0 C
     - 239 mV for a ratio copy, 192 mV for the buffer tail, pair at gm/ID of 32 /V
     -
     - schematic
   * - Area
     - drawn top cell
     - 171.9 um by 293.7 um, 50 490 um^2
     - at most 80 000 um^2 (project)
     - top

The runs are:

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - leaves
     - ``signoff run signoff/lacvtp.toml`` at 085789a, on the extracted leaves
   * - top
     - ``signoff run signoff/lacvtp_top.toml`` at 085789a, on the extracted top cell
   * - schematic
     - ``signoff run signoff/lacvtp_schematic.toml`` at 085789a, on the schematic, because the rows read device currents
   * - mismatch record
     - ``make mismatch-200p`` at 79db6c7 (``runs/mismatch_200p.txt``), on the schematic
   * - dip record
     - ``make dip-depths-p`` at 79db6c7 (``runs/dip_depths_p.txt``), on the schematic
   * - ADC reconnect record
     - ``make adc-reconnect-p`` at 79db6c7 (``runs/adc_reconnect_p.txt``), on the schematic

``make crossings-p`` records the shortest benches at the range crossings
(``runs/crossings_p.txt``), where the error stays within -0.91 % to
+0.87 % and every phase margin above 66 degrees.
