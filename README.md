# lacvt

lacvt is an always-on NMOS threshold-voltage monitor for IHP SG13G2. Its
buffered output equals the zero-bias threshold voltage VT0 of a sg13_lv NMOS,
as defined by the unified current-control model (UICM), and drives the 2 pF
sampling capacitor of a housekeeping ADC. It runs from 1.08 V to 1.32 V over
0 C to 85 C, draws 1.96 uW at 1.2 V and 27 C (extracted leaves, sign-off
run in the Results table), and contains no resistor, trim or external bias.
The drawn monitor is 176.5 um by 261.4 um (0.046 mm^2, lvs area figure of the
CI run below), and every transistor is built from units of at most 10 um by
10 um, inside the kit's model range.

The core is the balanced monitor. Two self-cascode cells are clamped at one
intermediate voltage VX: cell 1 (M1 in triode with its source grounded, M2 on
top) works in moderate inversion, cell 2 (M3, M4) in weak inversion, and an
integer-ratio PMOS mirror feeds both cells from one unit current.
The loop settles where both cells' PTAT voltages agree, which puts M1 at
forward inversion level 3, so its gate sits at VT0. Source followers lift the
drains of M2 and M4, and two cascodes with one gate hold those drains equal,
so the drain-induced threshold shift of sg13_lv cancels between the cells. A
pseudo-differential common-source amplifier holds the clamp drains equal, and
a latched start-up kicks the loop at power-up and after a supply dip of
100 us or longer, without static current. A PMOS-input follower with its
wells on the common source buffers vt0 into the load.

```
              vt0_core                                        vt0_buffer
 +-------------------------------------------------+  vbp  +---------------------+
 | PMOS mirror on vbp, 6u/10u units, 3 in series   |------>| MB5 tail (3 units)  |
 | cell 1: M1 (2 fingers) under M2 (6), K2, F1     |  vt0  | MB1 (inp) MB2 (inn) |--+-- out
 | cell 2: M3 (12) under M4 (57 + ratio), K4, F2   |------>| MB3/MB4 mirror      |  |
 | clamp Mc1/Mc2 (6 each), diode loads Dn1/Dn2     |       +---------------------+  = 2 pF
 | amplifier Ma/Mb, Ka/Kb, Pa/Pb; Cb on vbp (3 MIM)|           inn tied to out      |
 | start-up Pk, Mk, Mdn, Msu, Cs (no static current)|
 +-------------------------------------------------+
  NMOS unit finger 6 um by 10 um, two in series; the gm/ID reference device is M1's stack
```

lacvtp is the PMOS monitor, a cell of its own beside lacvt. Its buffered
output equals |VT0| of a sg13_lv PMOS, by the same gm/ID definition, and
drives the same 2 pF load. Its core is the balanced core turned over. In
each cell the device under the triode device is diode-connected (M2p, M4p),
so the cells fit 1.08 V without a follower lift. An NMOS mirror sinks one unit current from every branch, and cascodes
hold every ratio copy at one drain level. PMOS diodes keep the clamp drains at
low impedance, and the follower vt0p_buffer has a PMOS pair in weak
inversion. lacvtp draws 2.63 uW at 1.2 V and 27 C, and its output is within
-1.12 % to +0.91 % of its reference at every corner, 0 to 85 C and 1.08 to
1.32 V, on the extracted leaves and on the extracted top cell (`signoff run`
of `signoff/lacvtp.toml` and `signoff/lacvtp_top.toml` at 085789a). It is
drawn (171.9 um by 293.7 um, 50 490 um^2) with a LEF abstract
(`build/lef/lacvtp.lef`) and the symbol `xschem/lacvtp.sym`, and it has no
Verilog-A model yet. The datasheet's section "PMOS monitor lacvtp" gives its
ports and characteristics.

## Results

The datasheet, `doc/datasheet.rst`, is the user guide: ports, use, the
electrical characteristics with their sources and runs, the curves, placing
the cell (symbol, netlists, kit libraries, LEF pins and a deck to copy), the
Verilog-A model and the layout.

