# lacvt

lacvt is an always-on NMOS threshold-voltage monitor for IHP SG13G2. Its
buffered output equals the zero-bias threshold voltage VT0 of a sg13_lv NMOS,
as defined by the unified current-control model (UICM), and drives the 2 pF
sampling capacitor of a housekeeping ADC. It runs from 1.08 V to 1.32 V over
0 C to 85 C, draws 2.2 uW at 1.2 V and 27 C (schematic, sign-off run in the
Results table), and contains no resistor, trim
or external bias.

The core is the balanced monitor. Two self-cascode cells are clamped at one
intermediate voltage VX: cell 1 (M1 in triode with its source grounded, M2 on
top) works in moderate inversion, cell 2 (M3, M4) in weak inversion, and an
integer-ratio PMOS mirror makes every branch current a multiple of one unit.
The loop settles where both cells' PTAT voltages agree, which puts M1 at
forward inversion level 3, so its gate sits at VT0. Source followers lift the
drains of M2 and M4, and two cascodes with one gate hold those drains equal,
so the drain-induced threshold shift of sg13_lv cancels between the cells. A
pseudo-differential common-source amplifier holds the clamp drains equal, and
a latched start-up kicks the loop at power-up and after a supply dip without
static current. A PMOS-input follower with its wells on the common source
buffers vt0 into the load.

```
              vt0_core                                        vt0_buffer
 +-------------------------------------------------+  vbp  +---------------------+
 | PMOS mirror, two 6u/30u units a branch on vbp   |------>| MB5 tail (4 units)  |
 | cell 1: M1 (2 fingers) under M2 (6), K2, F1     |  vt0  | MB1 (inp) MB2 (inn) |--+-- out
 | cell 2: M3 (12) under M4 (57 + trim), K4, F2    |------>| MB3/MB4 mirror      |  |
 | clamp Mc1/Mc2 (6 each), diode loads Dn1/Dn2     |       +---------------------+  = 2 pF
 | amplifier Ma/Mb, Ka/Kb, Pa/Pb; Cb on vbp        |           inn tied to out      |
 | start-up Pk, Mk, Mdn, Msu, Cs (no static current)|
 +-------------------------------------------------+
  NMOS unit finger 6 um by 20 um; the gm/ID reference device is M1's size
```

## Results

The table is the sign-off run's own (`signoff run signoff/lacvt.toml`, file
`spec/table.md` of its report). Every figure is from the schematic with
estimated wire loads, because no layout is drawn yet, and the model row has
no bench yet. Corners: tt at 1.2 V and 27 C, ss_cold at 1.08 V and 0 C,
ff_hot at 1.32 V and 85 C, with the temperature and supply points each row
names. The last five rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Buffered output minus reference VT0, typical corner alone | at least -2, at most 2 | 0.15631 | % | tt | 0.15631 | 0.15631 | met on the schematic |
| Buffered output minus reference VT0, without mismatch | at least -2, at most 2 | -0.66673 | % | ff_hot temp=85 vdd=1.08 | -0.66673 | 0.40959 | met on the schematic |
| Buffered output minus reference VT0, stretch | at least -1, at most 1 | -0.66673 | % | ff_hot temp=85 vdd=1.08 | -0.66673 | 0.40959 | met on the schematic (stretch) |
| Mismatch sigma of the buffered output over its mean, typical corner | at most 0.015 | 0.011946 |  | tt, sigma/mean of 30 samples | 0.011946 | 0.011946 | met on the schematic |
| Line sensitivity from 1.08 to 1.32 V | at most 10 | 0.8425 | mV/V | ff_hot | 0.074583 | 0.8425 | met on the schematic |
| Supply rejection at the buffered output, 1 kHz | at most -30 | -54.314 | dB | ss_cold | -65.555 | -54.314 | met on the schematic |
| Supply rejection at the buffered output, 100 kHz, stretch | at most -25 | -47.181 | dB | ss_cold | -47.927 | -47.181 | met on the schematic (stretch) |
| Supply power at 1.2 V and 27 C | at most 3 | 2.1775 | uW | tt | 2.1775 | 2.1775 | met on the schematic |
| Output error from its final value 5 ms after a 10 us supply ramp | at most 1 | 0 | % | tt | 0 | 0 | met on the schematic |
| Buffer phase margin into 2 pF | at least 55 | 84.805 | deg | tt | 84.805 | 85.69 | met on the schematic |
| Phase margin of the core loop around the mirror amplifier | at least 45 | 70.145 | deg | tt | 70.145 | 77.222 | met on the schematic |
| Verilog-A model against the transistors from 0 to 85 C | at most 0.5 |  | % |  |  |  | not measured |
| Smallest branch current, so that leakage stays small at 85 C | at least 100 | 117.29 | nA | ff_hot temp=85 | 117.29 | 138.87 | met on the schematic |
| Buffer phase margin with the ADC switch open (50 fF) | at least 45 | 65.293 | deg | ss_cold cload=50f | 65.293 | 69.505 | met on the schematic |
| Output error from its final value 5 ms after a 1 ms or 10 ms supply ramp | at most 1 | 0 | % | tt ramp=1m | 0 | 0 | met on the schematic |
| Output error from its final value 5 ms after a 100 us supply dip to 0.6 V | at most 1 | 0 | % | tt | 0 | 0 | met on the schematic |
| Buffer tail VSD above its saturation voltage at 1.08 V | at least 100 | 344.68 | mV | ss_cold vdd=1.08 | 344.68 | 585.21 | met on the schematic |

