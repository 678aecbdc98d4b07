Design failures
===============

Each note gives what failed, its cause and the fix. Notes up to the trim DAC were met on
the schematic. The notes under Generator devices and Drawn core were met while moving the
schematics to the kit's generator devices and drawing the first integrator core.

OTA1
----

- **Load length.** The pfet loads at the length we first chose would not simulate,
  because the kit's pfet_01v8 models stop at L = 20 µm. We use 20 µm and a wider device.
- **Mirror width.** A mirror width error set a branch current away from its target.
  We resized the mirror for its ratio.
- **Bench parameter sweep.** ``alterparam`` takes one parameter a line, so a line with
  two left the second unchanged and the range sweep measured one range twice. We
  write one parameter a line.
- **UGF read at the wrong crossing.** The gain curve crosses 0 dB twice near the
  nulling zero, and the first reading took the rising crossing. The bench reads the
  falling crossing.
- **Phase margin 43° at ff.** A pfet second stage put its pole too low at the fast
  corner. We moved to an nfet second stage.
- **Margin cliff.** With a large nulling resistor the phase margin fell steeply from
  one corner to the next. We use about 1.1 kΩ, near 1/gm of the second stage.
- **REFP switch resistance.** The REFP switch resistance was too high against the
  40 kΩ Rdac units. We widened the switch.
- **Slow start-up.** The 45 pF load-gate node took tens of microseconds to charge. We
  doubled the bias current of that node.
- **Output common mode 38 mV low.** The first CMFB amplifier left the output common
  mode 38 mV below VCM. We rebuilt it as the present pair XMC1 and XMC2 into XMD and
  the tail part XM5B.
- **Unity gain 9.1 MHz hot with high passives.** OTA1's unity gain is about gm1/Cc. Its
  current is vcm/Rb from the bias block, so it falls with Rb at res high. The input pair
  runs in weak inversion (gm/Id of 24 at tt), so gm1 falls further when hot, and Cc grows
  at cap high. The ota1 bench had fed ib from an ideal 11.25 µA and no corner crossed ss
  with 85 °C, so neither showed it. Fed from redzo_bias as redzo_mod wires it, the bench
  read 9.11 MHz at ss, 85 °C and 1.7 V, and 9.06 MHz at ff with high passives, 85 °C and
  1.7 V (``signoff sim`` of the ota1 bench at commit 2d8f105, extracted core). ib1 now
  takes ten units of vcm/(8 Rb), not eight. Every current in OTA1 follows ib, so gm6 rose
  with gm1 and the phase margin rose too. Over 1.7 and 1.9 V and -40 and 85 °C at tt, ss,
  ff, ss with low passives and ff with high passives, the unity gain is now 11.27 MHz at
  worst (ff, high passives, 85 °C, 1.7 V) and the loop's phase margin 70.2° at worst (ff,
  85 °C, 1.9 V), against 66.5° before (``signoff sim signoff/redzo.toml ota1 --corner C
  --at temp=-40,85 --at vdd=1.7,1.9``, bench/crossings.toml for the passives, commit
  b8b68a3, extracted core). The supply current rose from 0.428 to 0.506 mA at tt, from
  0.382 to 0.451 mA at ss and from 0.490 to 0.579 mA at ff (modulator jobs of the CI runs
  of cec8b48 and 646cffb).

OTA2
----

- **pfet threshold.** The standard pfet_01v8 loads and output devices left no
  headroom at ss because of their threshold. We use pfet_01v8_lvt.
- **CMFB mirror ratio.** An error in the ratio between the CMFB load and the stage
  loads held the output common mode away from VCM. We set XM3 and XM4 as copies of
  the CMFB load XMC3.
- **Low phase margin.** The 700 kΩ R2 carries enough parasitic capacitance to add a
  pole near the unity-gain frequency. We shrank the input pair and added a 20 kΩ
  nulling resistor.
- **Resistor lengths.** The first lengths of R2 and Rz were computed from the sheet
  resistance at 30 °C instead of 27 °C. We recomputed them at 27 °C.

