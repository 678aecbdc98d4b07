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
548dcf4 with an empty HOME, on 2026-12-26, run alone on 8 cores. It exited 0 after
2,160 s, both signoff/redzo.toml and signoff/redzo_int1.toml ended in SIGNOFF PASS, the
lock matched and the four planted faults were caught. The table is the same to every
printed digit as that of the CI runs of 33335ea and 7c9b192, since the transistor runs are
unchanged. "Extracted" means the
extracted netlist of the drawn first integrator with the other blocks as schematics;
"schematic" means the block's own schematic. Corners are tt (1.8 V, 27 °C), ss (1.7 V,
-40 °C, res and cap high) and ff (1.9 V, 85 °C, res and cap low). Mismatch samples run at
tt. At ss and ff the modulator job trims with a bridge offset of +3.1 mV on ±160 mV and
-2.6 mV on ±40 mV, so recovered_error, offset_trimmed and fullscale_error there are read
with the trim away from code 32 (codes 20 and 42). The noise figure is an estimate from
.noise with the DAC held, because ngspice has no periodic noise analysis. "Model" rows run
the real-number model with parameters from the block run at the same corner, and "logic"
rows the calibration block in Icarus or through the flow.

A DC figure of one transient resolves what the loop repeats to. At +0.5 of full scale and
code 32, moving the input by 0.5 µV in six steps moved the recovered input by 6.1 µV at ss
on ±40 mV, 24.2 µV at ss on ±160 mV, 54.5 µV at ff on ±40 mV and 96.9 µV at ff on ±160 mV
(paired solver runs, reference, extracted; doc/solver.rst). So recovered_error and
fullscale_error resolve about 0.03% at ss and 0.1% to 0.3% at ff. If a shorted input
repeats as the half-scale point does, offset_trimmed resolves about 0.05 to 0.1 mV at ff.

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
| recovered_error | ≤ 2% | 0.45% at ss, ±40 mV (0.07 to 0.45) | extracted |
| offset_trimmed | ≤ 0.3 mV | 0.084 mV at ss, ±40 mV (0.000 to 0.084) | extracted |
| offset_sigma | ≤ 2.5 mV | 0.34 mV, tt, 8 samples, ±160 mV (0.26 on ±40 mV) | extracted |
| offset_trimmed_mismatch | ≤ 0.3 mV | 0.15 mV, tt, 8 samples a range | extracted |
| range_ratio | 3.96 to 4.04 | 3.992 to 4.003, tt, 16 samples, in both configurations | extracted |
| noise | ≤ 2.5 µVrms | 2.17 µVrms at ff, ±160 mV (1.56 to 2.17) | extracted, estimate from .noise |
| model_agreement | ≤ 0.5% of full scale | 0.061% at tt, ±160 mV (0.045 on ±40 mV) | model against extracted |
| sndr (stretch) | ≥ 85 dB | 93.7 dB at tt, full-scale sine | model |
| calibration | ≤ 1 step | 1 step at tt, 148 of 150 landings on the nearest code | model and logic, offsets from the extracted core |
| reset_unknown | 0 | 0 | logic, Icarus |
| flow_drc, flow_antenna | 0 | 0 and 0 | logic, OpenROAD flow |
| setup_slack_slow, setup_slack_fast | ≥ 0 ns | 386.0 ns and 387.4 ns, 5% derate | logic, OpenROAD flow |
| hold_slack_slow, hold_slack_fast | ≥ 0 ns | 0.865 ns and 0.196 ns, 5% derate | logic, OpenROAD flow |
| fullscale_error (project) | ≤ 2% | 1.23% at ss, ±40 mV (0.08 to 1.23), every corner | extracted |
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
datasheet). `signoff/pending` is empty. The calibration landed 148 of its 150 searches on
the nearest code, as before the calibrations were split over five processes. At ss and
ff the errors grew with the trim away from code 32 (see below), where the fullscale job at
code 32 of ba229ab read at most 0.22% at any corner. The peak swings there are large (v2
0.99 V differential at ss on ±40 mV, 1.10 V at ff on ±160 mV and 1.12 V at ff on ±40 mV,
same run).

