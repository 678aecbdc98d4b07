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