![Error against temperature](doc/error_vs_temperature.png)

The plot is made by `make plots` (`scripts/plot_error.py`) from the same run.

The buffer tail keeps 345 mV above its saturation voltage at 1.08 V on the
slow, cold corner, where the input pair runs at a gm/ID of 32 /V, in weak
inversion. When the ADC switches a discharged 2 pF capacitor onto out, the
output is back within 1 % of its final value after 1.7 us at tt, 2.1 us at
ss_cold and 1.4 us at ff_hot (`make adc-reconnect`, `runs/adc_reconnect.txt`).
The 200-sample mismatch record gives a sigma of 1.16 % of the output
(`make mismatch-200`), and the range crossings meet every row they run
(`make crossings`).

## Use

| Command | What it does |
|---|---|
| `make` | Builds `build/venv`, netlists the leaf cells and runs the vt0 bench at the typical corner, printing the output, the reference VT0 and the error |
| `make check` | Runs the tests, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

Runs made outside CI are make targets whose results are committed under
`runs/`:

| Target | Record |
|---|---|
| `make kit` | The kit's VT0, slope factor and ISQ against channel length at three corners |
| `make kit-uicm` | n and ISQ of one device of M1's size at both cells' gate voltages against the gm/ID reference, at every corner and at 0, 27 and 85 C |
| `make mismatch-budget` | Output shift for a 1 mV VT step on every device, and the sigma from them |
| `make mismatch-200` | 200 fixed-seed mismatch samples of the vt0 bench at tt |
| `make loop-factor` | Output shift for a 1 mV VT step on M2 and on M1 (`scripts/shift_run.py`) |
| `make loop-step` | Swings of every local loop after a 20 mV supply step with a 5 ns edge, at tt, ss_cold and ff_hot |
| `make dip-depths` | Restart after supply dips to 0.3 to 0.7 V for 100 us and 1 ms at ss_cold and ff_hot |
| `make adc-reconnect` | Recovery after a discharged 2 pF cap_cmim is switched onto out through a kit NMOS switch |
| `make crossings` | The shortest benches at the range crossings: ss at 0 C and 1.08 V, ff at 85 C and 1.08 V, and passives against transistors |
| `make plots` | The error plot from the last sign-off run |

`python3 scripts/uicm_design.py balanced --fingers 2,6,12,58` gives the levels,
loop factors and mismatch estimate of the core from its sizes, and
`--if2 0.45 --if3 0.3` designs the sizes from levels. The error budget, the
design review table and the design notes are in `doc/`.

## Tools

The project needs ngspice, xschem, the IHP SG13G2 PDK under `PDK_ROOT`,
Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`.
`signoff` is the project's sign-off: only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is on the pending
list, `signoff/pending`. The Makefile builds `build/venv` from `requirements.txt` on first use, so
`make` and `make check` work on a fresh clone; `.ci/run` installs the Debian
packages it needs and calls `make check`.

## Layout

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells `vt0_core` and `vt0_buffer` |
| `spice/lacvt.spice` | Top level |
| `benches/` | ngspice benches of the sign-off rows |
| `scripts/` | gm/ID reference extraction, bench figures, core design script, kit measurements, mismatch budget, recorded-run scripts |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests, test cases and planted faults |
| `doc/` | Error budget, design review table and design notes |
| `runs/` | Recorded runs made outside CI, and `runs/records.toml`, the configuration they use |

No layout is drawn yet. When it is, `layout/draw.py` must place and route both
leaves in a `lacvt` top cell, which gets DRC and LVS against
`spice/lacvt.spice`, and the rows that ask for the extracted layout must run
on that cell's extraction, so that the wiring between the leaves (vt0, vbp,
the out to inn tie and the supplies) is part of what is signed off.
