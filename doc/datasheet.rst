Redzo datasheet
===============

Redzo is a resistive-bridge front end for industrial pressure and strain transmitters on
SKY130. A second-order continuous-time delta-sigma modulator clocked at 1.024 MHz converts
the bridge's differential output over a 1 kHz band (OSR 512) on two ranges, ±40 mV and
±160 mV, into a 1-bit stream. The first integrator takes its feedback from a
return-to-zero DAC, so every bit has one rising and one falling DAC edge and their
asymmetry is a fixed gain term. A 6-bit trim DAC at the first virtual ground cancels the
input offset, and a calibration block sets its code on each range by a binary search over
shorted inputs. The decimation filter is not part of the IP.

The IP consists of the modulator (circuits/redzo_mod.spice and its blocks, with the first
integrator drawn in layout/), the calibration logic (rtl/redzo_cal.sv) and a real-number
model of the modulator (model/redzo_mod.sv).

.. code-block:: text

    bridge                 vgp/vgn                  v1                  v2
    inp ──Rin 40k──┬──────────┬──[OTA1]──┬──R2──[OTA2]──┬──[StrongARM+SR]──q──┬──► dout
    inn ──Rin 40k──┤ Cint 23.6p└──fb─────┤   C2 + Rz    │        ▲            │
                   │                                    │       clkc     [RZ control]◄── clk, rng
    trim[5:0]──►[trim DAC]    [RZ DAC: Rdac pair per range, switches to refp/refn/vcm]◄─┘
          ▲        │                  ▲
          │      [bias]◄── vcm    refp, refn, vcm
    [redzo_cal]◄── dout, clk; zero ──► input multiplexer (on chip, not in the IP)

Pins
----

Modulator (redzo_mod):

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - inp, inn
     - in
     - bridge output, common mode about vdd/2
   * - refp, refn, vcm
     - in
     - 1.30 V, 0.50 V and 0.90 V
   * - clk
     - in
     - 1.024 MHz, low for 50% ±0.1% of the period
   * - rng
     - in
     - 0 for ±40 mV, 1 for ±160 mV
   * - trim0..trim5
     - in
     - trim code, offset binary; code 32 adds nothing and each code adds 0.255 mV
   * - dout
     - out
     - bitstream, 1 for a positive input, valid from 20 ns after clk rises until the
       next rising edge

Calibration logic (redzo_cal), clocked by the modulator's clock:

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - clk
     - in
     - the modulator's clock
   * - rst_n
     - in
     - asynchronous reset, active low, released on a clock edge
   * - start
     - in
     - high at a rising edge starts a calibration of both ranges; ignored while busy
   * - range_sel
     - in
     - range in use after calibration, 1 for ±160 mV
   * - dout
     - in
     - the modulator's bitstream, sampled on the rising edge
   * - zero
     - out
     - high while calibrating; shorts the modulator's inputs through the chip's input
       multiplexer
   * - rng
     - out
     - to the modulator: the range under calibration while busy, range_sel otherwise
   * - trim[5:0]
     - out
     - to the modulator: the trial code while busy, the stored code of range_sel
       otherwise, 32 after reset
   * - busy, done
     - out
     - calibration running; calibration finished (until the next start or reset)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply
     - 1.7 to 1.9 V
   * - Temperature
     - -40 to 85 °C
   * - Clock
     - 1.024 MHz, low for 50% ±0.1% of the period, edges of 1 ns
   * - Clock start
     - any time after the supply; every DAC line stays open until the first rising edge
   * - References
     - refp 1.30 V, refn 0.50 V, vcm 0.90 V, each through 50 Ω or less
   * - Input
     - a bridge of 1 kΩ arms (500 Ω a side), common mode vdd/2
   * - Input range
     - ±40 mV or ±160 mV differential; the DAC level is 1.25 times the range

The DAC pulse lasts exactly the clock's low time, so the gain follows the duty cycle: a
clock low for 49% of the period reads the input 2% high. The ±0.1% duty tolerance adds
0.2% to the gain error budget, which grows from 0.7% to 0.9% on both ranges. A source
resistance Rs a side forms a divider with Rin (40 kΩ), so the modulator reads the
bridge's open-circuit voltage lower by Rs/(Rin + Rs): 1.2% for the bridge above. That
term lies outside the gain budget. At tt the
modulator job also runs ±0.5 of full scale with the clock low for 49.9% of the period
(duty_error below).

