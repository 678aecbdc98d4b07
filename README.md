# Redzo

Redzo is a resistive-bridge sensor front end for SKY130, for industrial pressure and
strain transmitters. A second-order continuous-time delta-sigma modulator at 1.024 MHz
converts the bridge's differential output over a 1 kHz band on two ranges, ±40 mV and
±160 mV. The first integrator takes its feedback from a return-to-zero 1-bit DAC, so every
bit has one rising and one falling DAC edge and edge asymmetry becomes a fixed gain term.
A 6-bit current-steering trim DAC at the first virtual ground cancels the input offset.

Every block is a transistor circuit on the sky130A kit, simulated in ngspice with junction
areas and estimated wire loads. No block is drawn yet.

```
 bridge                 vgp/vgn                  v1                  v2
 inp ──Rin 40k──┬──────────┬──[OTA1]──┬──R2──[OTA2]──┬──[StrongARM+SR]──q──┬──► dout
 inn ──Rin 40k──┤  Cint 24p└──fb──────┤   C2 + Rz    │        ▲            │
                │                                    │       clkc     [RZ control]◄── clk, rng
 trim[5:0]──►[trim DAC]    [RZ DAC: Rdac pair per range, switches to refp/refn/vcm]◄─┘
                │                  ▲
              [bias]◄── vcm    refp, refn, vcm
```

## Results

All figures come from the schematic, in the `signoff run` of `bash .ci/run` in a fresh
clone of commit b0a1fb1 (run on 2026-12-25; an earlier run of 6c416a9 gave the same figures). Corners are tt (1.8 V, 27 °C), ss (1.7 V,
-40 °C) and ff (1.9 V, 85 °C). Mismatch samples run at tt. The noise figure is an estimate
from .noise with the DAC held, because ngspice has no periodic noise analysis.

| Row | Limit | Worst, where (range over the runs) |
|---|---|---|
| ota1_gain | ≥ 60 dB | 76.1 dB at ff (76.1 to 81.2) |
| ota1_ugf | ≥ 10 MHz | 13.4 MHz at ff (13.4 to 14.3) |
| ota1_pm | ≥ 55° | 64.2° at ff (64.2 to 83.1) |
| ota1_cm_pm | ≥ 55° | 80.7° at ss (80.7 to 85.2) |
| ota2_pm | ≥ 55° | 73.7° at tt (73.7 to 74.8) |
| ota2_cm_pm | ≥ 55° | 92.0° at ff (92.0 to 100.9) |
| bias_pm | ≥ 55° | 68.8° at ss (68.8 to 71.5) |
| bias_startup | ≤ 20 µs | 8.7 µs at ss (7.3 to 8.7) |
| function_typ | ≤ 2% | 0.20% at tt, ±40 mV (0.13 to 0.20) |
| supply_current | ≤ 0.8 mA | 0.405 mA at tt |
| recovered_error | ≤ 2% | 0.33% at ff, ±40 mV (0.06 to 0.33) |
| offset_trimmed | ≤ 0.3 mV | 0.048 mV at ff, ±160 mV |
| offset_sigma | ≤ 2.5 mV | 0.34 mV, tt, 8 samples, ±160 mV (0.27 on ±40 mV) |
| offset_trimmed_mismatch | ≤ 0.3 mV | 0.12 mV, tt, 8 samples a range |
| range_ratio | 3.96 to 4.04 | 3.993 to 4.011, tt, 16 samples |
| noise | ≤ 2.5 µVrms | 2.17 µVrms at ff, ±160 mV (1.55 to 2.17) |
| fullscale_error (project) | ≤ 2% | 0.17% at ss, ±160 mV (0.02 to 0.17) |
| duty_error (project) | ≤ 2% | 0.25% at tt, ±160 mV, CLK low 49.9% |
| ota1_tail_margin, ota2_tail_margin (project) | ≥ 50 mV | 196 mV and 192 mV at ss |
| trim_step (project) | 0.2375 to 0.2625 mV | 0.251 to 0.258 mV |
| trim_dnl (project) | ≤ 0.2 LSB | 0.134 LSB, tt, 16 samples |
| trim_loop_pm (project) | ≥ 55° | 62.9° at ss |
| trim_startup (project) | ≤ 2% | 1.84% at ff |
| comp_delay (project) | ≤ 20 ns | 1.0 ns at ss |
| dac_pulse (project) | ≤ 0.5 ns | 0.34 ns at ss |
| dac_dead_time (project) | ≥ 0.05 ns | 0.069 ns at ff |

