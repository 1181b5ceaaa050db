Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported only faults they
could show. A second review of the plan and the specification added case S1.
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
     - vt0 at ff_hot and ss_cold with temp = 85, recorded in the error budget.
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
     - The vt0 bench prints branch_min_na; the project row ``branch_min``
       holds it at 100 nA or more at every corner and at 0 C and 85 C
       (smallest 116 nA at ff_hot, 85 C).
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
       2 pF cap_cmim switched in is not made yet.
     - open
   * - R7
     - A model fitted to the same netlist follows a self-cascode fault and
       cannot catch it.
     - medium
     - VT0(T) and KT come from the gm/ID reference device, and only e, S and
       Vos from the circuit at 27 C.
     - The self-cascode fault's own signoff run.
     - open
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
     - Not built yet: no layout exists.
     - open
