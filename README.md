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
646cffb with an empty HOME, on 2026-12-27, run alone on 8 cores. It exited 0 after
3,099 s (see Budget for the time), both signoff/redzo.toml and signoff/redzo_int1.toml
ended in SIGNOFF PASS, the lock matched and the four planted faults were caught. "Extracted" means the extracted
netlist of the drawn first integrator with the other blocks as schematics; "schematic"
means the block's own schematic. Corners are tt (1.8 V, 27 °C), ss (1.7 V, -40 °C, res
and cap high) and ff (1.9 V, 85 °C, res and cap low). Mismatch samples run at tt. At ss
and ff the modulator job trims with a bridge offset of +3.1 mV on ±160 mV and -2.6 mV on
±40 mV, so recovered_error, offset_trimmed and fullscale_error there are read with the
trim away from code 32 (codes 20 and 42). The noise figure is an estimate from .noise with
the DAC held, because ngspice has no periodic noise analysis. "Model" rows run the
real-number model with parameters from the block run at the same corner, and "logic" rows
the calibration block in Icarus or through the flow. Every modulator transient runs with
KLU, which passed the paired solver runs (see Solver settings).

A DC figure of one transient resolves what the loop repeats to. At +0.5 of full scale and
code 32, moving the input by 0.5 µV in six steps moved the recovered input by 12.1 µV at
ss on ±40 mV, 0.0 µV at ss on ±160 mV, 6.1 µV at ff on ±40 mV and 48.4 µV at ff on
±160 mV (paired solver runs of 78abbd7, reference solver, extracted; doc/solver.rst). So
recovered_error and fullscale_error resolve about 0.06% or better. Before the loop's
mends the same runs moved by up to 96.9 µV at ff.

