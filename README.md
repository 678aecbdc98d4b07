# Redzo

Redzo is a resistive-bridge sensor front end for SKY130, for industrial pressure and
strain transmitters. A second-order continuous-time delta-sigma modulator at 1.024 MHz
converts the bridge's differential output over a 1 kHz band on two ranges, ±40 mV and
±160 mV. The first integrator takes its feedback from a return-to-zero 1-bit DAC, so every
bit has one rising and one falling DAC edge and edge asymmetry becomes a fixed gain term.
A 6-bit current-steering trim DAC at the first virtual ground cancels the input offset,
and a calibration block in SystemVerilog sets its code on each range by a binary search
over shorted inputs. A real-number SystemVerilog model of the modulator, with parameters
from block simulations at the same corner, carries the records too long for transistors:
the calibration and the spectrum. doc/datasheet.rst is the datasheet.

Every block is a transistor circuit on the sky130A kit, simulated in ngspice. The first
integrator (OTA1, the input resistors, the integrating capacitors, the RZ DAC switches and
their drivers, and the unit resistor array) is drawn in Magic from the kit's device
generators, and every bench that holds it simulates its extracted netlist. The other blocks
are schematics with junction areas and estimated wire loads. The calibration logic goes
through the kit's stock OpenROAD flow on sky130_fd_sc_hd.

`signoff` is the project's sign-off tool and must be on the PATH. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list in `signoff/pending`, which `make test` prints first.

```
 bridge                 vgp/vgn                  v1                  v2
 inp ──Rin 40k──┬──────────┬──[OTA1]──┬──R2──[OTA2]──┬──[StrongARM+SR]──q──┬──► dout
 inn ──Rin 40k──┤ Cint 23.6p└──fb─────┤   C2 + Rz    │        ▲            │
                │                                    │       clkc     [RZ control]◄── clk, rng
 trim[5:0]──►[trim DAC]    [RZ DAC: Rdac pair per range, switches to refp/refn/vcm]◄─┘
       ▲        │                  ▲
       │      [bias]◄── vcm    refp, refn, vcm
 [redzo_cal]◄── dout, clk; zero ──► input multiplexer (on chip, not in the IP)
```

## Results

All figures come from the `signoff run` of `bash .ci/run` in a fresh clone of commit
ba229ab with an empty HOME, on 2026-12-25. It exited 0 after 3021 s, and both
signoff/redzo.toml and signoff/redzo_int1.toml ended in SIGNOFF PASS. The run of 6ecb707
before it gave the same table. "Extracted" means the
extracted netlist of the drawn first integrator with the other blocks as schematics;
"schematic" means the block's own schematic. Corners are tt (1.8 V, 27 °C), ss (1.7 V,
-40 °C, res and cap high) and ff (1.9 V, 85 °C, res and cap low). Mismatch samples run at
tt. The noise figure is an estimate from .noise with the DAC held, because ngspice has no
periodic noise analysis. "Model" rows run the real-number model with parameters from the
block run at the same corner, and "logic" rows the calibration block in Icarus or through
the flow.

