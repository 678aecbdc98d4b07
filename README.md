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

RESULTS_TABLE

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
tolerance costs 0.2% of gain.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, redzo_mod is the top |
| bench/ | ngspice decks, the modulator runner `modulator.tcl` and its measurements `measure.tcl` |
| signoff/ | the configuration, the copy of the specification's limits, and `pending` |
| tests/ | unit tests of the measurements, their cases, and planted faults |
| doc/ | design review, design failures |