Trim DAC
--------

- **Simulation time.** With every unit source drawn as its own stacked pair, the trim DAC
  held 266 devices and made a modulator transient take 345 s, against 110 s without it
  (one schematic transient each at tt on ±160 mV, timed by ngspice).
  Groups of equal units now use m with mult set to the same count. The kit divides the
  mismatch draw by sqrt(mult), so a group varies as the sum of that many units would. A
  transient now takes about 90 s (run_seconds of the function bench at tt).
- **Fingered devices do not scale.** A first attempt used one device of 2^k fingers for
  bit k. The kit's models gave a 32-finger device 22.4 times the current of one finger in
  weak inversion, not 32. We use m and mult instead, which give exactly 32.
- **Trim without effect in the modulator.** Codes 24 and 40 gave the same density as
  code 32. The unit gates (tens of pF) were charged by the 31 nA of the reference diode,
  so after power-up they needed milliseconds to settle and the DAC was still off in the
  measured window. An operating-point bench could not show this. We drive the gates from
  an nfet follower biased by ibt, in a loop that forces the reference group to ibt/180,
  and raised ibt to four bias units. The trim bench now also runs a start-up transient
  and the loop's phase margin. After the fix, codes 24 and 40 moved the recovered offset
  by -2.03 mV and +2.01 mV (one schematic transient each at tt on ±160 mV, with the
  10-unit reference of that moment).
- **Unconnected input.** In the first follower version ibt reached no device inside the
  core, so every unit carried picoamperes. The bench's step of 1e-4 mV showed it.
- **Follower headroom.** A pfet follower needed 1.3 V of gate drive at 5.6 µA, leaving the
  unit gates too high to conduct. The follower is an nfet_01v8_lvt source follower.
- **Step 12% high.** With the reference group's drain 0.6 V above the unit drains, the
  step came out at 0.280 mV. The reference group has 11 units, which gives 0.251 to
  0.258 mV over the corners.

Generator devices
-----------------

- **OTA2 phase margin 58°.** Moving R2, Rz and OTA2's resistors from 1 µm to 1.41 µm
  bars of equal value dropped the phase margin from 73° to 58° at tt (ota2 bench,
  schematic, ``signoff sim``). The kit's res_high_po model carries capacitance to the
  substrate in proportion to area, and the wider bars doubled it at the second
  integrator's virtual grounds. These resistors use the 0.69 µm bar, which has about
  half the old area. The margin is 89° to 92° at tt, ss and ff.
- **Trim start-up read from integration noise.** After the bias resistors moved to 1.41 µm
  bars, trim_startup read 2.36% at ff, and 2.52% or 2.69% with one tail resistor fewer
  or more (trim bench, schematic). The output was settled by then. The transient's 0.1 µs
  step left noise of several percent on the nanoampere output currents, and a 0.2 µs step
  read 6% at the same instant. With a 0.02 µs step the output at 73 µs equals the
  operating point to 1e-4 %.
- **Trim gate loop 51.5° at a crossing.** With ss transistors and low passives the gate
  loop's unity gain rose to 47 kHz and its phase margin fell to 51.5° (``make crossings``,
  schematic). We raised the reference node's capacitor from 2.1 pF to 3.1 pF (three
  units). The margin is 65.4° at that crossing and 72° to 73° at tt, ss and ff.

Drawn core
----------

- **Latch-up rules on wide fingers.** The first input pair had eight fingers of 50 µm a
  side and failed the latch-up rule that keeps every diffusion within 15 µm of a tap
  (LU.2), and the 50 µm load fingers failed LU.3. Fingers are 25 µm wide.
- **Instances replaced by name.** ``magic::gencell`` called with the name of an instance
  that is already in the cell changes that instance instead of adding one. Every
  instance name carries its part's prefix.
