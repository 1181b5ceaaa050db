Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported only faults they
could show. A second review of the plan and the specification added case S1.
The move to the balanced core was reviewed in the same way (R11 to R15), and
the core as first built was reviewed once more from the specification and a
description of its devices (N1 to N4). The drawn monitor was then reviewed
with simulations of its own (R16 to R23, R25), which made it tape-out-true. That last review began after the first
balanced netlist had been simulated, so N1 was also found by the psrr bench.
The plan of the PMOS monitor lacvtp was reviewed by hand from the
specification and the changed plan alone (P1 to P5).
A review of both drawn monitors (R29 to R42) set the next plan. The figures
of its failing cases come from that review's own runs and hand calculations,
and none of its fixes is built yet.
The table keeps each finding, its failing case, the fix and the test or run
that covers it today. Status "covered" means the named test or run exists and
runs in CI or is recorded; "open" means the fix or its test is not built yet,
and the item is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 24 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - At the thesis levels the loop slope G' is 0.070, so 1 mV of VT shift on
       M2 moves the output by 7.1 mV and a mirror ratio error dK1/K1 by
       0.31 V per unit. With small devices the mismatch sigma is far above the
       1.5 % row.
     - high
     - Budgets use the loop factors 0.5 n/G'. M2 and the self-cascode run in
       deeper weak inversion (if2 = 0.3, if6 = 0.02, G' about 0.12).
       ``scripts/uicm_design.py`` computes the factors.
     - Unit test of the design script against the worked case; mismatch row
       with 30 samples at tt; the recorded run with M2's VT raised by 1 mV
       (Error budget, loop factors).
     - covered
   * - R2
     - With the kick into vt0 and the old amplifier polarity, the core falls
       back to zero current once the start-up capacitor is charged.
     - high
     - M2's drain and M1's drain are compared by the amplifier, which raises
       vbp when nd1 rises above nd2. The start-up sinks current from vbp while
       Cs charges.
     - vt0 transient from all nodes at zero at every corner; core_loop shows
       negative feedback at low frequency; the planted fault with Cs on the
       wrong node fails spec:settling.
     - covered
   * - R3
     - The error budget was set at 27 C and 0.4 V. At ff and 85 C VT0 is much
       lower, so 2 % is only a few millivolts.
     - high
     - Budget in mV at ff and 85 C with 20 % margin.
     - The error row runs the vt0 bench at 0, 27 and 85 C and both supply ends
       on every corner in CI; the error budget is set at ff_hot, 85 C.
     - covered
   * - R4
     - A self-biased circuit can sit at zero current, and a bench can print a
       perfect figure there (0 mV/V, -200 dB).
     - medium
     - Every bench prints its figures only when the supply current is at
       least 1 uA and out is within 20 % of the reference VT0. Small-signal
       benches take their operating point from a start-up transient.
     - Tests of ``scripts/figures.py`` (dead bias prints nothing); the
       start-up fault fails spec:settling.
     - covered
   * - R5
     - Branches designed at 100 nA fall below 100 nA at a corner.
     - medium
     - Unit current of about 150 nA at typical. In this kit ISQ rises with
       temperature, so the smallest branch is at the cold end unless the
       loop error moves it.
     - The bias bench prints every path from the schematic, because device
       currents cannot be probed in an extracted netlist; the project row
       ``branch_min`` of ``signoff/lacvt_schematic.toml`` holds the smallest
       at 100 nA or more at every corner and at 0, 27 and 85 C (see R17).
     - covered
   * - R6
     - The buffer must recover after the ADC reconnects a discharged 2 pF
       capacitor, and stay stable with the switch open (about 50 fF).
     - medium
     - Tail of three 5.4 um mirror units (0.28 uA), set by the power target
       and the recovery, with the mirror at if = 3 on small units so that its
       pole stays clear of the unity-gain frequency (design notes, "Buffer
       offset and reconnect after the tail cut").
     - buffer_loop at 50 fF with at least 45 degrees (project row
       ``buffer_light_load``, 64.7 degrees at tt, ``signoff sim
       signoff/lacvt.toml buffer_loop --corner tt``); the run with a
       discharged 2 pF cap_cmim switched in is ``make adc-reconnect``
       (``runs/adc_reconnect.txt``: 2.3, 2.9 and 2.0 us at tt, ss_cold and
       ff_hot).
     - covered
   * - R7
     - A model fitted to the same netlist follows a self-cascode fault and
       cannot catch it.
     - medium
     - VT0(T) and KT come from the gm/ID reference device, and only e, S and
       Vos from the circuit at 27 C.
     - The fault ``self_cascode_units`` in ``signoff/lacvt.toml`` draws M4
       one unit finger short in both units of its stack. The model bench then
       gives 0.730 % against 0.229 % on the clean circuit, and the fault
       fails spec:model (CI run of 902d259).
     - covered
   * - R8
     - The buffer had no bias port, so its tail gate would float.
     - medium
     - Buffer ports vdd, vss, vbp, inp, inn, out.
     - Netlist of ``vt0_buffer``; the buffer branch currents in the vt0 bench.
     - covered
   * - R9
     - A signed figure against a lone maximum fails when it is negative.
     - low
     - Settling, line sensitivity and model error are printed as magnitudes.
     - Tests of ``scripts/figures.py`` from above and below and with both
       slopes.
     - covered
   * - R10
     - The thesis table lists I5/(S5 ISQ) as M5's level. Used as the forward
       level it makes S5 too small and if1 far from 3.
     - low
     - if5 = (I5/S5 + I6/S6)/ISQ.
     - Unit test of the design script recovers if1 = 3 from its own sizes and
       shows about 5.7 with the wrong level.
     - covered
   * - S1
     - Only the two leaves are drawn. The wires between them (vt0, vbp, the
       out to inn tie, the supplies) stay ideal, so the extracted rows would
       miss coupling onto vbp, and a swapped connection between the leaves
       would pass LVS.
     - medium
     - The layout script places and routes both leaves in a ``lacvt`` top
       cell, which gets DRC and LVS against ``spice/lacvt.spice``, and the
       extracted rows run on its netlist.
     - ``signoff/lacvt_top.toml`` passes DRC and LVS of the drawn top cell
       against ``spice/lacvt.spice`` and both leaves' netlists, and runs the
       error, line sensitivity, supply rejection and settling rows on its
       extraction at every corner (``make check``).
     - covered
   * - R11
     - The buffer's static error was taken as -Vin/(1+A0), -1.4 % to -2.9 %
       at ff and 85 C. For a five-transistor follower it is
       (Vbal - Vin)/(1+A0), and Vbal, the mirror diode's VGS, sits near VT0.
     - high as reported, does not hold
     - None to the architecture. The budget keeps a line for the buffer's
       in-to-out difference.
     - The vt0 bench prints buffer_offset_mv at every corner and point:
       +0.15 to +0.52 mV, largest at ff_hot, 85 C (CI run of 902d259).
     - covered
   * - R12
     - One amplifier cannot hold both drain pairs, and like followers leave
       the top drains 99 to 130 mV apart, -2.5 % to -6.7 % of output.
     - high
     - The top drains are made equal by cascodes K2 and K4 with one gate on
       nd2, both carrying one mirror branch, instead of by follower sizing;
       the amplifier holds the clamp drains.
     - The vt0 bench prints top_drain_mv and clamp_drain_mv: within 2.04 mV
       and 0.74 mV at every corner and point (CI run of 902d259); the error
       row.
     - covered
   * - R13
     - With follower-lifted compared nodes the amplifier would need a tailed
       pair, against the specification.
     - medium
     - The pseudo-differential common-source amplifier compares the clamp
       drains, which sit near VT0 (0.13 to 0.23 V), so its grounded-source
       inputs run near if = 3.
     - The amplifier branch currents in the bias bench (branch_min row);
       core_loop margin 78.6 to 85.9 degrees (CI run of 902d259).
     - covered
   * - R14
     - Only the vt0 error would run on the drawn top cell, so line
       sensitivity, supply rejection and settling would miss the wiring
       between the leaves.
     - medium
     - A configuration of its own for the drawn top cell, with those four
       rows on its extracted netlist at every corner.
     - The rows error, error_1pct, line_sensitivity, psrr_1khz and
       settling of ``signoff/lacvt_top.toml`` run on the extracted top cell
       at every corner (``make check``).
     - covered
   * - R15
     - No budget line for the UICM approximation, where 0.4 % of n uses the
       whole margin at ff and 85 C.
     - medium
     - A budget line of 0.8 mV, and n and ISQ measured at the cells' gate
       voltages on one device of the unit size.
     - ``make kit-uicm`` (``runs/kit_uicm.rst``): -3.0 mV at ff and 85 C
       before the trim, nearly PTAT, and cancelled by the ratio finger of M4;
       see the error budget.
     - covered
   * - N1
     - With the Miller capacitor from vbp_amp to ncl2 the amplifier holds vbp
       to ground through about 0.3 MOhm at 1 kHz, so Cb cannot make vbp
       follow vdd, and the supply rejection at 1 kHz is about -20 dB.
     - high
     - No Miller capacitor. Diode loads on both clamp drains make ncl2 fast,
       Cb from vdd to vbp is the dominant pole, and cascodes on the
       amplifier inputs restore the loop gain.
     - psrr_1khz row: -21 dB before the fix (``signoff sim ... psrr``),
       -51.6 dB at the worst corner now (CI run of 902d259).
     - covered
   * - N2
     - D2 is a diode at vg2, only 1.7 phi_t above ground at ff and 85 C, so
       four fingers carry about 86 to 99 nA, under the branch rule.
     - low
     - D2 is sized for the floor at ff_hot, 85 C: four 6.45 um fingers in
       two-unit stacks.
     - branch_min row, which reads F2 on its own (see R17).
     - covered
   * - N3
     - After a dip that stops the core, Cs may stay charged a threshold above
       the bottom of the dip, so the kick may not re-arm on the return.
     - medium, not settled by hand
     - Mdis drains Cs when vdd falls a threshold below it, so Pk can raise
       nsu and latch the kick on the return.
     - startup_supply_dip row (0.6 V, 100 us) at every corner; ``make
       dip-depths`` sweeps 0.3 to 0.7 V for 100 us and 1 ms at ss_cold and
       ff_hot (``runs/dip_depths.txt``).
     - failing for dips of a few microseconds to 0.4 to 0.45 V at 1.08 V,
       stated in the datasheet
   * - N4
     - The follower loops (vt0 through M2 and F1, vg2 through M4 and F2) had
       no stability result; by hand their margins are near 55 degrees.
     - medium, not settled by hand
     - None needed if the margin holds; Cc1 and Cc2 tie each follower's gate
       to its source.
     - ``make loop-step``: a 20 mV supply step with a 5 ns edge and a 5 ns
       time step, counting swings of vt0, out, nd2, nd4, vg2, vbp and ncl2 at
       tt, ss_cold and ff_hot (``runs/loop_step.txt``).
     - covered
   * - R16
     - 211 of the 232 transistors of the extracted top cell had L of 20 or
       30 um, beyond the 10 um to which the kit's models are stated valid;
       one 6 um by 20 um NMOS gives VT0 6 % below two 6 um by 10 um units in
       series.
     - high
     - Every long device is a series stack of units of at most 10 um by
       10 um with one gate; the gm/ID reference device is M1's stack; the
       design script states every size in units and stacks.
     - ``tests/test_device_range.py`` checks every device of the leaf
       netlists, ``spice/lacvt.spice`` and the benches;
       ``tests/test_arrays.py`` refuses a longer unit in the drawing; the
       design script raises on one (``tests/test_uicm_design.py``); the gm/ID
       extraction has a stack case (``tests/test_gmid.py``); every locked row
       met on the extracted top cell (``make check``).
     - covered
   * - R17
     - The clamp diode stacks Dn1 and Dn2 carried 74 nA at ss_cold, hidden
       because the bias bench added each to its clamp device.
     - high
     - The bias bench prints every path from vdd to vss on its own, from a
       transient; the clamp branches use 7.2 um mirror units and every path
       is sized for the floor at its own worst point.
     - ``branch_min`` at every corner and at 0, 27 and 85 C (smallest
       104.8 nA, F1 at ss_cold and 0 C, CI run of 902d259); tests of ``scripts/figures.py`` with a known answer, both
       orders and garbled input; design notes, "Branches under the floor and
       the power target".
     - covered
   * - R18
     - At ff, 1.32 V and 85 C the start-up fed 11.8 nA into an off device and
       Msu leaked 1.3 nA.
     - medium
     - Mdn and Msu are three 0.3 um by 10 um units in series (W/L 0.01), and
       Pch a twentieth of a mirror unit so that the narrow Mdn still holds Cs
       empty on a slow ramp; the bias bench prints every start-up device and
       the current limit Mal.
     - Project row ``startup_leak`` (at most 1 nA) at every corner and at 0,
       27 and 85 C (largest 0.49 nA, Pch at ff_hot and 85 C, CI run of 902d259); the settling rows after 10 us, 1 ms
       and 10 ms ramps and after a dip to 0.6 V.
     - covered
   * - R21
     - No integrator's views: no symbol, pins inside the cell, no abstract.
     - medium
     - vdd, vss and out are pins on the top cell's edge on Metal3, the
       drawing script writes the LEF abstract ``build/lef/lacvt.lef``, the
       xschem symbol ``xschem/lacvt.sym`` netlists to the subcircuit of
       ``spice/lacvt.spice``, and the datasheet's "Placing the cell" gives the
       files, libraries, pins and a deck.
     - signoff's lef check in ``signoff/lacvt_top.toml`` (``make check``);
       tests/test_lacvt_symbol.py places the symbol in
       ``tests/cases/lacvt_place.sch``, netlists it with the kit's xschemrc
       and simulates the netlist.
     - covered
   * - R22
     - The drawn cell was 0.199 mm2, 19 % of it gates and MIM plates.
     - medium
     - Two-dimensional common-centroid blocks of unit devices with dummies,
       stacks sharing their inner nodes, and the MIM capacitors over the
       transistor arrays.
     - Goal ``lacvt.area_um2`` at most 80,000 in ``signoff/lacvt_top.toml``:
       46,135 um2 (CI run of 902d259).
     - covered
   * - R23
     - The crossings, loop steps and dip depths were older than the circuit.
     - low
     - Every record is made again after the last change to the circuit, and
       each names the commit of its circuit.
     - ``runs/crossings.txt``, ``runs/loop_step.txt``,
       ``runs/dip_depths.txt``, ``runs/adc_reconnect.txt``,
       ``runs/mismatch_200.txt``, ``runs/mismatch_budget.rst``,
       ``runs/loop_factor.txt`` and the datasheet runs, all at 4fd9879, and
       ``runs/kit_uicm.rst`` on M1's stack.
     - covered
   * - R25
     - A ratio finger set for the error row alone made the model row miss.
     - high
     - M4t is set first for a drift of the relative error of at most 0.35 %
       from 0 to 85 C at tt, then for the error row: 8 um.
     - The model row and the error row in one CI run (``make check``);
       design notes, "Ratio finger set for the drift".
     - covered
   * - R19
     - The model's out is an ideal source, so a discharged 2 pF switched onto
       it charges in 19 ns with no dip, where the transistors dip and take
       microseconds.
     - medium
     - Out through the follower's output stage: the pair's gm steering the
       tail current, a mirror pole, and the cap on out, each read from an ac
       run of the buffer; out falls to zero and the supply current to the
       leakage below vstart, the transistors' start supply on the slow sweep.
     - Project rows ``model_reconnect_dip`` and ``model_reconnect_recovery``
       (within 30 %) and ``model_below_start`` (out at most 5 mV at 0.6 V) at
       tt in ``signoff/lacvt.toml`` (0.2 %, 8.9 % and 0.0 mV, CI run of
       20564d4); tests/test_model_va.py for the slew,
       the mirror delay and the edge; design notes, "Model reconnect with the
       mirror pole read from out".
     - covered
   * - R20
     - Model cards only at tt, with unclear units.
     - low
     - The model bench writes one card a corner in SI units, and ``make
       model-cards`` fits tt, ss_cold and ff_hot on the extracted leaves and
       writes ``model/lacvt_cards.lib``; the datasheet gives the unit of
       every parameter.
     - ``make model-cards`` on a fresh clone (``runs/model_cards.txt``);
       tests/test_model_bench.py checks that a card holds every parameter of
       the model file.
     - covered
   * - R24
     - Both monitors cannot share the 3 uW row.
     - high
     - The PMOS monitor is its own cell lacvtp with its own configuration
       ``signoff/lacvtp.toml``, and the dual cell lacvt2 has rows of its own.
     - Row ``power_p`` at tt: 2.63 uW (signoff run at 085789a, extracted leaves).
       lacvt alone meets 3 uW and the 2.0 uW target (1.96 uW, CI run of
       902d259). lacvt2 is not built yet and stays in ``signoff/pending``.
     - covered
   * - R26
     - A turned-over NMOS core does not fit 1.08 V.
     - high
     - M2p is diode-connected, so g1 sits \|VT0p\| below vdd with no follower
       lift.
     - Row ``error_p`` at ss_cold and 1.08 V: +0.87 %, -0.64 % and -1.12 % at
       0, 27 and 85 C (signoff run at 085789a, extracted leaves). The biasp
       bench prints the headroom of a ratio copy above its saturation voltage,
       at least 239 mV at ss_cold and 0 C (signoff run of
       ``signoff/lacvtp_schematic.toml`` at 085789a).
     - covered
   * - R27
     - The PMOS monitor's NMOS mirror moves with the corner.
     - high
     - Every ratio copy has an NMOS cascode of one size (Kn2 diode-connected
       under M2p, Kn4, Knc1a/b, Knc2a/b and Kn14 with their gates on g1), so
       every copy's drain sits at g1 - VGS(Kn).
     - The vt0p bench prints ``copy_drain_spread_mv`` at every corner and
       point: 1.6 to 3.0 mV, the cell 2 copy highest (signoff run at
       085789a, extracted leaves).
     - covered
   * - R28
     - The PMOS output cannot use vt0_buffer.
     - medium
     - A buffer of its own, vt0p_buffer, with its NMOS mirror near if = 11
       and a tail of three copies of M13p (design notes, "Buffer mirror at
       if = 11 and a tail of three copies").
     - The vt0p bench prints ``buffer_offset_mv`` at every corner and point:
       -0.31 to -0.65 mV. Row ``buffer_phase_margin_p``: 68.5 to 72.1
       degrees (signoff run at 085789a, extracted leaves).
     - covered
   * - P1
     - With the clamp drains at high impedance the core loop of lacvtp has two
       low-frequency poles, and Cb on vbn cannot be the dominant pole (about
       5 degrees by hand).
     - high
     - PMOS diodes Dp1 and Dp2 of M14p's composition at if = 3 hold the clamp
       drains at low impedance, as Dn1 and Dn2 do in the NMOS core. The
       Miller capacitor offered as the alternative is not used.
     - Row ``core_phase_margin_p`` of the corep_loop bench at every corner:
       66.6 to 123 degrees (signoff run at 085789a, extracted leaves); design
       notes, "Core loop without clamp diodes". The diodes pass the
       amplifier's offset to vx2, so the amplifier, the diodes and the clamp
       copies were given four times their area (design notes, "Mismatch
       through the clamp diodes"): row ``mismatch_p`` 0.80 %.
     - covered
   * - P2
     - The start-up latch (Mdnp holding ncs at vdd, Nk holding nsu low)
       releases only if Mkp is at least about 17 squares.
     - medium
     - Nk is 0.15 um by 50 um and Mkp 10 um by 1 um, so the kick ends near the
       operating point.
     - Rows ``settling_p``, ``settling_slow_ramp_p``,
       ``startup_supply_dip_p`` and ``startup_leak_p`` at every corner
       (signoff run at 085789a, extracted leaves, and of
       ``signoff/lacvtp_schematic.toml`` for the start-up currents); design
       notes, "Start-up latch that stayed on".
     - covered
   * - P3
     - M12p's drain sits at \|VT0p\| while M13p's sits at vdd - \|VT0p\|, which
       moves the output by about 1 mV at ff and 85 C, more than the plan
       allowed.
     - low to medium
     - None to the circuit. A PMOS cascode under M12p did not pay (design
       notes, "Cascode under M12p"), and the error budget carries the term as
       a line of 1.2 mV.
     - Row ``error_p`` at every corner and point: -1.12 % to +0.91 %
       (signoff run at 085789a, extracted leaves); error budget, "PMOS
       monitor".
     - covered
   * - P4
     - Recovery from the 0.6 V dip needs a defined reset of Cs.
     - low
     - Mdis lets ncs follow vdd down when the supply falls.
     - Row ``startup_supply_dip_p`` at every corner, with out falling by
       25.4, 42.6 and 12.0 mV during the dip at tt, ss_cold and ff_hot
       (signoff run at 085789a, extracted leaves); ``make dip-depths-p``
       sweeps depth and length, and every run settles within 0.001 %
       (``runs/dip_depths_p.txt``).
     - covered
   * - P5
     - At the plan's sizes the buffer pair runs at if 5 to 15, not in weak
       inversion.
     - low
     - MB1 and MB2 are w=30u l=3u ng=3 and run near if = 0.55 at every
       corner.
     - The biasp bench prints the pair's gm/ID, 23.8 to 32.1 /V at every
       corner and at 0, 27 and 85 C (signoff run of
       ``signoff/lacvtp_schematic.toml`` at 085789a).
     - covered
   * - R29
     - About 0.86 nA of gate current on vbp, supplied only by the amplifier,
       moves out by -0.76 to -3.46 mV from ss 0 C to ff 85 C.
     - high
     - Equal static gate loads on both amplifier outputs (see R38); the budget
       counts gate current; lacvtp checked the same way.
     - The vt0 bench prints the clamp drain and amplifier branch differences;
       a project row on the clamp drain difference.
     - open
   * - R30
     - The ratio finger moves the error by 0.40 to 0.68 % per mV, so alone it
       cannot both centre the error and hold R25's drift bound.
     - high
     - R25 retired: the finger is set for the best error row, and the model
       takes its temperature dependence from the reference device.
     - The error rows at every corner on the extracted top; the model row and
       the cell 2 fault in one CI run.
     - open
   * - R31
     - The PMOS gm/ID peak lies at picoamperes at 0 C, where the kit's n is
       low; held to 1.2 nA the reference at ss 0 C moves by 2 %.
     - high
     - One plateau rule for both reference devices, then lacvtp's output ratio
       for the best error row.
     - The extraction's tests; the reference at nine points before and after;
       error_p at every corner.
     - open
   * - R32
     - A few devices hold 62 % of the variance and 5 % of the gate area, so
       uniform scaling to 0.5 % costs 4.3 times the area.
     - medium
     - Gate area allocated from the mismatch budget, after R29.
     - The mismatch rows and the 200-sample records of both cells.
     - open
   * - R33
     - Dummies only at row ends, cell 1 and cell 2 in separate bands, stacks
       side by side, M14p far from the generator.
     - medium
     - Full-length dummies on every side, both cells in one common-centroid
       block, stacks interleaved, M13p and M14p beside the generator.
     - The layout pictures and the arrays' tests; the mismatch and error rows
       on the extracted top.
     - open
   * - R34
     - Both monitors on one supply draw 4.60 uW at tt against the dual cell's
       4 uW.
     - medium
     - lacvtp at 2.0 uW at tt; lacvt2's power row at 4 uW; power over corners
       in the datasheet.
     - The power rows of lacvtp and lacvt2; the branch floor at every corner.
     - open
   * - R35
     - After a 10 us ramp with the switch open out overshoots by 48 % on both
       cells, and lacvtp states no start-up row.
     - medium
     - Start-up time and overshoot at both load ends for both cells as rows,
       with the overshoot reduced where the kick allows.
     - The vt0 and vt0p benches at 50 fF and 2 pF at every corner.
     - open
   * - R36
     - The LEF abstract leaves Metal4 and TopMetal2 open over parts of the
       core, states no halo and gives out no antenna data.
     - medium
     - Obstructions over the whole cell on every layer it uses or shields, a
       stated halo and antenna data on out.
     - signoff's lef check; a test that reads the LEF.
     - open
   * - R37
     - CI ran the locked rows on the extracted leaves and again on the
       extracted top, and took 68 min on 8 cores.
     - medium
     - Each row once, on the most complete netlist that holds it; .ci/run
       prints each configuration's time.
     - .ci/run's time on a clean clone (87 min 11 s for 109c5f0).
     - open
   * - R38
     - Dummy stacks biased like the vbp stacks would draw about 1.2 uA more
       and break the 3 uW row.
     - high
     - Gate-area replicas on na as a few long series strings at the branch
       floor, and a copy of Msu from na.
     - The clamp drain row at ss_cold, tt and ff_hot at 0 and 85 C; the power
       rows.
     - open
   * - R39
     - With a PTAT level term alone the model misses the reference device's
       departure from the UICM, 0.97 % at 85 C.
     - high
     - The model adds the reference device's own departure at each
       temperature, checked on the landed circuit first.
     - The model row in CI; a recorded check of the new form at tt 0, 27 and
       85 C.
     - open
   * - R40
     - The area-optimal allocation for 0.5 % needs 80,000 to 98,500 um^2 for
       lacvt alone.
     - medium
     - Aim 0.75 % for each output within the area rows, M4 kept, the leakage
       balance first.
     - The mismatch rows and 200-sample records of both cells; signoff's area
       figures.
     - open
   * - R41
     - Once the design is centred the cell 2 fault moves the model by only
       0.43 % and an M2 finger the error by about 1.4 %.
     - medium
     - Each fault sized against its row on the centred design, with its
       predicted miss.
     - The faults check of each configuration.
     - open
   * - R42
     - lacvt2 at every corner and point in CI would bring CI to an estimated
       55 to 65 minutes.
     - medium
     - In CI lacvt2 keeps power, crosstalk and error at tt and one start-up;
       its corners are a recorded make target.
     - .ci/run's time on a clean clone.
     - open

Lesser points of the same review are settled in the files they name. M4t is
called a ratio finger, because the IP has no trim. The comment on Kb gives
Mb's drain as simulated (0.16 V at ff_hot, 85 C). Pch, which the comment
called a twelfth of a unit, is now a twentieth, so that the narrow Mdn holds
Cs empty on a slow ramp (design notes, "Start-up on a slow ramp with a narrow
Mdn"). The layout guide gives the ratio finger at the schematic's 8 um. The
model bench prints tau, with a test. The schematic names its amplifier as
the pseudo-differential common-source amplifier, and the design script
carries only the balanced core. The error budget's UICM line is closed
through the ratio finger, as the error budget says.

The review of lacvtp found no fault in the loop polarity and its single
non-zero operating point, the headroom of every path at ss and 1.08 V and at
ff and 1.32 V, the equal copy drains (1.6 mV), the branch floor, the power,
and the mismatch estimate of 0.74 % at tt from the core.