Every row above is met. The trim, comparator, DAC-control and range-gating rows not
shown are met too (see `build/signoff/redzo/spec/table.md` after a run). The model,
calibration logic, layout and flow are not built yet. `signoff/pending` lists them, so the
run ends in SIGNOFF OPEN, not SIGNOFF PASS.

The modulator at tt, from the function bench of that run:

| Range | Trim code | Worst error of -0.75, -0.5, +0.5, +0.75 of full scale | Supply current |
|---|---|---|---|
| ±40 mV | 32 | 0.20% | 0.405 mA |
| ±160 mV | 32 | 0.13% | 0.405 mA |

## Use

Two commands do all the set-up on a fresh Debian machine with the sky130A kit, ngspice
and `signoff` installed:

| Command | What it does |
|---|---|
| `make sim` | Runs the modulator at typical on both ranges: the trim, then -0.75, -0.5, +0.5 and +0.75 of full scale, printing each run's density and recovered input. |
| `make test` | Runs the unit tests of the bench measurements, then `signoff run` on each configuration in `signoff/`. |

`signoff` is the project's sign-off tool and must be on the PATH. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list in `signoff/pending`, which `make test` prints first.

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

The input-referred offset is cancelled by the trim code, found from the density with
shorted inputs: code = 32 - round(offset / 0.25 mV). The trim DAC settles slowly after
power-up, because its unit sources carry 3 nA. When the modulator's measured window opens,
73 µs after the supply ramp starts, its output at code 63 is still 1.84% from its
operating point at ff (trim bench, schematic). The offset-calibration logic that will
search the code on chip is not built yet.

## Benches

Each bench is a plain ngspice deck in `bench/`, except the modulator benches, which
`bench/modulator.tcl` runs as separate transients (the trim run needs the offset measured
before it). Times are from the CI run of 6c416a9 on 8 cores: ngspice seconds summed over every
run of a bench. For the decks they are read from the run folders' file times, to the
second, so short decks show 0 s.

| Bench | What it runs | Runs | ngspice time |
|---|---|---|---|
| ota1 | loop gain and A of OTA1 in its integrator, int2 as its load, both ranges | 3 corners | 4 s |
| ota2 | loop gain of OTA2 in its integrator, the comparator as its load | 3 corners | 0 s |
| bias | V-to-I loop gain and start-up from a supply ramp | 3 corners | 6 s |
| dacratio | full-scale DAC currents of both ranges into held virtual grounds | 16 samples | 7 s |
| noise | .noise of bias, int1, trim DAC and int2 with the DAC held | 3 corners, 2 ranges | 3 s |
| trim | transfer at codes 0, 31, 32, 33, 63, gate loop, start-up | 3 corners, 16 samples | 24 s |
| comp | decision time and sign at 1 mV | 3 corners | 26 s |
| rzctl | pulse width, dead time, range gating, DOUT | 3 corners | 22 s |
| offset | shorted input at code 32, then at the trimmed code | 16 samples | 2691 s |
| modulator | trim, then ±Vfs/2 | 3 corners, 2 ranges | 1782 s |
| function | trim, then -0.75, -0.5, +0.5, +0.75 of Vfs | tt, 2 ranges | 1042 s |
| fullscale | trim, then +Vfs and -Vfs | ss and ff, 2 ranges | 1133 s |
| duty | as modulator with CLK low for 49.9% | tt, 2 ranges | 577 s |

A modulator transient covers a 10 µs supply ramp, 64 settling cycles and 256 measured
cycles, and takes about 90 s. The whole `signoff run` took 18 minutes.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, redzo_mod is the top |
| bench/ | ngspice decks, the modulator runner `modulator.tcl` and its measurements `measure.tcl` |
| signoff/ | the configuration, the copy of the specification's limits, and `pending` |
| tests/ | unit tests of the measurements, their cases, and planted faults |
| doc/ | design review, design failures |