Every row below is from the `make check` that `.ci/run` made on a clean clone
of 20564d4 beside the checkout, with an empty HOME (36 min 28 s on 8 cores,
every configuration SIGNOFF PASS, the locked limits compared); it runs
`signoff run` on each configuration in `signoff/`. The circuit has not
changed since 902d259, and the rows that earlier runs on 902d259 and 54befeb
also gave came out the same.
Corners: tt at 1.2 V and 27 C, ss_cold at 1.08 V and 0 C, ff_hot at 1.32 V
and 85 C, with the temperature, supply, ramp and load points each row names.
The Source column says what was simulated: "extracted top" is the Magic
extraction of the drawn `lacvt` cell (`signoff/lacvt_top.toml`), "extracted
leaves" the extractions of the drawn `vt0_core` and `vt0_buffer` joined by
`spice/lacvt.spice` (`signoff/lacvt.toml`), "schematic" the xschem netlists
(`signoff/lacvt_schematic.toml`, for the rows that read device currents,
which an extracted netlist cannot give), and "model" the Verilog-A model
`model/lacvt.va` against the extracted leaves. The specification's rows on
extracted layout (error, line sensitivity, supply rejection at 1 kHz,
settling) are judged on both extractions; the table gives the top cell's.

| Row | Limit | Worst | Where | Range | Source | Status |
|---|---|---|---|---|---|---|
| Output minus reference VT0, tt alone | -2 to 2 % | 1.10 % | tt | | extracted leaves | met |
| Output minus reference VT0, without mismatch | -2 to 2 % | 1.36 % | ss_cold 85 C 1.32 V | -0.53 to 1.36 % | extracted top | met |
| Same, stretch | -1 to 1 % | 1.36 % | ss_cold 85 C 1.32 V | 10 of 18 points outside | extracted top | missed, on `signoff/pending` |
| Mismatch sigma over mean, 30 samples | at most 1.5 % | 0.98 % | tt | | extracted leaves | met |
| Line sensitivity, 1.08 to 1.32 V | at most 10 mV/V | 0.642 mV/V | ff_hot | 0.044 to 0.642 | extracted top | met |
| Supply rejection at 1 kHz | at most -30 dB | -51.6 dB | ff_hot | -54.1 to -51.6 | extracted top | met |
| Supply rejection at 100 kHz, stretch | at most -25 dB | -40.2 dB | ff_hot | -41.2 to -40.2 | extracted leaves | met |
| Supply power, 1.2 V and 27 C | at most 3 uW | 1.96 uW | tt | | extracted leaves | met |
| Supply power, 1.2 V and 27 C (project target) | at most 2.0 uW | 1.96 uW | tt | | extracted leaves | met |
| Settling 5 ms after a 10 us ramp | at most 1 % | 0 % | every corner | | extracted top | met |
| Buffer phase margin into 2 pF | at least 55 deg | 80.2 deg | tt | 80.2 to 81.4 | extracted leaves | met |
| Core loop phase margin | at least 45 deg | 78.6 deg | ss_cold | 78.6 to 85.9 | extracted leaves | met |
| Verilog-A model against the transistors, 0 to 85 C | at most 0.5 % | 0.229 % | tt | | model | met |
| Model against the transistors, ADC reconnect dip (project) | within 30 % | 0.2 % | tt | | model | met |
| Model against the transistors, ADC reconnect recovery (project) | within 30 % | 8.9 % | tt | | model | met |
| Model output at a 0.6 V supply, below its start edge (project) | at most 5 mV | 0.0 mV | tt | | model | met |
| Buffer phase margin at 50 fF (project) | at least 45 deg | 64.3 deg | ss_cold | 64.3 to 68.5 | extracted leaves | met |
| Settling after 1 ms and 10 ms ramps (project) | at most 1 % | 0 % | every corner | | extracted leaves | met |
| Settling after a 100 us dip to 0.6 V (project) | at most 1 % | 0 % | every corner | | extracted leaves | met |
| Smallest path current, 0, 27 and 85 C (project) | at least 100 nA | 104.8 nA | ss_cold 0 C (F1) | 104.8 to 112.0 | schematic | met |
| Largest start-up current once settled, 0, 27 and 85 C (project) | at most 1 nA | 0.49 nA | ff_hot 85 C (Pch) | 0.012 to 0.49 | schematic | met |
| Buffer tail headroom at 1.08 V (project) | at least 100 mV | 314 mV | ss_cold | 314 to 563 | schematic | met |
| Core alone, vt0 minus reference (project) | -2 to 2 % | 1.36 % | ss_cold 85 C 1.32 V | 0.18 to 1.36 % | extracted core | met |
| Buffer alone, phase margin into 2 pF (project) | at least 55 deg | 79.1 deg | ff_hot | 79.1 to 79.9 | extracted buffer | met |
| Top cell area (goal) | at most 80 000 um^2 | 46 135 um^2 | | | layout | met |
| LEF abstract, pins on the cell's edge | signoff's lef check | 3 of 3 items | | | layout | met |

