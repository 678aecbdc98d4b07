Design failures
===============

Each note gives what failed, its cause and the fix. All were met on the schematic.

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
