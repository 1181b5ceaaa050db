Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported only faults they
could show. A second review of the plan and the specification added case S1.
The move to the balanced core was reviewed in the same way (R11 to R15), and
the core as first built was reviewed once more from the specification and a
description of its devices (N1 to N4). That last review began after the first
balanced netlist had been simulated, so N1 was also found by the psrr bench.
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
     - The bias bench prints branch_min_na from the schematic, because
       device currents cannot be probed in an extracted netlist; the project
       row ``branch_min`` of ``signoff/lacvt_schematic.toml`` holds it at 100 nA or more at every corner and at 0 C and 85 C
       (smallest 117 nA at ff_hot, 85 C, in D2; see N2).
     - covered
   * - R6
     - The buffer must recover after the ADC reconnects a discharged 2 pF
       capacitor, and stay stable with the switch open (about 50 fF).
     - medium
     - Tail of two mirror units (0.3 uA), set by the power limit. Its slew
       rate is 0.15 V/us, so recovery takes microseconds. The plan's figure of
       0.26 V/ms was a unit slip: the four-unit tail gave 0.26 V/us.
     - buffer_loop at 50 fF with at least 45 degrees (project row
       ``buffer_light_load``, 65.6 degrees at tt); the run with a discharged
       2 pF cap_cmim switched in is ``make adc-reconnect``
       (``runs/adc_reconnect.txt``).
     - covered
   * - R7
     - A model fitted to the same netlist follows a self-cascode fault and
       cannot catch it.
     - medium
     - VT0(T) and KT come from the gm/ID reference device, and only e, S and
       Vos from the circuit at 27 C.
     - The fault ``self_cascode_units`` in ``signoff/lacvt.toml`` draws M4
       one unit finger short. The model bench then gives 0.975 % at 85 C and
       1.08 V against 0.400 % on the clean circuit, and the fault fails
       spec:model (CI run of fe3fdf3).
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
       +0.16 to +0.73 mV, largest at ff_hot, 85 C (``signoff run``).
     - covered
   * - R12
     - One amplifier cannot hold both drain pairs, and like followers leave
       the top drains 99 to 130 mV apart, -2.5 % to -6.7 % of output.
     - high
     - The top drains are made equal by cascodes K2 and K4 with one gate on
       nd2, both carrying one mirror branch, instead of by follower sizing;
       the amplifier holds the clamp drains.
     - The vt0 bench prints top_drain_mv and clamp_drain_mv: within 0.83 mV
       and 0.41 mV at every corner and point (``signoff run``); the error row.
     - covered
   * - R13
     - With follower-lifted compared nodes the amplifier would need a tailed
       pair, against the specification.
     - medium
     - The pseudo-differential common-source amplifier compares the clamp
       drains, which sit near VT0 (0.13 to 0.23 V), so its grounded-source
       inputs run near if = 3.
     - The amplifier branch currents in the bias bench (branch_min row);
       core_loop margin 70 to 77 degrees (``signoff run``).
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
       -52 dB at the worst corner now (``signoff run``).
     - covered
   * - N2
     - D2 is a diode at vg2, only 1.7 phi_t above ground at ff and 85 C, so
       four fingers carry about 86 to 99 nA, under the branch rule.
     - low
     - D2 has five fingers.
     - branch_min row: 97 nA with four fingers, 117 nA with five at ff_hot,
       85 C (``signoff run``).
     - covered
   * - N3
     - After a dip that stops the core, Cs may stay charged a threshold above
       the bottom of the dip, so the kick may not re-arm on the return.
     - medium, not settled by hand
     - The kick latches on nsu, so any current from Pk re-arms it once vt0 is
       low; Mdis still drains Cs when vdd falls a threshold below it.
     - startup_supply_dip row (0.6 V, 100 us) at every corner; ``make
       dip-depths`` sweeps 0.3 to 0.7 V for 100 us and 1 ms at ss_cold and
       ff_hot (``runs/dip_depths.txt``).
     - covered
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