| Row | Limit | Worst, where (range over the runs) | Source |
|---|---|---|---|
| ota1_gain | ≥ 60 dB | 77.8 dB at ff (77.8 to 81.2) | extracted |
| ota1_ugf | ≥ 10 MHz | 15.5 MHz at ss (15.5 to 17.4) | extracted |
| ota1_pm | ≥ 55° | 70.2° at ff (70.2 to 85.6) | extracted |
| ota1_cm_pm | ≥ 55° | 79.3° at ss (79.3 to 81.9) | extracted |
| ota2_pm | ≥ 55° | 77.4° at tt (77.4 to 78.3) | schematic |
| ota2_cm_pm | ≥ 55° | 96.1° at ff (96.1 to 107.2) | schematic |
| bias_pm | ≥ 55° | 66.8° at ss (66.8 to 70.6) | schematic |
| bias_startup | ≤ 20 µs | 8.7 µs at ss (7.3 to 8.7) | schematic |
| function_typ | ≤ 2% | 0.11% at tt, ±160 mV (0.07 on ±40 mV) | extracted |
| supply_current | ≤ 0.8 mA | 0.506 mA at tt | extracted |
| recovered_error | ≤ 2% | 0.45% at ss, ±40 mV (0.07 to 0.45) | extracted |
| offset_trimmed | ≤ 0.3 mV | 0.072 mV at ss, ±40 mV (0.005 to 0.072) | extracted |
| offset_sigma | ≤ 2.5 mV | 0.29 mV, tt, 8 samples, ±160 mV (0.22 on ±40 mV) | extracted |
| offset_trimmed_mismatch | ≤ 0.3 mV | 0.12 mV, tt, 8 samples a range | extracted |
| range_ratio | 3.96 to 4.04 | 3.993 to 4.009, tt, 16 samples, in both configurations | extracted |
| noise | ≤ 2.5 µVrms | 2.16 µVrms at ff, ±160 mV (1.55 to 2.16) | extracted, estimate from .noise |
| model_agreement | ≤ 0.5% of full scale | 0.045% at tt, ±160 mV (0.015 on ±40 mV) | model against extracted |
| sndr (stretch) | ≥ 85 dB | 93.3 dB at tt, full-scale sine | model |
| calibration | ≤ 1 step | 0 steps at tt (150 landings) | model and logic, offsets from the extracted core |
| reset_unknown | 0 | 0 | logic, Icarus |
| flow_drc, flow_antenna | 0 | 0 and 0 | logic, OpenROAD flow |
| setup_slack_slow, setup_slack_fast | ≥ 0 ns | 386.0 ns and 387.4 ns, 5% derate | logic, OpenROAD flow |
| hold_slack_slow, hold_slack_fast | ≥ 0 ns | 0.865 ns and 0.196 ns, 5% derate | logic, OpenROAD flow |
| ota1_gain_slow_hot (project) | ≥ 60 dB | 79.6 dB at ss, 85 °C, 1.9 V (79.6 to 80.4) | extracted |
| ota1_ugf_slow_hot (project) | ≥ 10 MHz | 11.3 MHz at ss, 85 °C, 1.7 V (11.3 to 11.6) | extracted |
| ota1_pm_slow_hot (project) | ≥ 55° | 79.6° at ss, 85 °C, 1.9 V (79.6 to 80.3) | extracted |
| fullscale_error (project) | ≤ 2% | 0.25% at ss, ±40 mV (0.03 to 0.25), every corner | extracted |
| offset_injected (project) | ≤ 0.3 mV | 0.072 mV at ss, ±40 mV (0.005 to 0.072) | extracted |
| startup_cycles (project) | ≤ 32 cycles | 22 cycles at ff (0 to 22) | extracted |
| loop_runs (project) | ≤ 8 bits | 5 at ff (3 to 5) | extracted |
| swing_headroom (project) | ≥ 0.2 V | 0.68 V at ss, ±160 mV (0.68 to 0.84) | extracted |
| swing_headroom_low_supply (project) | ≥ 0.2 V | 0.57 V at ff, 1.7 V, -40 °C (0.59 at 85 °C) | extracted |
| swing_model_agreement (project) | ≤ 25% | 12.2% at ff, ±40 mV (4.7 to 12.2) | model against extracted |
| sndr_corners (project) | ≥ 85 dB | 93.1 dB at ff (93.7 at ss) | model with the corner's parameters and noise |
| duty_error (project) | ≤ 2% | 0.32% at tt, ±160 mV, CLK low 49.9% | extracted |
| ota1_tail_margin (project) | ≥ 50 mV | 180 mV at ss | extracted |
| ota2_tail_margin (project) | ≥ 50 mV | 192 mV at ss | schematic |
| resistor_noise (project) | 0.9 to 1.1 | 1.00 at every corner | kit model |
| trim_step (project) | 0.2375 to 0.2625 mV | 0.251 to 0.258 mV | schematic |
| trim_dnl (project) | ≤ 0.2 LSB | 0.087 LSB, tt, 16 samples | schematic |
| trim_loop_pm (project) | ≥ 55° | 67.6° at ss | schematic |
| trim_startup (project) | ≤ 2% | 0.26% at ss | schematic |
| comp_delay (project) | ≤ 20 ns | 1.6 ns at ss | schematic |
| dac_pulse (project) | ≤ 0.5 ns | 0.34 ns at ss | schematic |
| dac_dead_time (project) | ≥ 0.05 ns | 0.069 ns at ff | schematic |
| dac_idle_before_clock (project) | 1 | 1 at every corner | schematic |

Every row above is met, and so are the trim span and zero, comparator sign, range gating
and DOUT rows not shown (see `build/signoff/redzo/spec/table.md` after a run, or the
datasheet). `signoff/pending` is empty. The swing rows read the merged jobs' ±1.0 points
(start-up, headroom, the model's rms against the transistors') and ±0.5 points (longest
run); the model's sine at ss and ff carries the noise run's in-band noise at that corner.
OTA1's current is ten units of vcm/(8 Rb) from the bias block, so its unity gain is least
hot with high passives. The ota1 bench feeds OTA1 and its next stage from redzo_bias, and
the slow-hot rows hold ss at 85 °C at both ends of the supply.

