# lacvt

lacvt is an always-on NMOS threshold-voltage monitor for IHP SG13G2. Its
buffered output equals the zero-bias threshold voltage VT0 of a sg13_lv NMOS,
as defined by the unified current-control model (UICM), and drives the 2 pF
sampling capacitor of a housekeeping ADC. It runs from 1.08 V to 1.32 V over
0 C to 85 C and contains no resistor, trim or external bias.

A resistorless self-biased core holds the sense device M1 at forward inversion
level 3 with its source grounded, so its gate sits at VT0. A second NMOS (M2),
fed through an integer-ratio PMOS mirror, and a self-cascode (M5, M6) that
produces a PTAT voltage on M2's source set that level. A differential
amplifier holds the mirror drains equal, and a capacitor-coupled start-up
kicks the loop at power-up without static current. A PMOS-input follower with
its wells on the common source buffers vt0 into the load.

```
          vt0_core                                   vt0_buffer
 +---------------------------------------+  vbp  +--------------------+
 | M3 (6 units)  M4 (1)  M7 (1) on vbp   |------>| MB5 tail (2 units) |
 | M1 at if = 3, M2 and MF2 at vt0       |  vt0  | MB1 (inp) MB2 (inn)|--+-- out
 | M5/M6 self-cascode, MC6, MF6          |------>| MB3/MB4 mirror     |  |
 | amplifier M10..M13, start-up M8, M9   |       +--------------------+  = 2 pF
 +---------------------------------------+         inn tied to out      |
```

## Results

The table is the sign-off run's own (`signoff run signoff/lacvt.toml`, file
`spec/table.md` of its report), from the schematic with estimated wire loads;
no layout is drawn yet. Corners: tt at 1.2 V and 27 C, ss_cold at 1.08 V and
0 C, ff_hot at 1.32 V and 85 C, with the temperature and supply points each
row names. The error row misses at 85 C on the fast corner, the start-up after a
10 ms ramp fails at ff_hot, and both stay on the pending list; the model row has
no bench yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Buffered output minus reference VT0, typical corner alone | at least -2, at most 2 | -0.35636 | % | tt | -0.35636 | -0.35636 | met on the schematic |
| Buffered output minus reference VT0, without mismatch | at least -2, at most 2 | -4.2576 | % | ff_hot temp=85 vdd=1.32 | -4.2576 | 0.59206 | missed on the schematic |
| Buffered output minus reference VT0, stretch | at least -1, at most 1 | -4.2576 | % | ff_hot temp=85 vdd=1.32 | -4.2576 | 0.59206 | missed on the schematic (stretch) |
| Mismatch sigma of the buffered output over its mean, typical corner | at most 0.015 | 0.011046 |  | tt, sigma/mean of 30 samples | 0.011046 | 0.011046 | met on the schematic |
| Line sensitivity from 1.08 to 1.32 V | at most 10 | 0.6775 | mV/V | ss_cold | 0.39375 | 0.6775 | met on the schematic |
| Supply rejection at the buffered output, 1 kHz | at most -30 | -61.559 | dB | ss_cold | -63.426 | -61.559 | met on the schematic |
| Supply rejection at the buffered output, 100 kHz, stretch | at most -25 | -36.182 | dB | ss_cold | -36.699 | -36.182 | met on the schematic (stretch) |
| Supply power at 1.2 V and 27 C | at most 3 | 2.6917 | uW | tt | 2.6917 | 2.6917 | met on the schematic |
| Output error from its final value 5 ms after a 10 us supply ramp | at most 1 | 0 | % | tt | 0 | 0 | met on the schematic |
| Buffer phase margin into 2 pF | at least 55 | 84.681 | deg | tt | 84.681 | 85.444 | met on the schematic |
| Phase margin of the core loop around the mirror amplifier | at least 45 | 68.265 | deg | ss_cold | 68.265 | 72.544 | met on the schematic |
| Verilog-A model against the transistors from 0 to 85 C | at most 0.5 |  | % |  |  |  | not measured |
| Smallest branch current, so that leakage stays small at 85 C | at least 100 | 116.15 | nA | ff_hot temp=85 | 116.15 | 148.66 | met on the schematic |
| Buffer phase margin with the ADC switch open (50 fF) | at least 45 | 64.931 | deg | ss_cold cload=50f | 64.931 | 68.299 | met on the schematic |
| Output error from its final value 5 ms after a 1 ms or 10 ms supply ramp | at most 1 |  | % |  |  |  | not measured |

![Error against temperature](doc/error_vs_temperature.png)

The plot is made by `make plots` (`scripts/plot_error.py`) from the same run.

## Use

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells and runs the vt0 bench at the typical corner, printing the output, the reference VT0 and the error |
| `make check` | Runs the tests, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

Runs made outside CI are make targets whose results are committed under
`runs/`:

| Target | Record |
|---|---|
| `make kit` | The kit's VT0, slope factor and ISQ against channel length at three corners |
| `make loop-factor` | Output shift for a 1 mV VT step on M2 and on M1 (`scripts/shift_run.py`) |
| `make hot-corners` | vt0 at ff_hot and ss_cold with the temperature at 85 C |
| `make plots` | The error plot from the last sign-off run |

`python3 scripts/uicm_design.py` gives the sizes, loop factors and mismatch
estimate of the core from its inversion levels. The error budget, the design
review table and the design notes are in `doc/`.

## Tools

The project needs ngspice, xschem, the IHP SG13G2 PDK under `PDK_ROOT`,
Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`.
`signoff` is the project's sign-off: only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is on the pending
list, `signoff/pending`. `.ci/run` installs the Python packages into
`build/venv` and calls `make check`.

## Layout

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells `vt0_core` and `vt0_buffer` |
| `spice/lacvt.spice` | Top level |
| `benches/` | ngspice benches of the sign-off rows |
| `scripts/` | gm/ID reference extraction, bench figures, core design script, kit tables |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests, test cases and planted faults |
| `doc/` | Error budget, design review table and design notes |
| `runs/` | Recorded runs made outside CI |

No layout is drawn yet. When it is, `layout/draw.py` must place and route both
leaves in a `lacvt` top cell, which gets DRC and LVS against
`spice/lacvt.spice`, and the rows that ask for the extracted layout must run
on that cell's extraction, so that the wiring between the leaves (vt0, vbp,
the out to inn tie and the supplies) is part of what is signed off.