- **Device probes on the extracted core.** The ota1 bench read the tail headroom from
  ``@m.xdut.xota.xm5a...``, which the extracted core does not have. The bench now biases
  copies of the two tail devices at the tail's own net voltages (xota_tail and
  xota_cmctl are labelled in the layout) and reads Vds - Vdsat from the copies.
- **A planted fault that went blind.** With the core drawn, the Miller-cap patch to
  circuits/redzo_ota1.spice changed nothing that was simulated. The layout fault is now a
  patch to the layout script (an Rdac40 unit left out of its chain, caught by lvs), and
  the circuit fault a patch to the trim DAC, which stays a schematic (its fixed unit
  steered to the wrong side, caught by trim_zero).

The loop at the corners
-----------------------

These notes were found by reading the bitstream and the integrator outputs cycle by cycle
from the first clock edge, at each corner, on the extracted core.

- **Start-up overload from the trim DAC.** At ss on ±40 mV, with the -2.6 mV bridge
  offset and code 42, the +1.0 point's bitstream held a run of 52 ones inside the measured
  window, v2 reached 0.99 V differential, and the loop settled only after 82 cycles
  (startup_cycles 82; ``signoff sim`` of the modulator job at ss and ff on a working
  tree between e7c2949 and fca7945, with the new zero, the old trim DAC and the old
  comparator). It read 1.23% low, fullscale_error's
  worst. At ff the same cause gave 48 cycles on ±40 mV (+1.0, code 42) and 76 cycles on
  ±160 mV (-1.0, code 20); a code near 32 or an input on the other side started clean.
  The trim DAC's gate-loop capacitors returned to vss, so at power-up the reference sat
  near 0 V while xpull, once ibt came up, pulled the unit gates down; the follower could
  not hold them, and the units ran at up to 200 times their current while xref charged
  the reference: +0.50 V referred to the input at code 42 at ss, 16.4 µs, and 1.4 to
  1.6 V at codes 0 and 63. Two of the three capacitors now return to vdd, so the
  reference rides the supply ramp and the follower holds the units off until ibt is up;
  a 0.2 pF capacitor to vss sets the power-up offset, and xpull sinks about three times
  ibt so that the gate settles before the ramp ends. The largest departure after the
  first edge at codes 0 and 63 (startup_excursion_mv, bench/trim.sp) fell from 1,600,
  1,536 and 1,470 mV to 8.9, 3.1 and 19.6 mV at ss, tt and ff (``signoff sim`` of the
  trim bench, schematic). At ss it is a deficit: the units come on only as the loop
  settles, by about 20 µs. It cannot go much lower with this loop: 3 nA units 20 µm long
  have a transit frequency near 26 kHz, so the loop takes about 4 µs to settle. xpull
  costs 15 to 20 µA of supply.
- **OTA1 at the rails after power-up.** With the trim DAC mended, the +1.0 point at tt on
  ±40 mV still took 34 cycles to settle (limit 32). ib turned OTA1's tail on while XMB1
  alone slewed the 45 pF of load gates for about 4.5 µs, so both outputs rose to vdd,
  lifted vgp and vgn through the integrating capacitors and, coming back, pulled the tail
  out of saturation and sat at vss; OTA1 integrated again only at about 15.5 µs, five
  cycles after the first clock edge, and the loop decided blind meanwhile. XMPULL now
  pulls biasp down while XMSENSE, a copy of the loads, carries less than XMSINK (35% to 48%
  of the load current), and is off in operation (3.6 pA at ff). OTA1 leaves saturation
  with its output common mode within 50 mV of vcm at 9.5, 10.4 and 9.3 µs at tt, ss and ff
  (extracted core, start-up of the +1.0 point on ±40 mV, run to 25 µs).
- **The DAC held on before the first edge.** With OTA1 up before the first edge, that
  point took 36 cycles and the -1.0 point 73 (from 4): the clock idles low before its
  first edge, so the RZ control held dp or dn on with the comparator's power-up state,
  and OTA1 integrated the input against a DAC pulse of 10 µs (v1 at -0.38 V by the edge).
  With the bench's clock held high until 10 µs instead, both points read 0 cycles (copies
  of the decks, not kept). The RZ control now keeps every line open until the clock runs:
  a node charged on each CLK high and leaking through a long stack (it falls by at most
  0.3 V in a CLK-low half) gates the range selects. The rzctl bench holds it
  (dac_idle_before_clock).