The loop was read cycle by cycle from the first clock edge at each corner before these
figures were taken, and four faults that no DC row saw were mended (doc/failures.rst):
the trim DAC's gate loop let its units run at up to 200 times their current at power-up,
which overloaded the loop at full scale for up to 82 cycles; OTA1 sat at the rails until
five cycles after the first edge; the RZ control held a DAC line on while the clock idled
low before its first edge; and at ff the zero had fallen to 1.36 T and the comparator's
latch resolved on its own imbalance for |v2| up to 18 mV (55 of 251 decisions), so the
loop ran runs of 9 to 14 and swung twice as wide as its model. The zero now sits at
3.1 T nominal, TAUZ 3.04 µs at tt, 3.71 µs at ss and 2.40 µs at ff (block runs of the
same CI run). With OTA1's present bias we read the bitstream and both integrator outputs
at each clock edge over the first 40 cycles of the +1.0 point at each corner and range
(the CI run's decks, rerun with the waveform kept). OTA1 has integrated the input before
the first edge, most at ff (v2 peaks at 1.26 V differential on ±160 mV in cycle 11), the
first 0 comes in cycle 10 to 18 at ss, 22 at tt and 26 at ff, and from then the loop
holds the steady pattern of one 0 in about ten cycles, with |v1| at most 0.34 V and |v2|
at most 0.29 V over the window.

The modulator from the modulator job of that run, recovered minus applied input (less the
bridge offset at ss and ff) in % of the applied input's magnitude. The applied input is the
differential voltage at inp and inn, averaged over the window, not the bridge's
open-circuit voltage (see Ports):

| Corner, range | Trim code | -1.0 | -0.75 | -0.5 | +0.5 | +0.75 | +1.0 of full scale | Supply current |
|---|---|---|---|---|---|---|---|---|
| tt, ±40 mV | 32 | -0.011 | -0.032 | -0.072 | +0.072 | +0.073 | +0.026 | 0.506 mA |
| tt, ±160 mV | 32 | -0.078 | -0.108 | -0.101 | +0.070 | +0.108 | +0.063 | 0.506 mA |
| ss, ±40 mV | 42 | -0.251 | | -0.448 | -0.369 | | -0.188 | 0.451 mA |
| ss, ±160 mV | 20 | -0.115 | | -0.008 | +0.219 | | +0.173 | 0.451 mA |
| ff, ±40 mV | 42 | -0.120 | | -0.197 | -0.046 | | -0.001 | 0.579 mA |
| ff, ±160 mV | 20 | -0.115 | | -0.111 | +0.189 | | +0.123 | 0.579 mA |

At ss on ±40 mV every point reads about 0.07 mV low, the residual of the trim (0.072 mV,
offset_trimmed), which is 0.36% of a 20 mV input. The +1.0 point there read a further
1.0% low before the trim DAC's start-up was mended; it was the start-up overload.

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
| `make sim` | Draws the core, then runs the modulator job at typical on both ranges: the trim, then ±0.5, ±0.75 and ±1.0 of full scale, ±0.5 with CLK low for 49.9%, and the model at the same points. Each run is printed with its range as it ends, and the figures and rows at the end; 9 to 14 minutes on 8 cores. It should now end with an error, since signoff sim judges sndr_corners at tt, where the job prints no figure for it, as the same call did in `make plots` (doc/failures.rst; `make sim` itself was not run); the runs and figures before it stand. |
| `make layout` | Draws the first integrator into build/gds/redzo_int1.gds. |
| `make unit` | Runs the unit tests of the bench measurements, the decks' arithmetic, the logic benches' report readers and the spectrum. |
| `make test` | Draws the core, then runs `signoff run` on signoff/redzo.toml with the unit tests and the other configurations in `signoff/` beside it, and prints their logs after it. Fails if any of them fails. |
| `make plots` | Draws the core, runs the ota1, noise, model_sndr and modulator benches at tt and draws the datasheet's curves into doc/ (doc/plots.py). It stops before the drawing for the same reason as `make sim`; `build/venv/bin/python3 doc/plots.py build/signoff doc` draws from the runs it made. |
| `make crossings` | Outside CI: each block's shortest bench at six crossings of the supply, temperature and process ranges, and the modulator job at three, written to doc/crossings.rst. |
| `tclsh bench/ideal_loop.tcl FOLDER [ZERO ...]` | Outside CI: the loop of the plan's form on the model with ideal blocks, over densities near 0.4 and 0.8 that are not exact fractions, for each zero in units of T: the longest run of equal bits and the largest swings (doc/failures.rst). |
| `tclsh bench/solver.tcl run SETTING,...` | Outside CI: paired runs of the reference solver and each named setting of bench/modulator.tcl at ss and ff on both ranges (bench/solver.toml), about 8 minutes of 8 cores a setting and 10 for the reference; `report` writes every batch under build/solver to doc/solver.rst. |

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
ranges. The bridge's source resistance Rs a side forms a divider with Rin (40 kΩ), so the
voltage at inp and inn is the bridge's open-circuit voltage less Rs/(Rin + Rs) of it:
1.2% for a bridge of 1 kΩ arms (500 Ω a side). That term lies outside the gain budget.
At typical the modulator job also runs ±0.5 of full scale with CLK low for 49.9% of the
period (duty_error).

On chip the trim code comes from the calibration block (rtl/redzo_cal.sv), which searches
each range's code over shorted inputs in 49,536 clock cycles (48.4 ms); doc/datasheet.rst
gives the procedure. The transistor benches cannot run that long, so they take the code
from the density with shorted inputs: code = 32 - round(offset / 0.25 mV). The step is
0.251 to 0.258 mV over the corners, so where the trimmed residual exceeds half a step the
benches also run the neighbouring code on the residual's side and keep the smaller
residual, as the search's last bit would. The trim DAC's unit sources carry 3 nA, and its
gate loop holds them off until the bias is up and settles them after power-up. From the
first clock edge its output departs from its operating point by at most 9.0, 3.2 and
19.6 mV referred to the input at codes 0 and 63 at ss, tt and ff (startup_excursion_mv,
from 1.5 V before), and when the modulator's measured window opens, 41.75 µs after the
supply ramp starts (bench/window.spice, which the modulator runs and the trim deck both
read), its output at code 63 is within 0.25% of its operating point at every corner
(trim bench of the same CI run, schematic).

The clock may start at any time after the supply: the RZ control keeps every DAC line
open until the clock's first rising edge, and OTA1's output common mode is within 50 mV
of vcm by 9.4, 9.9 and 9.3 µs at tt, ss and ff after a 10 µs supply ramp (+1.0 point on
±40 mV, the CI run's decks of 646cffb run to 25 µs, extracted). From a first edge at
10.5 µs the loop settles within 22 cycles at every ±1.0 point (startup_cycles).

## Benches

Each block bench is a plain ngspice deck in `bench/`. The modulator benches are command
jobs: `bench/modulator.tcl` runs the modulator job (one a corner and range) and the offset
job (one a mismatch sample and range), and `bench/model.tcl` the calibration and sndr
jobs. Both runners source `bench/runs.tcl`, which writes each run's deck and folder, trims,
runs the DC points and the block deck, and reads the model. A modulator transient covers a
10 µs supply ramp, 32 settling cycles and 256 measured cycles (bench/window.spice).

| Job | Runs, in series | Where |
|---|---|---|
| modulator, tt | raw at code 32, then the trimmed and neighbour codes where needed, then ±0.5, ±0.75 and ±1.0 of full scale, ±0.5 with CLK low for 49.9% and the block deck side by side, then the model at the six points of half CLK low | tt, 2 ranges |
| modulator, ss and ff | as tt with a bridge offset of +3.1 mV (±160 mV) or -2.6 mV (±40 mV), then ±0.5 and ±1.0 of full scale with the block deck (and on ±160 mV the noise deck) side by side, then the model at the same points and on ±160 mV its full-scale sine of 2^18 cycles with that corner's parameters and noise; errors against the applied input less the bridge offset | ss and ff, 2 ranges |
| headroom | ±1.0 of full scale at code 32 | ff at 1.7 V, -40 and 85 °C, ±160 mV |
| offset | raw at code 32, then the trimmed and neighbour codes where needed | tt, 8 samples, 2 ranges |
| calibration | both ranges' raw runs at code 32 and the block deck side by side, then 75 calibrations in cocotb on the model, in five Icarus processes of every fifth offset | tt |
| model_sndr | the block deck and the noise deck side by side, then a full-scale sine of 2^18 cycles on the model and its spectrum | tt |

Every ngspice run of these jobs goes through one pool (bench/pool.tcl) shared by every job
on the machine, the fault copies' too: at most as many runs in flight as the machine has
cores (nproc), less the ngspice runs of signoff's own decks. A slot is a file in
/tmp/redzo-pool made as a hard link, which fails where it exists, and names its job's pid
and start time, so a slot whose job has died is free again. A waiting job keeps a ticket
with its waiting runs, its serial stages left and the time it began to wait. Every job
ranks its k-th waiting run by the runs it holds plus k, so each job gets a run before any
gets a second, then puts the longer chain first and the earlier ticket first, and starts
the runs of its own that fall among the free slots. A job polls every 0.5 s and prints
each run as it ends. A failed run names its corner, range, input, code and CLK-low
fraction, and ends the job's other runs.

signoff starts the jobs as its rows come, so the six modulator jobs first, and a job holds
its place while it waits on the pool. `make test` therefore runs signoff/redzo.toml with
`-j` at 1.5 times the cores (12 on 8 cores). Then the offset jobs, short chains of runs in
series, start beside the modulator jobs, and the pool still holds the ngspice runs to one
a core. Each command bench has `minutes = 60`, the headroom bench, two transients side by side, 30. On 2 cores three jobs share the pool, and a
count of the runs of each job through the pool's order gives about 43 minutes for the
longest, a modulator job at ss.

The CI run of 646cffb on 8 cores, from `tclsh bench/census.tcl build/signoff/redzo` in its
clone. Transient CPU time is each transient's own timer summed; a deck's time is its wall
time. Wall time runs from the first job's start to the last job's end. The pool never held
more than 8 runs; with signoff's own deck runs, which start outside it, 9 were in flight at
most.

| Bench | Jobs | Transients | Transient CPU time | Decks in the pool | Wall time | Most pool runs in flight |
|---|---|---|---|---|---|---|
| modulator | 6 (3 corners, 2 ranges) | 42 | 11,208 s | 6 block decks and 2 noise decks, 1,576 s | 2,776 s | 6 |
| offset | 16 (8 samples, 2 ranges) | 24 | 6,324 s | | 2,225 s | 5 |
| headroom | 2 (ff at 1.7 V, -40 and 85 °C) | 4 | 1,096 s | | 855 s | 2 |
| calibration | 1 | 2 | 568 s | 1 block deck, 237 s | 1,068 s, with 29 s of cocotb | 2 |
| model_sndr | 1 | | | block and noise decks, 271 s | 779 s, with the 2^18-cycle sine | 1 |
| ota1, ota2, bias, noise, dacratio, trim, comp, rzctl | 58 deck runs by signoff | | | | 418 s of deck time in all | |
| reset, flow | 2 | | | | under 1 s and 372 s | |

Each command job, in seconds from the first job's start (same run):

| Job | Start | End | Job | Start | End |
|---|---|---|---|---|---|
| modulator tt, ±40 mV | 5 | 2,758 | offset ±40 mV, sample 7 | 486 | 1,915 |
| modulator tt, ±160 mV | 5 | 2,476 | offset ±40 mV, sample 8 | 495 | 813 |
| modulator ss, ±40 mV | 5 | 2,586 | offset ±160 mV, sample 1 | 508 | 1,307 |
| modulator ss, ±160 mV | 5 | 2,781 | offset ±160 mV, sample 2 | 767 | 2,200 |
| modulator ff, ±40 mV | 5 | 1,921 | offset ±160 mV, sample 3 | 770 | 1,914 |
| modulator ff, ±160 mV | 5 | 1,942 | offset ±160 mV, sample 4 | 813 | 1,085 |
| offset ±40 mV, sample 1 | 5 | 1,048 | offset ±160 mV, sample 5 | 1,048 | 1,377 |
| offset ±40 mV, sample 2 | 5 | 767 | offset ±160 mV, sample 6 | 1,085 | 1,388 |
| offset ±40 mV, sample 3 | 5 | 770 | offset ±160 mV, sample 7 | 1,307 | 2,231 |
| offset ±40 mV, sample 4 | 18 | 508 | offset ±160 mV, sample 8 | 1,377 | 1,678 |
| offset ±40 mV, sample 5 | 21 | 486 | model_sndr | 1,438 | 2,218 |
| offset ±40 mV, sample 6 | 23 | 495 | calibration | 1,678 | 2,746 |
| headroom, -40 °C | 1,928 | 2,783 | reset | 1,914 | 1,915 |
| headroom, 85 °C | 1,930 | 2,758 | flow | 1,915 | 2,287 |

The 72 transients took 267 s each on average with 8 in flight, against 142 s in the CI
run of cec8b48 on the machine of that run; the pool's runs held 21,280 CPU-s, 2,660 s of
the 8 cores, against 2,784 s of rows, which the modulator job at ss on ±160 mV ended. In
the CI run of eebdd3a, at one job a core, the six modulator jobs held six of the eight
places to the end, the offset jobs ran two at a time, and those with three runs in series
started at 1,325 to 1,493 s and ended the rows at 2,120 s, with 1 to 4 runs in flight over
the last 400 s.

### Solver settings

A transient of the extracted core has 32,000 to 38,000 timepoints at the 20 ns maximum
step, most of them at the clock and switch edges. A solver setting is judged by paired
runs (`tclsh bench/solver.tcl`, record in doc/solver.rst): at +0.5 of full scale and
code 32, at ss and ff on both ranges, the reference (ngspice's Sparse 1.3 with its default
tolerances, 20 ns step) and the setting run at the same six inputs, the point moved by
-0.2, -0.1, 0, +0.1, +0.2 and +0.3 µV, eight runs in flight. A setting is taken where, at
every point, the mean of its six differences from the reference in recovered input is
within 25 µV, and the mean over its six runs of each figure that the loop's rows read
(the longest run of equal bits in the window, the start-up cycles, the rms of v1 and v2
over the window) lies within the reference's own spread over its six runs. Two batches
ran on the design before the loop's mends, of commits 6b5efb3 and cf3d70c, and two
after, of commits 0ef4460 and 78abbd7, all on the extracted core. KLU was taken on the
last, and every modulator transient now runs with `.options klu` (bench/runs.tcl).

| Setting | Mean difference in recovered input at ss 40, ss 160, ff 40, ff 160 mV | Loop figures outside the reference's spread | CPU time against the reference | Taken |
|---|---|---|---|---|
| `.options klu`, 78abbd7 | +2.0, +0.0, +0.0, +0.0 µV | none (longest run at ff on ±160 mV 4.33 against 4 to 5) | -17% to -22% | yes |
| `.options klu`, 0ef4460 | +1.0, +0.0, +0.0, -12.1 µV | longest run at ff on ±160 mV (4.83 against 5) | -16% to -18% | no |
| `.options klu`, 6b5efb3 | +2.0, +0.0, +9.1, -4.0 µV | longest run at ss on ±40 mV (5.17 against 5), rms of v1 and v2 at ff on ±160 mV (0.298 V against 0.254 to 0.282 V, 0.192 V against 0.147 to 0.191 V) | -18% to -23% | no |
| KLU, 50 ns step | +3.0, +24.2, +35.3, -12.1 µV | 13 of 16, start-up 41 cycles at ss on ±160 mV | -31% to -33% | no |
| KLU, abstol = 1e-10, vntol = 1e-5, chgtol = 1e-12 | -2,422, -1,942, -66, -388 µV | 15 of 16 | -44% to -51% | no |
| the same with a 50 ns step | -233, -1,179, +57, -581 µV | 14 of 16 | -58% to -66% | no |
| 25 ns step | -10.1, +20.2, +59.6, +36.3 µV | 5 of 16, start-up 21 cycles at ss on ±40 mV | -4% to 0% | no |
| 30 ns step | -2.0, +20.2, +45.4, -40.4 µV | 4 of 16, start-up 21 cycles at ss on ±40 mV | -10% to -5% | no |

The reference's own spread over its six inputs is what a DC figure of one run can
resolve. Over 0.5 µV of input the recovered input moved by 6.1 µV at ss on ±40 mV,
24.2 µV at ss on ±160 mV, 54.5 µV at ff on ±40 mV and 96.9 µV at ff on ±160 mV (0.03%,
0.03%, 0.27% and 0.12% of the applied input). The longest run was 5 at ss and 9 to 14 at
ff, the start-up 0 cycles everywhere, and a transient took 178 to 223 s of CPU time (mean of six) with
eight in flight. The same reference runs repeated to every printed digit in the second
batch.

After the loop's mends (zero at 3.1 T, the trim DAC's start-up and the comparator's tail,
commit 0ef4460) the reference's spread over the same 0.5 µV fell to 6.1 µV at ss on
±40 mV, 0.0 µV at ss on ±160 mV, 0.0 µV at ff on ±40 mV and 48.4 µV at ff on ±160 mV, the
longest run was 3 to 4 at ss and 5 at ff, and the start-up 0 cycles everywhere.
`.options klu` again came close: its mean differences were +1.0, +0.0, +0.0 and -12.1 µV
with 16% to 18% less CPU time, and every loop figure lay inside the reference's spread
except the longest run at ff on ±160 mV, whose mean over six runs was 4.83 against the
reference's 5 in all six. It was not taken. The batch of 78abbd7 (OTA1's start-up and the
RZ control's clock-present gate added) gave the reference a spread of 12.1, 0.0, 6.1 and
48.4 µV and longest runs of 3 to 5, and KLU's means lay within 2 µV of the reference and
inside every spread, with 17% to 22% less CPU time, so it is taken. The two batches
before it differ only in where the reference's longest run at ff on ±160 mV fell.

### Budget

| Term | CI run of 646cffb | CI run of cec8b48 |
|---|---|---|
| Set-up, layout and signoff's start (.ci/setup makes the Python environment with an empty HOME) | 22 s | 16 s |
| Unit tests and signoff/redzo_int1.toml | beside the rows | beside the rows |
| signoff/redzo.toml, rows | 2,784 s | 1,629 s |
| of which the pool's runs | 72 transients and 11 decks, 21,280 CPU-s, 2,660 s at 8 cores | 72 transients and 11 decks, 11,683 CPU-s, 1,460 s at 8 cores |
| of which the flow, the model's sines and cocotb, run beside the pool | 372 s, 16 s for the sine at tt, 29 s | 228 s, under 10 s a sine, 16 s |
| signoff/redzo.toml, faults (two calibration jobs and the trim deck at 3 corners) | 293 s | 178 s |
| Whole run | 3,099 s (51.6 minutes) | 1,823 s (30.4 minutes) |

The run of 646cffb misses the specification's 30-minute aim by 21.6 minutes. It ran the
same 72 transients and 11 decks as the run of cec8b48 (the slow-hot rows add two ota1
deck runs of a few seconds), but each transient took 267 s on average with 8 in flight,
against 142 s then. The cost lies in the machine, not in the circuit: after the run, the
tt raw transient of that run with OTA1's bias at ten units and the same deck with eight
ran side by side on the otherwise idle machine in 197 s and 195 s, with 31,691 and 31,707
timepoints. The run of cec8b48, on the machine of that day, missed the aim by 23 s. The
rows end with the modulator job at ss on ±160 mV, whose chain is the trim (raw, trimmed)
and then the points with the block deck beside them. The gap stays open; the block deck
at ss and ff (beside the points) and the offset jobs' serial chains are what is left to
move.

The ratiometric range will add about 26 transients, about 3,700 CPU-s at 142 s each, so
about 8 minutes on 8 cores (about 38 minutes in all). On 2 cores a transient took about
160 s with the default solver (two in flight, earlier measurements), about 120 s with
KLU if it saves there what it saves at eight in flight, so today's 72 transients and 11
decks need about 84 minutes, signoff's decks and the flow about 4, the faults about 7 and
the rest about 1: about 96 minutes, inside CI's 120-minute limit. With the ratiometric
range the run would take about 150 minutes on 2 cores at the old cost a transient and
about 125 at the new, past the limit by little. These 2-core figures are estimates from
the counts, not runs, and take the cost a transient of the machine of cec8b48's run; on
the machine of 646cffb's run, where a transient took 1.9 times as long, they do not hold.

Four planted faults run in CI, each a patch applied to a copy of the project:

| Patch | Kind | What it does | Caught by |
|---|---|---|---|
| tests/faults/trim_fixed_unit_swapped.patch | circuit | steers the trim DAC's fixed unit to the wrong side | trim_zero (0.25 mV at code 32) |
| tests/faults/trim_steering_swapped.patch | circuit, moves a model figure | swaps the trim DAC's steering gates, so the step that the model reads turns negative | calibration (63 steps) |
| tests/faults/cal_thresholds_swapped.patch | logic | swaps the two ranges' count thresholds | calibration (2 steps) |
| tests/faults/rdac40_unit_bypassed.patch | layout | leaves one Rdac40 unit out of its chain in the layout script | lvs of signoff/redzo_int1.toml, after `make layout` |

The crossings of `make crossings` (doc/crossings.rst) are the supply, temperature and
process corners that CI does not run: ss at -40 °C and 1.9 V, ff at 85 °C and 1.7 V, ss
at 85 °C and 1.7 V, ss transistors with low passives, ff transistors with high passives,
and tt at -40 °C and 85 °C. At each, `signoff sim` also runs the slow-hot rows at 85 °C
and both supply ends with that crossing's transistors and passives. The first run, on the
schematic, found the trim DAC's gate loop at 51.5° with ss transistors and low passives
(doc/failures.rst). The run of b8b68a3's code, with the modulator job at ss at -40 °C and
1.9 V, ff at 85 °C and 1.7 V and ss with low passives, met all 242 rows judged there
(52 minutes on 8 cores): OTA1's unity gain at least 11.27 MHz (ff with high passives,
85 °C, 1.7 V), noise at most 2.35 µVrms (ff with high passives), fullscale_error at most
0.32%, startup_cycles at most 11, loop_runs at most 5, swing_headroom at least 0.55 V (ss
with low passives) and sndr_corners at least 93.2 dB. function_typ and duty_error, which
the configuration holds at typical only, print as not measured at the three (six
entries), since the job there runs the extreme plan and prints no such figure.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, redzo_mod is the top |
| rtl/ | the calibration logic |
| model/ | the real-number model of the modulator |
| flow/ | the OpenROAD flow's configuration and the calibration logic's constraints |
| layout/ | the Magic script of the drawn core and one script a part; png.py draws its picture |
| bench/ | ngspice decks; the runners `modulator.tcl` (modulator, offset and headroom jobs) and `model.tcl` (calibration and sndr jobs), which share `runs.tcl` (run folders, decks, trim, DC points, block run and model points), `pool.tcl` (the run pool), `measure.tcl` (density, recovered input, waveform reading) and `window.spice` (clock and window); the block deck and testbench tops of the model, the cocotb calibration test, the spectrum, the reset and flow benches with their report readers `logic.tcl`, the census of a run's cost `census.tcl`, the follower that prints `make sim`'s runs `follow.tcl`, the crossings runner and its configuration, the paired solver runs `solver.tcl` with their configuration, and the ideal loop `ideal_loop.tcl` |
| signoff/ | the two configurations, the copies of the specification's limits, and `pending` |
| tests/ | unit tests of the measurements and of the decks' arithmetic, their cases, and planted faults |
| doc/ | the datasheet and its curves (plots.py), design review, design failures, the crossings record, the layout picture |