The modulator from the modulator job of that run, recovered minus applied input (less the
bridge offset at ss and ff) in % of the applied input:

| Corner, range | Trim code | -1.0 | -0.75 | -0.5 | +0.5 | +0.75 | +1.0 of full scale | Supply current |
|---|---|---|---|---|---|---|---|---|
| tt, ±40 mV | 32 | +0.081 | -0.093 | -0.103 | +0.011 | +0.032 | -0.035 | 0.414 mA |
| tt, ±160 mV | 32 | -0.078 | -0.128 | -0.070 | +0.070 | +0.087 | +0.109 | 0.415 mA |
| ss, ±40 mV | 42 | -0.220 | | -0.448 | -0.430 | | -1.228 | 0.370 mA |
| ss, ±160 mV | 20 | -0.115 | | -0.070 | +0.249 | | +0.174 | 0.371 mA |
| ff, ±40 mV | 42 | -0.196 | | -0.228 | -0.170 | | -0.446 | 0.474 mA |
| ff, ±160 mV | 20 | -0.085 | | -0.234 | +0.096 | | +0.184 | 0.474 mA |

At ss on ±40 mV every point reads about 0.087 mV low, the residual of the trim (0.084 mV,
offset_trimmed), which is 0.44% of a 20 mV input; the +1.0 point reads a further 1.0% low.
We have not traced that gain loss yet.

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
| `make sim` | Draws the core, then runs the modulator job at typical on both ranges: the trim, then ±0.5, ±0.75 and ±1.0 of full scale, ±0.5 with CLK low for 49.9%, and the model at the same points. Each run is printed with its range as it ends, and the figures and rows at the end; 9 to 14 minutes on 8 cores. |
| `make layout` | Draws the first integrator into build/gds/redzo_int1.gds. |
| `make unit` | Runs the unit tests of the bench measurements, the decks' arithmetic, the logic benches' report readers and the spectrum. |
| `make test` | Draws the core, then runs `signoff run` on signoff/redzo.toml with the unit tests and the other configurations in `signoff/` beside it, and prints their logs after it. Fails if any of them fails. |
| `make plots` | Draws the core, runs the ota1, noise, model_sndr and modulator benches at tt and draws the datasheet's curves into doc/ (doc/plots.py). |
| `make crossings` | Outside CI: each block's shortest bench at six crossings of the supply, temperature and process ranges, and the modulator job at two, written to doc/crossings.rst. |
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
ranges. At typical the modulator job also runs ±0.5 of full scale with CLK low for 49.9%
of the period (duty_error).

On chip the trim code comes from the calibration block (rtl/redzo_cal.sv), which searches
each range's code over shorted inputs in 49,536 clock cycles (48.4 ms); doc/datasheet.rst
gives the procedure. The transistor benches cannot run that long, so they take the code
from the density with shorted inputs: code = 32 - round(offset / 0.25 mV). The step is
0.251 to 0.258 mV over the corners, so where the trimmed residual exceeds half a step the
benches also run the neighbouring code on the residual's side and keep the smaller
residual, as the search's last bit would. The trim DAC's unit sources carry 3 nA, and its
gate loop settles it after power-up. When the modulator's measured window opens, 41.75 µs
after the supply ramp starts (bench/window.spice, which the modulator runs and the trim
deck both read), its output at code 63 is within 0.18% of its operating point at every
corner (trim bench, schematic).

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
| modulator, ss and ff | as tt with a bridge offset of +3.1 mV (±160 mV) or -2.6 mV (±40 mV), then ±0.5 and ±1.0 of full scale; errors against the applied input less the bridge offset | ss and ff, 2 ranges |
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
a core. Each command bench has `minutes = 60`. On 2 cores three jobs share the pool, and a
count of the runs of each job through the pool's order gives about 43 minutes for the
longest, a modulator job at ss.

