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
   * - References
     - refp 1.30 V, refn 0.50 V, vcm 0.90 V, each through 50 Ω or less
   * - Input
     - a bridge of 1 kΩ arms (500 Ω a side), common mode vdd/2
   * - Input range
     - ±40 mV or ±160 mV differential; the DAC level is 1.25 times the range

The DAC pulse lasts exactly the clock's low time, so the gain follows the duty cycle: a
clock low for 49% of the period reads the input 2% high. The ±0.1% duty tolerance adds
0.2% to the gain error budget, which grows from 0.7% to 0.9% on both ranges. The duty
bench runs the modulator with the clock low for 49.9% of the period (duty_error below).

Performance
-----------

RESULTS_INTRO

RESULTS_TABLE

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

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Source
   * - Worst distance from the nearest code (calibration row, at most 1)
     - CAL_WORST
     - model, tt
   * - Landings on the nearest code
     - CAL_NEAREST of 150
     - model, tt
   * - Trim step per code
     - 0.255 mV
     - block run, tt (extracted core)

The two landings one code away both sit at a rounding boundary: their residuals are
0.126 mV and 0.129 mV against 0.128 mV, half of the 0.255 mV step, while the thresholds
assume 0.25 mV. The logic after the flow:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Cells, of which flip-flops
     - FLOW_CELLS, 63
   * - Cell area, die
     - FLOW_CELL_AREA µm², FLOW_DIE µm²
   * - Routing and antenna violations
     - 0, 0
   * - Setup slack, slow and fast corner (5% derate)
     - FLOW_SETUP
   * - Hold slack, slow and fast corner (5% derate)
     - FLOW_HOLD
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
     - 5.649 µs, 1.726 µs
     - 5.600 µs, 1.709 µs
   * - OTA1 and OTA2 gain at 10 Hz
     - 77.3 dB, 58.1 dB
     -
   * - Output limits, v1 and v2
     - 1.463 V, 1.577 V
     -
   * - DAC level, ±160 mV and ±40 mV
     - 199.71 mV, 49.95 mV
     - 200 mV, 50 mV
   * - Trim step
     - 0.255 mV
     - 0.25 mV
   * - Offset at code 32, ±160 mV and ±40 mV
     - -0.024 mV, below 1 nV
     -

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Model bench, tt
     - ±160 mV
     - ±40 mV
   * - agreement_pct_fs (±Vfs/2, at most 0.5%)
     - AGREE160
     - AGREE40
   * - Difference at +Vfs
     - 0.030% of full scale
     - 0.091% of full scale
   * - Peak |v1| at +Vfs, transistors and model
     - 0.316 V, 0.341 V
     - 0.122 V, 0.073 V
   * - Peak |v2| at +Vfs, transistors and model
     - 0.229 V, 0.201 V
     - 0.127 V, 0.043 V

On ±40 mV the transistors' peak swings are larger than the model's, by about 50 mV on v1
and 85 mV on v2, while their recovered inputs agree to 0.09% of full scale. We have not
traced that difference. It does not scale with the range as a DAC level would, and both
swings stay far below the limits.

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
     - NOISE_WORST
     - estimate from .noise, extracted core
   * - Density at 10 Hz, 100 Hz and 1 kHz
     - 237, 76.5 and 50.2 nV/√Hz
     - estimate from .noise, tt, ±160 mV
   * - SNDR over 1 kHz, full-scale sine on ±160 mV (stretch, at least 85 dB)
     - SNDR_DB
     - model, tt

Area
----

The drawn first integrator is 491.4 µm by 267.0 µm, 131,200 µm² (redzo_int1.area_um2 of
the CI run below, extracted layout). The other blocks are not drawn yet. We estimated them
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
     - 10,900
     - estimate from the schematic
   * - Comparator and RZ control
     - 1,500
     - estimate from the schematic
   * - Calibration logic (redzo_cal)
     - FLOW_DIE
     - die of the flow run (cell area FLOW_CELL_AREA µm², FLOW_CELLS cells)
   * - Total
     - TOTAL_AREA
     - about 0.26 mm²

The trim DAC is the largest block after the first integrator: its 64 unit sources are
120 µm² each for 2% matching, and its mirrors take 360 devices of 16 µm².

Curves
------

The curves are drawn by ``make plots`` (doc/plots.py) from the typical runs of the ota1,
noise, model_sndr, function and model benches PLOTS_RUN.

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
   transistor points of the function bench (extracted core) and a sweep of the model.

.. figure:: redzo_int1.png

   The drawn first integrator (layout/png.py).