- **The zero followed the RC spread.** The plan placed Rz·C2 at 1.75 T from the
  (1 - z⁻¹)² prototype. At ff it fell to 1.36 T and the loop lost its damping. The ideal
  loop of the plan's form (bench/ideal_loop.tcl: the model with ideal blocks, 4,096
  cycles after 256 from rest, densities 0.395 to 0.405 and 0.795 to 0.805 in steps of
  0.001) gives:

  ========  ===============  ===============  ===========  ===========
  Zero      Runs near 0.4    Runs near 0.8    Largest x1   Largest x2
  ========  ===============  ===============  ===========  ===========
  1.26 T    4 to 8           20 to 23         2.62         14.7
  1.36 T    4 to 8           19 to 22         2.58         13.3
  1.75 T    5                12 to 19         2.06         10.8
  2.2 T     4 to 5           12 to 13         1.62         7.3
  2.26 T    3 to 4           12 to 13         1.59         7.5
  2.4 T     3 to 4           12 to 13         1.48         7.2
  3.1 T     3 to 4           10 to 12         1.43         8.1
  3.7 T     3 to 4           10 to 11         1.37         8.8
  3.9 T     3 to 4           10 to 11         1.36         9.3
  ========  ===============  ===============  ===========  ===========

  x1 and x2 are v1 and v2 in units of V1s = T·Vdac/τ1 with τ2 = T. The zero now sits at
  3.1 T nominal (Rz 374.6 kΩ), 2.26 T at the low end of the spread (0.728 of nominal)
  and about 3.9 T at ss. A larger zero raises v2 near half scale (x2 4.5 to 5.8) but
  lowers it near full scale (10.8 to 8.1), where the headroom rows read it, so R2 stays
  at 700 kΩ.
- **The comparator misread v2 at ff.** With the zero moved, the ff loop still ran longer
  and swung wider than the model with its own block parameters: on ±40 mV at +0.5 of full
  scale, runs of 7 to 8 against 4 and v1's rms 0.062 V against 0.035 V; on ±160 mV the
  rms of v2 at full scale differed by 35%. Read cycle by cycle (ff, ±40 mV, +20 mV,
  code 32), 55 of 251 decisions went against the sign of v2 at the rising edge, for |v2|
  up to 18 mV, and v2 held steady within 1 mV over the edge, so the latch itself decided
  wrong. The tail (w = 4 µm, l = 0.15 µm) pulled the StrongARM's nodes from 1.9 V to
  1.0 V in 0.25 ns at ff, before the input pair had integrated the input, and the latch
  resolved on its own imbalance. A tail of w = 1 µm, l = 0.5 µm gave no wrong decision
  in the same run, runs of at most 5 and v1's rms 0.038 V; comp_delay reads 1.6 ns at ss
  (limit 20 ns). The comparator bench (inputs through 50 Ω, 1 ns clock edge, ±1 mV) did not
  show it, nor did copies of it at ff with a 0.1 ns edge and with 5 kΩ or 20 kΩ in series
  with each input, so the bench does not cover this and the loop's own rows hold it.

Benches
-------

- **Trim code from the typical step.** With 64 settling cycles the injected bench read a
  -2.63 mV offset at ff on ±40 mV, picked code 43 from the 0.25 mV step, and left
  0.273 mV against the 0.3 mV limit, because the step is 0.258 mV at ff (CI run of
  9b34628, extracted). Code 42 would have left about 0.04 mV. The trim now also runs the
  neighbouring code when the residual exceeds half a step and keeps the smaller residual,
  as the calibration's last bit would.