The CI run of 548dcf4 on 8 cores, from `tclsh bench/census.tcl build/signoff/redzo` in its
clone. Transient CPU time is each transient's own timer summed; a deck's time is its wall
time. Wall time runs from the first job's start to the last job's end. The pool never held
more than 8 runs; with signoff's own deck runs, which start outside it, 9 were in flight at
most.

| Bench | Jobs | Transients | Transient CPU time | Decks in the pool | Wall time | Most pool runs in flight |
|---|---|---|---|---|---|---|
| modulator | 6 (3 corners, 2 ranges) | 42 | 8,185 s | 2 block decks, 270 s | 1,898 s | 6 |
| offset | 16 (8 samples, 2 ranges) | 28 | 5,279 s | | 1,859 s | 6 |
| calibration | 1 | 2 | 364 s | 1 block deck, 138 s | 688 s, with 14 s of cocotb | 2 |
| model_sndr | 1 | | | block and noise decks, 153 s | 363 s, with 8 s for the 2^18-cycle sine | 1 |
| ota1, ota2, bias, noise, dacratio, trim, comp, rzctl | 56 deck runs by signoff | | | | 213 s of deck time in all | |
| reset, flow | 2 | | | | under 1 s and 238 s | |

Each command job, in seconds from the first job's start (same run):

| Job | Start | End | Job | Start | End |
|---|---|---|---|---|---|
| modulator tt, ±40 mV | 5 | 1,903 | offset ±40 mV, sample 5 | 16 | 765 |
| modulator tt, ±160 mV | 5 | 1,858 | offset ±40 mV, sample 6 | 16 | 417 |
| modulator ss, ±40 mV | 5 | 1,818 | offset ±40 mV, sample 7 | 402 | 589 |
| modulator ss, ±160 mV | 5 | 1,666 | offset ±40 mV, sample 8 | 413 | 1,177 |
| modulator ff, ±40 mV | 5 | 1,459 | offset ±160 mV, sample 1 | 417 | 640 |
| modulator ff, ±160 mV | 5 | 1,146 | offset ±160 mV, sample 2 | 581 | 1,378 |
| offset ±40 mV, sample 1 | 5 | 413 | offset ±160 mV, sample 3 | 583 | 1,196 |
| offset ±40 mV, sample 2 | 5 | 581 | offset ±160 mV, sample 4 | 590 | 801 |
| offset ±40 mV, sample 3 | 5 | 583 | offset ±160 mV, sample 5 | 640 | 1,651 |
| offset ±40 mV, sample 4 | 15 | 402 | offset ±160 mV, sample 6 | 765 | 1,713 |
| model_sndr | 1,176 | 1,539 | offset ±160 mV, sample 7 | 801 | 1,017 |
| calibration | 1,177 | 1,865 | offset ±160 mV, sample 8 | 1,017 | 1,863 |
| reset | 1,196 | 1,196 | flow | 1,196 | 1,434 |

The 72 transients took 192 s each on average with 8 in flight. The pool held 8 runs until
1,772 s, and the last run ended at 1,903 s; the runs in flight over that tail left about
58 s of the 8 cores idle. In the CI run of eebdd3a, at one job a core, the six modulator
jobs held six of the eight places to the end, the offset jobs ran two at a time, and those
with three runs in series started at 1,325 to 1,493 s and ended the rows at 2,120 s, with
1 to 4 runs in flight over the last 400 s.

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
ran, of commits 6b5efb3 and cf3d70c, on the extracted core. No setting was taken, so
every transient runs with the reference solver.

| Setting | Mean difference in recovered input at ss 40, ss 160, ff 40, ff 160 mV | Loop figures outside the reference's spread | CPU time against the reference | Taken |
|---|---|---|---|---|
| `.options klu` | +2.0, +0.0, +9.1, -4.0 µV | longest run at ss on ±40 mV (5.17 against 5), rms of v1 and v2 at ff on ±160 mV (0.298 V against 0.254 to 0.282 V, 0.192 V against 0.147 to 0.191 V) | -18% to -23% | no |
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

### Budget