| Row | Limit | Worst, where (range over the runs) | Source |
|---|---|---|---|
| ota1_gain | ≥ 60 dB | 76.4 dB at ff (76.4 to 81.1) | extracted |
| ota1_ugf | ≥ 10 MHz | 12.7 MHz at ff (12.7 to 13.6) | extracted |
| ota1_pm | ≥ 55° | 64.9° at ff (64.9 to 83.2) | extracted |
| ota1_cm_pm | ≥ 55° | 79.5° at ss (79.5 to 84.0) | extracted |
| ota2_pm | ≥ 55° | 89.2° at ff (89.2 to 91.5) | schematic |
| ota2_cm_pm | ≥ 55° | 96.0° at ff (96.0 to 107.0) | schematic |
| bias_pm | ≥ 55° | 66.2° at ss (66.2 to 69.9) | schematic |
| bias_startup | ≤ 20 µs | 8.7 µs at ss (7.3 to 8.7) | schematic |
| function_typ | ≤ 2% | 0.13% at tt, ±160 mV (0.10 on ±40 mV) | extracted |
| supply_current | ≤ 0.8 mA | 0.415 mA at tt | extracted |
| recovered_error | ≤ 2% | 0.17% at ss, ±160 mV (0.02 to 0.17) | extracted |
| offset_trimmed | ≤ 0.3 mV | 0.024 mV at ff, ±160 mV | extracted |
| offset_sigma | ≤ 2.5 mV | 0.34 mV, tt, 8 samples, ±160 mV (0.26 on ±40 mV) | extracted |
| offset_trimmed_mismatch | ≤ 0.3 mV | 0.15 mV, tt, 8 samples a range | extracted |
| range_ratio | 3.96 to 4.04 | 3.992 to 4.003, tt, 16 samples, in both configurations | extracted |
| noise | ≤ 2.5 µVrms | 2.17 µVrms at ff, ±160 mV (1.56 to 2.17) | 6 s |
| model_agreement | ≤ 0.5% of full scale | 0.061% at tt, ±160 mV (0.045 on ±40 mV) | model against extracted |
| sndr (stretch) | ≥ 85 dB | 93.7 dB at tt, full-scale sine | model |
| calibration | ≤ 1 step | 1 step at tt, 148 of 150 landings on the nearest code | 677 s (2 runs), plus the block run and 75 calibrations in cocotb |
| reset_unknown | 0 | 0 | logic, Icarus |
| flow_drc, flow_antenna | 0 | 0 and 0 | logic, OpenROAD flow |
| setup_slack_slow, setup_slack_fast | ≥ 0 ns | 386.0 ns and 387.4 ns, 5% derate | logic, OpenROAD flow |
| hold_slack_slow, hold_slack_fast | ≥ 0 ns | 0.865 ns and 0.196 ns, 5% derate | logic, OpenROAD flow |
| fullscale_error (project) | ≤ 2% | 0.22% at ff, ±160 mV (0.01 to 0.22) | extracted |
| offset_injected (project) | ≤ 0.3 mV | 0.084 mV at ss, ±40 mV (0.019 to 0.084) | extracted |
| duty_error (project) | ≤ 2% | 0.32% at tt, ±160 mV, CLK low 49.9% | extracted |
| ota1_tail_margin (project) | ≥ 50 mV | 188 mV at ss | extracted |
| ota2_tail_margin (project) | ≥ 50 mV | 192 mV at ss | schematic |
| resistor_noise (project) | 0.9 to 1.1 | 1.00 at every corner | kit model |
| trim_step (project) | 0.2375 to 0.2625 mV | 0.251 to 0.258 mV | schematic |
| trim_dnl (project) | ≤ 0.2 LSB | 0.123 LSB, tt, 16 samples | schematic |
| trim_loop_pm (project) | ≥ 55° | 72.4° at ff | schematic |
| trim_startup (project) | ≤ 2% | 0.18% at ss | schematic |
| comp_delay (project) | ≤ 20 ns | 1.0 ns at ss | schematic |
| dac_pulse (project) | ≤ 0.5 ns | 0.34 ns at ss | schematic |
| dac_dead_time (project) | ≥ 0.05 ns | 0.069 ns at ff | schematic |

Every row above is met, and so are the trim span and zero, comparator sign, range gating
and DOUT rows not shown (see `build/signoff/redzo/spec/table.md` after a run, or the
datasheet). `signoff/pending` is empty. The figures of the rows that were built before
this run are the same, to every printed digit, as in the CI runs of 38082a8 and 3255edf.

The modulator at tt, from the function bench of that run:

| Range | Trim code | Worst error of -0.75, -0.5, +0.5, +0.75 of full scale | Supply current |
|---|---|---|---|
| ±40 mV | 32 | 0.10% | 0.414 mA |
| ±160 mV | 32 | 0.13% | 0.415 mA |

## Drawn core

![redzo_int1](doc/redzo_int1.png)

The first integrator is 491.4 µm by 267.0 µm, 131,200 µm² (redzo_int1.area_um2 of the same
run). It passes DRC with no error in KLayout's deck and in Magic's full rules, and netgen
matches it to circuits/redzo_int1.spice. Antenna and density rules are not run by
`signoff`. The picture is made by `make doc/redzo_int1.png` (layout/png.py).

`layout/redzo_int1.tcl` sources one script a part, places the parts left to right between
a vcm line and the vss rail below and the vdd rail above, and wires them with straight
paint and vias. Every port is a labelled piece of metal on the core's edge, and the two
amplifier nets that the ota1 bench probes (xota_tail, xota_cmctl) are labelled too.