- **Runs in flight beyond the cores.** signoff ran eight command jobs at once, and each
  started all its points at once, so 17 to 20 transients shared the 8 cores for the first
  20 minutes of the CI run of a98f900 and a point took about 13 minutes. Every ngspice run
  of the command benches now goes through one pool (bench/pool.tcl), at most a run a core
  on the machine, and each job trims once for all the points of its corner and range.
- **The pool saw one core.** The first pool let one job run and held the other waiting:
  it took its size from ``nproc``, which honours OMP_NUM_THREADS before the affinity mask,
  and signoff sets OMP_NUM_THREADS=1 for a command bench. The pool now runs ``nproc`` with
  OMP_NUM_THREADS and OMP_THREAD_LIMIT unset.
- **make sim printed its runs only at the end.** The first follower piped ``tail -F``
  into awk, and the machine's awk (mawk) reads a pipe in blocks, so the run lines came
  out when the job ended. bench/follow.tcl now reads the job's logs once a second.
- **Solver settings that move the bitstream.** With 8 transients in flight, ``.options
  klu`` took 15% to 20% less CPU time but changed the weighted density over the 256
  measured cycles at three of four points (+0.5 of full scale at code 32, ss and ff on both
  ranges): by 2, 10 and 2 weight units of 16,512 at ff on ±160 mV, ff on ±40 mV and ss on
  ±40 mV. chgtol = 1e-13 with KLU took 30% to 41% less and moved all four, and adding
  trtol = 10 moved the density at ss on ±160 mV by 0.014 (2.8 mV). No setting is taken,
  since each must give the same density at ss and ff on both ranges (README, Sign-off
  cost).
- **A test that asked more than the density gives.** Moving the input by 0.1 µV moved the
  weighted sum by up to 18 units at ff, so a setting judged by one run against one run
  was refused by the density's own spread. Settings are now judged by paired runs
  (bench/solver.tcl, doc/solver.rst): the reference and the setting at the same six
  inputs at each of the four points, the mean difference in recovered input within
  25 µV, and the mean of each loop figure within the reference's spread over its six
  runs.
- **KLU moves the loop figures.** Under the paired runs ``.options klu`` kept the
  recovered input within 9.1 µV of the reference at every point and took 18% to 23% less
  CPU time, but one of its six runs at ss on ±40 mV held a run of 6 equal bits where all
  six reference runs held 5, and at ff on ±160 mV its rms of v1 and v2 over the window
  (0.298 V and 0.192 V, mean of six) lay above the reference's spread (0.254 to 0.282 V
  and 0.147 to 0.191 V). KLU is not taken. abstol = 1e-10, vntol = 1e-5 and
  chgtol = 1e-12 with KLU took 44% to 51% less and read the input up to 2.4 mV low at ss,
  and a 50 ns maximum step with KLU stretched the start-up at ss on ±160 mV to 41 cycles.
- **KLU after the loop's mends.** On 0ef4460 (zero, trim DAC and comparator mended) KLU
  again missed by one figure: its mean longest run at ff on ±160 mV was 4.83 against the
  reference's 5 in all six runs. On 78abbd7 (OTA1's start-up and the RZ control's clock
  gate added) its means lay within 2 µV of the reference and inside every spread, with
  17% to 22% less CPU time, and it is taken (doc/solver.rst).
- **The bench order did not move the jobs.** With the offset bench listed before the
  modulator bench in signoff/redzo.toml, signoff still started the six modulator jobs
  first (0 to 10 s) and the offset jobs two at a time behind them (12 s, then one as each
  ended), since it starts the jobs as its rows come, and the modulator's rows come first
  in the locked limits. The order was put back, and ``make test`` gives signoff 1.5 jobs
  a core (``-j``), so that the offset jobs start beside the modulator jobs while the pool
  still holds the ngspice runs to one a core.
- **The block deck at ff.** The model's block deck had run only at tt. At ff its second
  limit sweep, ±27 µV about the balance point, stopped where the second integrator's
  incremental gain had fallen to 41 against a tenth of its peak at 38, so the measure
  failed and the whole modulator job with it. The sweep now spans ±36 µV in 61 points.