| Term | CI run of 548dcf4 | CI run of eebdd3a |
|---|---|---|
| Set-up, layout and signoff's start (.ci/setup makes the Python environment with an empty HOME) | 18 s | |
| Unit tests | beside the rows | before the rows |
| signoff/redzo.toml, rows | 1,904 s | 2,127 s |
| of which the pool's runs: 72 transients and 5 decks | 14,389 CPU-s, 1,799 s at 8 cores | 14,519 CPU-s, 1,815 s at 8 cores |
| of which the tail | about 58 s of 8 cores idle, from 1,772 s on | 1 to 4 runs in flight over the last 400 s |
| of which the flow, the model's sine and cocotb, run beside the pool | 238 s, 8 s and 14 s | 65 s of cocotb |
| signoff/redzo.toml, faults (two calibration jobs and the trim deck at 3 corners) | 238 s, with 19 and 21 s of cocotb | 288 s |
| signoff/redzo_int1.toml (DRC, LVS, extraction, dacratio, the layout fault) | beside the rows | about 40 s after them |
| Whole run | 2,160 s (36.0 minutes) | 2,504 s (41.7 minutes) |

The CI run of a75b7e6, the final commit (after 548dcf4 only the documents and a mend
that leaves behaviour as it was), exited 0 after 2,258 s (37.6 minutes) with SIGNOFF PASS
on both configurations and the same table. Its 72 transients took 203 s each (14,648
CPU-s), the rows 2,043 s with the pool full until 1,886 s and about 80 s of 8 cores idle
in the tail, the faults 196 s and cocotb 15 s on the calibration job's path. The same runs
thus vary by about 6% from one CI run to the next on this machine.

The run of 548dcf4 misses the specification's 30-minute aim by 6 minutes. The order (1.5 jobs a core)
took the rows to within about 105 s of the pool's own 1,799 s, the five cocotb processes
took the calibrations from 65 s to 14 s on the rows' path and the faults from 288 s to
238 s, and the unit tests and signoff/redzo_int1.toml now run beside the rows. What is
left is the CPU time of a transient: the pool's runs alone fill 30 minutes of 8 cores at
192 s a transient. For 1,800 s in all, with the faults, the set-up and the tail as they
are, the 72 transients would have to take about 152 s each, 21% less. KLU took 18% to
23% less CPU time in the paired runs, about the saving needed, but the paired test refused
it (Solver settings), as it refused every setting tried. The gap stays open until a transient costs less by another means (fewer
devices or edges in the loop) or a setting passes the paired test.

The ratiometric range will add about 26 transients, about 5,000 CPU-s at 192 s each, so
about 10 minutes on 8 cores (about 46 minutes in all). On 2 cores a transient takes about
160 s (two in flight, earlier measurements), so today's 72 transients and 5 decks need
about 101 minutes, signoff's decks and the flow about 4, the faults about 9 and the rest
about 1: about 115 minutes, inside CI's 120-minute limit by little. With the ratiometric
range the run would take about 150 minutes on 2 cores, past the limit, unless the CPU time
a transient falls.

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
| bench/ | ngspice decks; the runners `modulator.tcl` (modulator and offset jobs) and `model.tcl` (calibration and sndr jobs), which share `runs.tcl` (run folders, decks, trim, DC points, block run and model points), `pool.tcl` (the run pool), `measure.tcl` (density, recovered input, waveform reading) and `window.spice` (clock and window); the block deck and testbench tops of the model, the cocotb calibration test, the spectrum, the reset and flow benches with their report readers `logic.tcl`, the census of a run's cost `census.tcl`, the follower that prints `make sim`'s runs `follow.tcl`, the crossings runner and its configuration, and the paired solver runs `solver.tcl` with their configuration |
| signoff/ | the two configurations, the copies of the specification's limits, and `pending` |
| tests/ | unit tests of the measurements and of the decks' arithmetic, their cases, and planted faults |
| doc/ | the datasheet and its curves (plots.py), design review, design failures, the crossings record, the layout picture |