The planted faults fail their rows in the same run: one M2 finger missing in
each unit of the stack fails function_tt (12.8 %), the start-up capacitor on
the wrong node fails settling (no live output at tt and ss_cold), M4 one unit
finger short fails the model row (0.730 %), and the buffer pair's well tied
to vdd fails lvs.

The ratio finger of M4 (8 um) is set first so that the relative error drifts
by at most 0.35 % from 0 to 85 C at tt, which the model row needs, and only
then for the error row. That puts the error near +1.1 % at tt and +1.3 % at
ss_cold, inside the 2 % row but outside its 1 % stretch (design notes,
"Ratio finger set for the drift").

![Error against temperature](doc/datasheet_error.png)

`make plots` draws this plot and the other datasheet curves
(`scripts/datasheet_plots.py`) from the last `make check`, from
`make datasheet-runs` and from the mismatch record.

The 200-sample mismatch record gives a sigma of 1.03 % of the output (2.22 mV)
on the extracted leaves (`make mismatch-200`), against the 1.5 % limit and
the 0.75 % that the design aimed at (design notes, "Mismatch after the
tape-out changes"). When the ADC switches a discharged 2 pF capacitor onto
out, the output is back within 1 % of its final value after 2.3 us at tt,
2.9 us at ss_cold and 1.9 us at ff_hot (`make adc-reconnect`, schematic). The
records of the range crossings, loop steps, dip depths, ADC reconnect,
200-sample mismatch and datasheet runs under `runs/` were made on the circuit
at 4fd9879, the circuit of 902d259.

## Use

| Command | What it does |
|---|---|
| `make` | Builds `build/venv`, netlists and draws the leaf cells and runs the vt0 bench on their extractions at the typical corner, printing the output, the reference VT0 and the error |
| `make layout` | Draws the leaves and top cells of lacvt and lacvtp into `build/gds` and writes the LEF abstract of each top cell |
| `make check` | Runs the tests, draws the layout, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make model` | Compiles the Verilog-A model with OpenVAF into `build/model/lacvt.osdi` |
| `make model-cards` | Fits the model at tt, ss_cold and ff_hot on the extracted leaves and writes one card a corner in SI units to `model/lacvt_cards.lib`, with the record `runs/model_cards.txt` |
| `signoff sim signoff/lacvtp.toml vt0p --corner tt` | Runs the vt0p bench of lacvtp on its extracted leaves at the typical corner, printing the output, the PMOS reference VT0, the error, the power and the drain levels, and judges the rows it feeds |

Run `signoff sim` after `make netlist`, with `build/venv/bin` first on your
PATH, because the benches' post scripts import scipy. At tt it also runs the
30 mismatch samples of the mismatch row, which you can leave out with
`--samples 0`.

Runs made outside CI are make targets whose results are committed under
`runs/`:

| Target | Record |
|---|---|
| `make kit` | The kit's VT0, slope factor and ISQ against channel length at three corners |
| `make kit-uicm` | n and ISQ of M1's stack (two 6 um by 10 um units in series, two fingers each) at both cells' gate voltages against the gm/ID reference, at every corner and at 0, 27 and 85 C |
| `make mismatch-budget` | Output shift for a 1 mV VT step on every device, and the sigma from them |
| `make mismatch-200` | 200 fixed-seed mismatch samples of the vt0 bench at tt |
| `make loop-factor` | Output shift for a 1 mV VT step on M2 and on M1 (`scripts/shift_run.py`) |
| `make loop-step` | Swings of every local loop after a 20 mV supply step with a 5 ns edge, at tt, ss_cold and ff_hot |
| `make dip-depths` | Restart after supply dips to 0.3 to 0.7 V for 100 us and 1 ms at ss_cold and ff_hot |
| `make adc-reconnect` | Recovery after a discharged 2 pF cap_cmim is switched onto out through a kit NMOS switch |
| `make crossings` | The shortest benches at the range crossings: ss at 0 C and 1.08 V, ff at 85 C and 1.08 V, and passives against transistors |
| `make datasheet-runs` | Supply sweep, supply rejection sweep, start-up waveforms, output noise (an estimate from .noise) and output impedance on the extracted leaves at three corners (`runs/datasheet.toml`), into `build/datasheet`, with the record `runs/datasheet_runs.txt` |
| `make plots` | The datasheet plots in `doc/` from the last `make check`, the datasheet runs and the mismatch record |
| `make layout-pictures` | The layout pictures in `doc/` |
| `make mismatch-200p` | 200 fixed-seed mismatch samples of the lacvtp vt0p bench at tt (`runs/mismatch_200p.txt`) |
| `make crossings-p` | The shortest lacvtp benches at the range crossings, ss at 0 C and 1.08 V, ff at 85 C and 1.08 V, and passives against transistors (`runs/crossings_p.txt`) |
| `make adc-reconnect-p` | Recovery of lacvtp's out after a discharged 2 pF cap_cmim is switched onto it (`runs/adc_reconnect_p.txt`) |
| `make dip-depths-p` | Restart of lacvtp after supply dips to 0.3 to 0.7 V for 100 us and 1 ms at ss_cold and ff_hot (`runs/dip_depths_p.txt`) |

`build/venv/bin/python scripts/uicm_design.py --fingers 2,6,12,57 --ratio-width 8
--clamp-diode 22.8,10,6,8 --d1 3.9,10,1,2 --d2 25.8,10,4,2 --amplifier-input 19.8,10,4,8
--pc-units 2.4` gives the levels, loop factors, path currents and mismatch
estimate of the core as built, and `--if2 0.45 --if3 0.3` designs the sizes
from levels. `build/venv/bin/python scripts/uicm_design.py pmos` sizes
lacvtp in 6 um by 10 um PMOS units from its inversion levels and prints its
paths and supply current. The error budget, the
design review table and the design notes are in `doc/`.

## Tools

The project needs ngspice, OpenVAF, xschem, KLayout, Magic and netgen (both
called by `signoff`), the IHP SG13G2 PDK under `PDK_ROOT`,
Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`.
`signoff` is the project's sign-off: only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is on the pending
list, `signoff/pending`. The Makefile builds `build/venv` from `requirements.txt` on first use, so
`make` and `make check` work on a fresh clone; `.ci/run` installs the Debian
packages it needs and calls `make check`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells `vt0_core` and `vt0_buffer`, the symbols `lacvt.sym` and `lacvtp.sym` of the top cells for placing them, and the lacvtp leaves `vt0p_core` and `vt0p_buffer` |
| `spice/lacvt.spice` | Top level |
| `spice/lacvtp.spice` | Top level of lacvtp |
| `model/lacvt.va` | Verilog-A model for OpenVAF |
| `model/lacvt_cards.lib` | Model cards at tt, ss_cold and ff_hot, generated by `make model-cards` |
| `layout/` | `draw.py`, which draws both leaves and the top cell from the kit's PCells, `netlist.py`, which reads every device from the leaf netlists, `arrays.py`, the common-centroid arrangement of every block, `abstract.py`, which writes the LEF abstract, and `snapshot.py`, which makes the layout pictures |
| `benches/` | ngspice benches of the sign-off rows (lacvtp's end in `p.sp` or `p_loop.sp`), and the gm/ID reference devices `reference_device.spice` and `reference_device_p.spice` |
| `scripts/` | gm/ID reference extraction, bench figures, core design script, kit measurements, mismatch budget, recorded-run scripts |
| `signoff/` | Sign-off configurations (for lacvtp: `lacvtp.toml` on the extracted leaves, `lacvtp_top.toml` on the extracted top cell, `lacvtp_schematic.toml` for the device currents, `vt0p_core.toml` and `vt0p_buffer.toml` for the drawn leaves), the locked limits and the pending list |
| `tests/` | Unit tests, test cases and planted faults |
| `doc/` | Datasheet, layout guide, error budget, design review table and design notes |
| `runs/` | Recorded runs made outside CI, and `runs/records.toml`, the configuration they use |

`make layout` writes `build/gds/vt0_core.gds`, `build/gds/vt0_buffer.gds`,
`build/gds/lacvt.gds` and the LEF abstract `build/lef/lacvt.lef`, and for
lacvtp `build/gds/vt0p_core.gds`, `build/gds/vt0p_buffer.gds`,
`build/gds/lacvtp.gds` and `build/lef/lacvtp.lef`; the GDS is never
committed. `doc/layout.rst` gives the
floorplan, the arrangement of every matched array and the cell areas.