- **make sim and make plots stop after their runs (open).** ``signoff sim`` judges every
  row that reads a bench at the corner it runs, whatever the row's corners, and exits 1
  when one gives no value. The modulator job prints corner_sndr_db only at ss and ff, so
  at tt sndr_corners gives none and both targets stop after the modulator job, although
  every run and figure is there (found after the CI run of cec8b48; not mended yet). The
  mend is to run the model's sine on ±160 mV at tt too, at about 10 s.
- **make -n started a sign-off.** A recipe line that holds ``$(MAKE)`` runs even under
  ``make -n``, so a dry run of the first ``make test`` that ran the unit tests beside the
  sign-off through ``$(MAKE) unit`` started ``signoff run`` itself, which we stopped. The
  recipe now runs the unit tests' commands directly.

Model and calibration logic
---------------------------

- **Zero read 36% high.** The first block run read v2/v1 of the second integrator at
  10 kHz and took Rz/R2 from its real part: 0.42 against 0.305. The 50 MΩ resistors that
  give the open integrators their operating point add a real part of |Zc|²/50 MΩ to the
  feedback impedance (79 kΩ at 10 kHz), and OTA2's finite gain adds more. The bench now
  reads both transfers at 100 kHz, where the 50 MΩ paths add under 0.4%, and takes the
  amplifiers' gain out of each with v(out)/v(vg) from the same .ac run. TAUZ is 1.726 µs
  and TAU2 5.649 µs at tt (model bench, extracted).
- **Search rounding the wrong way.** The first calibration logic kept a bit when the
  count was above minus the threshold, which is right if a higher code lowers the offset.
  The block run showed the opposite (code 0 at -8.16 mV, code 63 near +7.9 mV), so that
  search would land up to a code away from the nearest one and round away from it. The
  bit is now kept while the count is below the threshold. The calibration bench then
  landed within one code on all 150 landings, on the nearest code in 148.
- **Block run saturated by an offset.** Under the trim steering fault, code 32 sat one
  step off, the first integrator's operating point (DC gain 1250 through the 50 MΩ paths)
  moved by 0.3 V, and the second integrator stayed saturated over its whole ±27 µV sweep.
  The limit measure found no crossing, so the fault run crashed instead of failing the
  calibration row (``signoff run --only faults``). The .ac and the second sweep now sit at
  the input where v1 crosses zero, the first sweep spans ±2.7 mV, and a pair of limits
  that does not straddle zero fails.
- **Noise density not written.** ``wrdata`` after ``.noise`` found no inoise_spectrum,
  because the analysis leaves its integrated plot current, and the deck printed an error
  line. The deck selects the spectrum plot first.
- **Model peaks read at one edge.** bench/model_dc.sv read the model's peaks once a period,
  in a block at the falling edge that ran before the model's update there, so it saw only
  the values left by each rising edge, while the transistor bench takes the peak over the
  whole window. The testbench now reads after every half-period update over the same
  window. With the tt parameters of one block run (extracted core) the model's peaks on
  ±40 mV grew by up to 7 mV, and at +0.5 of full scale the model still swings ±0.08 V on
  v1 against the transistors' ±0.10 V, a difference that we have not traced.
- **Output-limit sweeps.** DC sweeps of 201 points per integrator took 3.5 minutes with
  the extracted core. 61 points read the same limits to 1 mV (1.463 V and 1.577 V) in
  about a minute (91 points for the first sweep since it was widened).

Listed misses
-------------

- **test_white_noise_in_band** (tests/test_spectrum.py) expects one record of 2^16
  samples with white noise to read its SNDR within 1.5 dB of the value computed from the
  rms. The band then holds 64 bins, about 16 of them independent under the window, so the
  figure spreads by 1.3 dB (one sigma over seeds 0 to 199), and seed 1 reads 1.7 dB low.
  The case stays in as an expected failure. The average of 64 records reads within 0.5 dB
  (test_white_noise_in_band_average), and the model's sndr run uses 2^18 samples.