Performance
-----------

Every figure below comes from the ``signoff run`` of ``bash .ci/run`` in a fresh clone of
commit 646cffb with an empty HOME, on 2026-12-27. It exited 0 after 3,099 s, and
signoff/redzo.toml and signoff/redzo_int1.toml both ended in SIGNOFF PASS. Every
modulator transient ran with KLU, which passed the paired solver runs. "Extracted" is
the extracted netlist of the drawn first integrator with the other blocks as schematics;
"schematic" is the block's own schematic; "model" is the real-number model with parameters
from the block run at the same corner; "logic" is the calibration block in Icarus or
through the stock OpenROAD flow. Corners are tt (1.8 V, 27 °C), ss (1.7 V, -40 °C,
resistors and capacitors high) and ff (1.9 V, 85 °C, low), and mismatch samples run at
tt. At ss and ff the modulator is trimmed with a bridge offset of +3.1 mV on ±160 mV and
-2.6 mV on ±40 mV, so its rows there are read at trim codes 20 and 42. Every error of the
recovered input (function_typ, recovered_error, fullscale_error and duty_error) is taken
against the differential voltage at inp and inn, averaged over the window, not against
the bridge's open-circuit voltage. The slow and fast timing corners are the flow's own
(see Calibration). Every row is met.

.. list-table::
   :header-rows: 1
   :widths: 24 18 28 15 15

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - **Specification rows**
     -
     -
     -
     -
   * - ota1_gain
     - ≥ 60 dB
     - 77.8 dB
     - ff
     - extracted
   * - ota1_ugf
     - ≥ 10 MHz
     - 15.5 MHz
     - ss
     - extracted
   * - ota1_pm
     - ≥ 55°
     - 70.2°
     - ff
     - extracted
   * - ota1_cm_pm
     - ≥ 55°
     - 79.3°
     - ss
     - extracted
   * - ota2_pm
     - ≥ 55°
     - 77.4°
     - tt
     - schematic
   * - ota2_cm_pm
     - ≥ 55°
     - 96.1°
     - ff
     - schematic
   * - bias_pm
     - ≥ 55°
     - 66.8°
     - ss
     - schematic
   * - bias_startup
     - ≤ 20 µs
     - 8.7 µs
     - ss
     - schematic
   * - function_typ
     - ≤ 2%
     - 0.11% (0.07% on ±40 mV)
     - tt, ±160 mV
     - extracted
   * - supply_current
     - ≤ 0.8 mA
     - 0.506 mA
     - tt, ±160 mV
     - extracted
   * - recovered_error
     - ≤ 2%
     - 0.45%
     - ss, ±40 mV
     - extracted
   * - offset_trimmed
     - ≤ 0.3 mV
     - 0.072 mV
     - ss, ±40 mV
     - extracted
   * - offset_sigma
     - ≤ 2.5 mV
     - 0.29 mV (sigma of 8 samples)
     - tt, ±160 mV
     - extracted, mismatch
   * - offset_trimmed_mismatch
     - ≤ 0.3 mV
     - 0.12 mV
     - tt, ±160 mV, sample 2
     - extracted, mismatch
   * - range_ratio
     - 3.96 to 4.04
     - 3.993 to 4.009 (16 samples)
     - tt
     - extracted, mismatch
   * - noise
     - ≤ 2.5 µVrms
     - 2.16 µVrms
     - ff, ±160 mV
     - extracted, estimate from .noise
   * - model_agreement
     - ≤ 0.5% of full scale
     - 0.045% (0.015% on ±40 mV)
     - tt, ±160 mV
     - model against extracted
   * - sndr (stretch)
     - ≥ 85 dB
     - 93.3 dB, full-scale sine
     - tt
     - model
   * - calibration
     - ≤ 1 step
     - 0 steps (150 landings)
     - tt
     - model and logic
   * - reset_unknown
     - 0
     - 0
     -
     - logic, Icarus
   * - flow_drc
     - 0
     - 0
     -
     - logic, OpenROAD flow
   * - flow_antenna
     - 0
     - 0
     -
     - logic, OpenROAD flow
   * - setup_slack_slow
     - ≥ 0 ns
     - 386.0 ns
     - slow, 5% derate
     - logic, OpenROAD flow
   * - hold_slack_slow
     - ≥ 0 ns
     - 0.865 ns
     - slow, 5% derate
     - logic, OpenROAD flow
   * - setup_slack_fast
     - ≥ 0 ns
     - 387.4 ns
     - fast, 5% derate
     - logic, OpenROAD flow
   * - hold_slack_fast
     - ≥ 0 ns
     - 0.196 ns
     - fast, 5% derate
     - logic, OpenROAD flow
   * - **Project rows**
     -
     -
     -
     -
   * - ota1_gain_slow_hot
     - ≥ 60 dB
     - 79.6 dB
     - ss, 85 °C, 1.9 V
     - extracted
   * - ota1_ugf_slow_hot
     - ≥ 10 MHz
     - 11.3 MHz
     - ss, 85 °C, 1.7 V
     - extracted
   * - ota1_pm_slow_hot
     - ≥ 55°
     - 79.6°
     - ss, 85 °C, 1.9 V
     - extracted
   * - ota1_tail_margin
     - ≥ 50 mV
     - 180 mV
     - ss
     - extracted
   * - ota2_tail_margin
     - ≥ 50 mV
     - 192 mV
     - ss
     - schematic
   * - fullscale_error
     - ≤ 2%
     - 0.25%
     - ss, ±40 mV
     - extracted
   * - offset_injected
     - ≤ 0.3 mV
     - 0.072 mV
     - ss, ±40 mV
     - extracted
   * - resistor_noise
     - 0.9 to 1.1
     - 1.00
     - every corner
     - kit model
   * - duty_error
     - ≤ 2%
     - 0.32%, clock low 49.9%
     - tt, ±160 mV
     - extracted
   * - trim_step
     - 0.2375 to 0.2625 mV
     - 0.251 to 0.258 mV
     - ss to ff
     - schematic
   * - trim_span_low, trim_span_high
     - ≥ 7.5 mV
     - 8.04 mV and 7.79 mV
     - ss
     - schematic
   * - trim_zero
     - ≤ 0.05 mV
     - 0.0005 mV
     - ff
     - schematic
   * - trim_dnl
     - ≤ 0.2 LSB
     - 0.087 LSB (16 samples)
     - tt, sample 2
     - schematic, mismatch
   * - trim_loop_pm
     - ≥ 55°
     - 67.6°
     - ss
     - schematic
   * - trim_startup
     - ≤ 2%
     - 0.26%
     - ss
     - schematic
   * - comp_delay
     - ≤ 20 ns
     - 1.6 ns
     - ss
     - schematic
   * - comp_sign
     - 1
     - 1
     - tt
     - schematic
   * - dac_pulse
     - ≤ 0.5 ns
     - 0.34 ns
     - ss
     - schematic
   * - dac_dead_time
     - ≥ 0.05 ns
     - 0.069 ns
     - ff
     - schematic
   * - range_gating, dac_idle_before_clock, dout_follow
     - 1
     - 1, 1 and 1
     - every corner
     - schematic
   * - startup_cycles
     - ≤ 32 cycles
     - 22 cycles
     - ff, both ranges
     - extracted
   * - loop_runs
     - ≤ 8 bits
     - 5 bits
     - ff, both ranges
     - extracted
   * - swing_headroom
     - ≥ 0.2 V
     - 0.68 V
     - ss, ±160 mV
     - extracted
   * - swing_headroom_low_supply
     - ≥ 0.2 V
     - 0.57 V (0.59 V at 85 °C)
     - ff, 1.7 V, -40 °C, ±160 mV
     - extracted
   * - swing_model_agreement
     - ≤ 25%
     - 12.2%
     - ff, ±40 mV
     - model against extracted
   * - sndr_corners
     - ≥ 85 dB
     - 93.1 dB (93.7 dB at ss)
     - ff, ±160 mV
     - model with the corner's parameters and noise