| Part | Script | Size | Matching |
|---|---|---|---|
| Resistor array, RZ switches and drivers | layout/redzo_rzdac.tcl | 104.4 × 192.2 µm | 22 bars of the 40 kΩ unit with a dummy at each end; each Rdac pair shares its centroid. The two Rin bars sit one bar pitch apart about the array's centre, since two single bars in a row cannot share one. One guard ring round the array, one round the switches. |
| Integrating capacitors | layout/redzo_cint.tcl | 131.0 × 239.0 µm | 13 units of 30 µm a side per side in four columns ordered A B B A. |
| OTA1 | layout/redzo_ota1.tcl | 228.0 × 182.0 µm | Input pair as 32 fingers in common centroid with a dummy at each end and a guard ring; loads interdigitated by finger pairs. |

## Use

The commands below do all the set-up on a fresh Debian machine with the sky130A kit,
ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts and
`signoff` installed. `.ci/setup` makes a Python environment in build/venv with numpy (the
spectrum) and cocotb 2.1 (the calibration bench) from PyPI.

| Command | What it does |
|---|---|
| `make sim` | Runs the modulator at typical on both ranges: the trim, then -0.75, -0.5, +0.5 and +0.75 of full scale, printing each run's density and recovered input. |
| `make layout` | Draws the first integrator into build/gds/redzo_int1.gds. |
| `make unit` | Runs the unit tests of the bench measurements, the decks' arithmetic, the logic benches' report readers and the spectrum. |
| `make test` | Runs `make unit`, draws the core, then runs `signoff run` on each configuration in `signoff/`. |
| `make plots` | Runs the ota1, noise, model_sndr, function and model benches at tt and draws the datasheet's curves into doc/ (doc/plots.py). |
| `make crossings` | Outside CI: each block's shortest bench at six crossings of the supply, temperature and process ranges, and the fullscale job at two, written to doc/crossings.rst. |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | in | bridge output, common mode about vdd/2 |
| refp, refn, vcm | in | 1.30 V, 0.50 V and 0.90 V |
| clk | in | 1.024 MHz, low for 50% ±0.1% of the period |
| rng | in | 0 for ±40 mV, 1 for ±160 mV |
| trim0..trim5 | in | trim code, offset binary, code 32 adds nothing |
| dout | out | bitstream, 1 for a positive input |

The DAC pulse lasts exactly the CLK-low time, so the converter's gain follows the clock's
duty cycle. A clock low for 49% of the period reads a 20 mV input 2% high. The 0.1%
tolerance costs 0.2% of gain, which takes the gain budget from 0.7% to 0.9% on both
ranges. The duty bench runs the modulator with CLK low for 49.9% of the period.

On chip the trim code comes from the calibration block (rtl/redzo_cal.sv), which searches
each range's code over shorted inputs in 49,536 clock cycles (48.4 ms); doc/datasheet.rst
gives the procedure. The transistor benches cannot run that long, so they take the code
from the density with shorted inputs: code = 32 - round(offset / 0.25 mV). The step is
0.251 to 0.258 mV over the corners, so where the trimmed residual exceeds half a step the
benches also run the neighbouring code on the residual's side and keep the smaller
residual, as the search's last bit would. The trim DAC's unit sources carry 3 nA, and its
gate loop settles it after power-up. When the modulator's measured window opens, 41.75 µs
after the supply ramp starts, its output at code 63 is within 0.18% of its operating point
at every corner (trim bench, schematic).

## Benches

Each bench is a plain ngspice deck in `bench/`, except the modulator benches, which
`bench/modulator.tcl` runs as separate transients (the trim run needs the offset measured
before it; the points after the trim run in parallel, one ngspice thread each), and the
model benches, which `bench/model.tcl` runs. Times are from the CI run of ba229ab on 8
cores: ngspice seconds summed over every run of a bench, read from the run folders' file
times for the decks and from each transient's own timer for the modulator and model
benches. Up to about 20 ngspice runs shared the 8 cores, so a transient that takes 105 s
alone took 200 to 600 s there. For model_sndr, reset and flow the time is the whole
command's.

| Bench | What it runs | Runs | ngspice time |
|---|---|---|---|
| ota1 | loop gain and A of OTA1 in its integrator, int2 as its load, both ranges | 3 corners | 12 s |
| ota2 | loop gain of OTA2 in its integrator, the comparator as its load | 3 corners | under 1 s |
| bias | V-to-I loop gain and start-up from a supply ramp | 3 corners | 6 s |
| dacratio | full-scale DAC currents of both ranges into held virtual grounds | 16 samples, in each configuration | 17 s in redzo.toml, 20 s in redzo_int1.toml |
| noise | .noise of bias, int1, trim DAC and int2 with the DAC held; one 40 kΩ unit against 4kTR | 3 corners, 2 ranges | 6 s |
| trim | transfer at codes 0, 31, 32, 33, 63, gate loop, start-up | 3 corners, 16 samples | 49 s |
| comp | decision time and sign at 1 mV | 3 corners | 32 s |
| rzctl | pulse width, dead time, range gating, DOUT | 3 corners | 28 s |
| offset | shorted input at code 32, then at the trimmed code | 16 samples | 5713 s (28 runs) |
| injected | as offset with a bridge offset of +3.1 mV or -2.6 mV | ss and ff, 2 ranges | 1832 s (8 runs) |
| modulator | trim, then ±Vfs/2 | 3 corners, 2 ranges | 9371 s (18 runs) |
| function | trim, then -0.75, -0.5, +0.5, +0.75 of Vfs | tt, 2 ranges | 6033 s (10 runs) |
| fullscale | trim, then +Vfs and -Vfs | ss and ff, 2 ranges | 3325 s (12 runs) |
| duty | as modulator with CLK low for 49.9% | tt, 2 ranges | 990 s (6 runs) |
| model | block run for the model's parameters; trim, then ±Vfs/2 and +Vfs on transistors and on the model | tt, 2 ranges | 2328 s (8 runs), plus 2 block runs |
| model_sndr | block run and .noise, then a full-scale sine of 2^18 cycles on the model and its spectrum | tt | 116 s |
| calibration | block run and both ranges' offsets at code 32 on transistors, then the search in cocotb on the model, 75 calibrations | tt | 677 s (2 runs), plus the block run and 75 calibrations in cocotb |
| reset | Icarus reset test of the calibration logic | once | 1 s |
| flow | stock OpenROAD flow on the calibration logic, then timing at each corner | once | 178 s |

A modulator transient covers a 10 µs supply ramp, 32 settling cycles and 256 measured
cycles. With the extracted core it takes about 105 s alone (the schematic took about 90 s
alone). The CI run of ba229ab took 50 minutes (3021 s), above the 30 we aim at and within
the 120-minute limit: 44 minutes for the rows of signoff/redzo.toml, 5 for its faults and
under a minute for signoff/redzo_int1.toml. Before the model and logic benches came in,
CI took 37 and 49 minutes (commits 38082a8 and 3255edf). Halving the settling cycles from
64 saved less than the extra devices of the extracted core cost: its input pair and loads
come out as one device a finger, 166 MOS in place of 45. The model and calibration benches
add ten transients and three block runs at tt.

Four planted faults run in CI, each a patch applied to a copy of the project:

| Patch | Kind | What it does | Caught by |
|---|---|---|---|
| tests/faults/trim_fixed_unit_swapped.patch | circuit | steers the trim DAC's fixed unit to the wrong side | trim_zero (0.25 mV at code 32) |
| tests/faults/trim_steering_swapped.patch | circuit, moves a model figure | swaps the trim DAC's steering gates, so the step that the model reads turns negative | calibration (63 steps) |
| tests/faults/cal_thresholds_swapped.patch | logic | swaps the two ranges' count thresholds | calibration (2 steps) |
| tests/faults/rdac40_unit_bypassed.patch | layout | leaves one Rdac40 unit out of its chain in the layout script | lvs of signoff/redzo_int1.toml, after `make layout` |

The crossings of `make crossings` (doc/crossings.rst) are the supply, temperature and
process corners that CI does not run: ss at -40 °C and 1.9 V, ff at 85 °C and 1.7 V, ss
transistors with low passives, ff transistors with high passives, and tt at -40 °C and
85 °C. The first run, on the schematic, found the trim DAC's gate loop at 51.5° with ss
transistors and low passives (doc/failures.rst). After that was mended, every row judged at
the crossings was met.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, redzo_mod is the top |
| rtl/ | the calibration logic |
| model/ | the real-number model of the modulator |
| flow/ | the OpenROAD flow's configuration and the calibration logic's constraints |
| layout/ | the Magic script of the drawn core and one script a part; png.py draws its picture |
| bench/ | ngspice decks, the modulator runner `modulator.tcl` and its measurements `measure.tcl`, the model runner `model.tcl` with its block deck and testbench tops, the cocotb calibration test, the spectrum, the reset and flow benches with their report readers `logic.tcl`, the crossings runner and its configuration |
| signoff/ | the two configurations, the copies of the specification's limits, and `pending` |
| tests/ | unit tests of the measurements and of the decks' arithmetic, their cases, and planted faults |
| doc/ | the datasheet and its curves (plots.py), design review, design failures, the crossings record, the layout picture |