The loop at the corners
-----------------------

We read the bitstream and both integrator outputs cycle by cycle from the first clock
edge at each corner, on the extracted core, and mended what the DC rows had not seen
(doc/failures.rst gives each cause and the figures before the change):

- The trim DAC's gate loop let its units run at up to 200 times their current at power-up
  (0.5 V referred to the input at code 42), which overloaded the loop at full scale for up
  to 82 cycles. Its compensation now returns to vdd, so the follower holds the units off
  until the bias is up; after the first edge the output departs from its operating point
  by at most 19.6 mV at codes 0 and 63 (ff; 9.0 mV at ss, 3.2 mV at tt).
- OTA1 sat at the rails until five cycles after the first edge while its 45 pF load gates
  slewed. A copy of the loads now trips a pull-down on those gates while the loads carry
  under half their current, and OTA1's output common mode is within 50 mV of vcm by
  9.9 µs at every corner (+1.0 point on ±40 mV, the CI run's decks run to 25 µs).
- The RZ control held a DAC line on while the clock idled low before its first edge. Every
  line now stays open until the clock runs, so the clock may start at any time after the
  supply.
- At ff the zero (Rz·C2) had fallen to 1.36 T, and the comparator's latch resolved on its
  own imbalance for |v2| up to 18 mV, so the loop held runs of 9 to 14 equal bits and swung
  about twice as wide as its model. The zero now sits at 3.1 T nominal (TAUZ 3.04 µs at tt,
  3.71 µs at ss, 2.40 µs at ff from the block runs), and the comparator's tail is slowed
  so that its pair integrates the input before the latch regenerates.

From the modulator jobs of the same CI run (extracted; model with the corner's
parameters):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner, range
     - Start-up at ±1.0, cycles
     - Longest run at ±0.5
     - Headroom at ±1.0
     - v1, v2 rms at +1.0, transistors
     - Model rms against transistors
     - Model SNDR
   * - tt, ±40 mV
     - 16
     - 4
     - 0.84 V
     - 0.028, 0.032 V
     - 14.0%
     -
   * - tt, ±160 mV
     - 16
     - 4
     - 0.74 V
     - 0.113, 0.136 V
     - 4.6%
     - 93.3 dB (sndr)
   * - ss, ±40 mV
     - 0
     - 3
     - 0.75 V
     - 0.023, 0.026 V
     - 7.1%
     -
   * - ss, ±160 mV
     - 0
     - 3
     - 0.68 V
     - 0.091, 0.103 V
     - 8.9%
     - 93.7 dB
   * - ff, ±40 mV
     - 22
     - 5
     - 0.84 V
     - 0.035, 0.042 V
     - 12.2%
     -
   * - ff, ±160 mV
     - 22
     - 5
     - 0.71 V
     - 0.144, 0.191 V
     - 4.7%
     - 93.1 dB

The start-up is the count of cycles from the first edge until \|v2\| stays within twice its
peak over the window's last 128 cycles. OTA1's output common mode is within 50 mV of vcm
by 9.3 to 9.9 µs, so OTA1 integrates the input for 0.6 to 1.2 µs before the first edge
with every DAC line open. The loop works that off in 16 to 22 cycles at tt and ff; at ss
its swing before the window stays within twice its swing in the window (0 cycles).

Calibration
-----------

The calibration block drives zero high, so the chip's input multiplexer shorts the
modulator's inputs, and calibrates the ±40 mV range first, then ±160 mV. On each range it
starts from code 0 and sets the six bits MSB first. Each trial code runs 32 settling
cycles and then a triangular-weighted count over 4096 cycles,
count = Σ w_k (2 dout_k - 1) with w_k = min(k + 1, 4096 - k) and Σ w_k = 2048 · 2049.
A higher code raises the input-referred offset, so the bit is kept while the count is
below half a step: 2,623 on ±160 mV and 10,491 on ±40 mV (0.125 mV against DAC levels of
200 mV and 50 mV). The search therefore rounds to the nearest code. The block stores one
code per range and drives the code of the range in use.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Step
     - Cycles
   * - One trial
     - 32 + 4096 = 4,128
   * - One range, six bits
     - 24,768 (24.19 ms)
   * - Both ranges
     - 49,536 (48.375 ms at 1.024 MHz)

The calibration bench runs the block in Icarus under cocotb against the model at tt, with
the transistors' own offsets at code 32 and an injected offset on each range: both ends of
the trim span (+8.0 mV and -7.75 mV), half a step past each, and a sweep from -8.1 mV in
0.23 mV steps, which falls at every fraction of a step. 75 calibrations give 150 landings.
They run in five Icarus processes at once, each taking every fifth offset from reset.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Source
   * - Worst distance from the nearest code (calibration row, at most 1)
     - 0 codes
     - model, tt
   * - Landings on the nearest code
     - 150 of 150
     - model, tt
   * - Trim step per code
     - 0.255 mV
     - block run, tt (extracted core)

The thresholds take half of a 0.25 mV step while the step is 0.255 mV, so a landing can
fall one code from the nearest only within about 0.003 mV of a rounding boundary. None
did in this run.

The calibration logic after the stock OpenROAD flow on sky130_fd_sc_hd:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Cells, of which flip-flops
     - 631, 63
   * - Cell area, die
     - 5,120 µm², 12,958 µm²
   * - Routing and antenna violations
     - 0, 0
   * - Setup slack, slow and fast corner (5% derate)
     - 386.0 ns and 387.4 ns
   * - Hold slack, slow and fast corner (5% derate)
     - 0.865 ns and 0.196 ns
   * - Outputs unknown after reset (Icarus)
     - 0

The slow corner is sky130_fd_sc_hd's ss at 100 °C and 1.60 V and the fast corner its ff
at -40 °C and 1.95 V; both enclose the specification's supply and temperature ranges. The
flow script times the routed design at each corner with the flow's own parasitics, one
nominal extraction for both corners.

Model
-----

model/redzo_mod.sv updates once each half clock period. The first integrator integrates
the input, the offset at code 32, the trim and, in the clock's low half, the DAC pulse,
each referred to the input, with the leak of OTA1's finite gain. The second integrator
adds the zero (v2 = TAUZ/TAU2 · v1 + w, dw/dt = v1/TAU2). Each output clips at its
integrator's limit, and the comparator decides on v2 at the rising edge. Every bench that
uses the model first runs bench/model_blocks.sp at its own corner and takes the
parameters from it: the input conductance and the DAC, trim and input currents into held
virtual grounds, both integrators' transfer at 100 kHz with the amplifiers' finite gain
taken out, the amplifier gains at 10 Hz, and the output limits from DC sweeps (where the
amplifier's incremental gain has fallen to a tenth). The offset is the transistor
modulator's own at code 32.

Parameters at tt from the block run (extracted first integrator, other blocks schematic):

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Parameter
     - Value
     - Nominal
   * - TAU1 = Rin Cint
     - 0.987 µs
     - 0.944 µs (the drawn array adds about 1 pF a side)
   * - TAU2 = R2 C2, TAUZ = Rz C2
     - 5.684 µs, 3.037 µs
     - 5.600 µs, 3.027 µs (3.1 T)
   * - OTA1 and OTA2 gain at 10 Hz
     - 77.9 dB, 58.1 dB
     -
   * - Output limits, v1 and v2
     - 1.435 V, 1.578 V
     -
   * - DAC level, ±160 mV and ±40 mV
     - 199.71 mV, 49.95 mV
     - 200 mV, 50 mV
   * - Trim step
     - 0.255 mV
     - 0.25 mV
   * - Offset at code 32, ±160 mV and ±40 mV
     - +0.024 mV, -0.006 mV
     -

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Modulator job, tt
     - ±160 mV
     - ±40 mV
   * - agreement_pct_fs (±Vfs/2, at most 0.5%)
     - 0.045% of full scale
     - 0.015% of full scale
   * - Worst difference over ±0.5, ±0.75 and ±1.0 of full scale
     - 0.076% of full scale
     - 0.091% of full scale
   * - Peak |v1| at ±Vfs, transistors and model
     - 0.273 V, 0.253 V
     - 0.064 V, 0.070 V
   * - Peak |v2| at ±Vfs, transistors and model
     - 0.255 V, 0.240 V
     - 0.060 V, 0.066 V

Both peaks are read over the same measured window: the model's after each half-period
update, where its extremes lie, and the transistors' over the whole waveform. Before the
loop's mends the transistors swung about 60 mV more on v1 and 110 mV more on v2 at full
scale on ±40 mV than the model did, and we had not traced why. With the zero at 3.1 T and
the comparator's tail slowed, the peaks at full scale agree within 10% on both ranges at
tt, and the rms over the window within 14% at every corner (swing_model_agreement at ss
and ff, and the same figure of the tt jobs). The
latch's wrong decisions at small v2, which the model does not have, had widened the
loop's swings most on ±40 mV, where v2 is smallest; we did not run the tt points with
one of the two mends alone, so their shares are not separated.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the
noise figure is an estimate from .noise on the first integrator, the trim DAC and the bias
with the DAC held in return-to-zero and the bridge noiseless. The model's sndr run adds
white noise with the same in-band rms.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Source
   * - Noise, 10 Hz to 1 kHz, worst corner (at most 2.5 µVrms)
     - 2.16 µVrms at ff, ±160 mV
     - estimate from .noise, extracted core
   * - Density at 10 Hz, 100 Hz and 1 kHz
     - 241, 76.8 and 49.8 nV/√Hz
     - estimate from .noise, tt, ±160 mV
   * - SNDR over 1 kHz, full-scale sine on ±160 mV (stretch, at least 85 dB)
     - 93.3 dB
     - model, tt

Area
----

The drawn first integrator is 491.4 µm by 267.0 µm, 131,200 µm² (redzo_int1.area_um2 of
the CI run of 646cffb, extracted layout). The other blocks are not drawn yet. We estimated them
by reading each schematic's device sizes (MOS gate area times three for diffusion and
contacts, resistor bars with their pitch and heads, MIM units with their spacing) and
scaling the sum by 1.53, the ratio of the drawn core's area to the same sum over its own
devices. The calibration logic's area is the die of its OpenROAD run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Block
     - Area, µm²
     - Source
   * - First integrator (redzo_int1)
     - 131,200
     - drawn, extracted layout
   * - Second integrator with OTA2
     - 32,500
     - estimate from the schematic
   * - Trim DAC
     - 70,700
     - estimate from the schematic
   * - Bias
     - 11,000
     - estimate from the schematic
   * - Comparator and RZ control
     - 1,500
     - estimate from the schematic
   * - Calibration logic (redzo_cal)
     - 12,958
     - die of the flow run (cell area 5,120 µm², 631 cells)
   * - Total
     - 259,900
     - about 0.26 mm²

The trim DAC is the largest block after the first integrator: its 64 unit sources are
120 µm² each for 2% matching, and its mirrors take 360 devices of 16 µm².

Curves
------

The curves are drawn by doc/plots.py from the typical runs of the ota1, noise, model_sndr
and modulator benches on the code of b8b68a3, whose circuits are those of the CI run
above. We ran ``make plots``' four ``signoff sim`` commands one by one and then its
drawing command, since ``make plots`` stops with an error after the modulator's run,
where ``signoff sim`` judges sndr_corners at tt (doc/failures.rst).

.. figure:: ota1_loop.png

   OTA1 loop gain and phase in its integrator, extracted core, tt, ±160 mV range.

.. figure:: noise_density.png

   Input-referred noise density from 10 Hz to 1 kHz, an estimate from .noise with the
   DAC held in return-to-zero, extracted core, tt, ±160 mV range.

.. figure:: model_spectrum.png

   Output spectrum of the model for a full-scale sine at 300.8 Hz, 2^18 cycles, typical
   parameters from the block run and white noise of the .noise estimate's in-band rms.

.. figure:: transfer.png

   Error of the recovered input against the applied input on ±160 mV at tt, code 32:
   the six transistor points of the modulator job (extracted core) and a sweep of the
   model.

.. figure:: redzo_int1.png

   The drawn first integrator (layout/png.py).
