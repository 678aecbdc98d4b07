Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification and the
plan and working cases by hand and with an ideal loop model. A second reading of the plan
added two cases (11 and 12). Every finding was taken into the plan or the design. The
table gives the failing case, its severity, the fix, the test or run that covers it and
its result. Results are schematic figures from the `signoff run` of `bash .ci/run` in a
fresh clone of commit b0a1fb1, on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 4 26 14 26 16 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1
     - OTA1 gain read from the loop gain of the integrator, where the feedback factor is
       zero at DC, so the loop gain peaks near 27 dB and crosses 0 dB twice.
     - ota1_gain fails on any design.
     - Gain and unity-gain frequency from A = v(outp, outn)/v(vgp, vgn) in the same .ac;
       phase margin at the falling crossing of the double-injection loop gain.
     - ota1 and ota2 benches
     - Met. OTA1 gain 76.1 dB, UGF 13.4 MHz, PM 64.2° at worst (ff). OTA2 PM 73.7°.
   * - 2
     - The range-ratio operating point has no virtual ground, so OTA1 rails and the ratio
       reads 3.07 in every sample.
     - range_ratio fails.
     - The dacratio bench holds vgp and vgn at VCM through 0 V probes and takes the ratio
       of the probe currents.
     - dacratio, 16 mismatch samples
     - Met. Ratio 3.993 to 4.011 over 16 samples at tt.
   * - 3
     - A sigma of offset magnitudes reads 0.6 σ, so a design with σ = 4.1 mV passes.
     - offset_sigma cannot fail.
     - Raw offsets print signed. Only offsets judged against a maximum print as
       magnitudes.
     - offset bench, unit test offset-negative
     - Met. Signed offsets give σ = 0.34 mV on ±160 mV. The unit test passes.
   * - 4
     - The bridge fed from the IP's vdd adds 1.8 mA to the supply current.
     - supply_current fails.
     - The bridge has its own source at {vdd}. idd_ma is the IP's own vdd source.
     - function bench
     - Met. 0.405 mA at tt with the bridge on its own source.
   * - 5
     - On ±40 mV, 1.2% gain error and a 0.275 mV trim residual add to 2.6% at -20 mV.
     - recovered_error and function_typ fail on ±40 mV.
     - Gain error held to 0.7% on both ranges. Rin and every Rdac are one 40 kΩ unit,
       Vref = 0.8 V, and the trim code rounds.
     - modulator and function benches, both ranges
     - Met. function_typ 0.20% at worst (±40 mV), recovered_error 0.33% at worst (ff, ±40 mV).
   * - 6
     - The loop swings were understated. At ff OTA1 needed 1.1 V differential with
       Cint = 12 pF.
     - recovered_error at ff if OTA1 clips.
     - Cint 24 pF, C2 8 pF, R2 700 kΩ, Rz 214 kΩ, swings budgeted at ff.
     - modulator bench prints peak |v1| and |v2|
     - Peak |v1| 0.80 V and |v2| 0.53 V differential at half scale (ff, ±160 mV), with recovered_error met.
   * - 7
     - A PMOS input pair has 65 to 135 mV of tail headroom at ss, -40 °C, 1.7 V.
     - Every row fails at ss.
     - nfet_01v8_lvt input pairs with pfet loads.
     - ota1 and ota2 benches print the tail's Vds - Vdsat
     - Met. Tail margin 196 mV (OTA1) and 192 mV (OTA2) at ss.
   * - 8
     - The calibration search truncates, and a plain 4096-cycle count misreads by
       0.6 step.
     - calibration and the 0.3 mV offset after calibration fail.
     - Triangular-weighted count against a half-step threshold, so the search rounds.
     - calibration bench
     - Not built yet. Listed in signoff/pending.
   * - 9
     - Six binary bits steered between sides give (2c - 63) units, so code 32 is
       +0.125 mV and an odd current flows into the open integrator in .noise.
     - Trim span and zero wrong. The noise operating point is displaced.
     - A fixed unit on the n side. The noise bench has a noiseless 50 MΩ DC path across
       each Cint.
     - trim bench at codes 0, 31, 32, 33 and 63, noise bench
     - Met. Code 32 gives 0.0005 mV, the step is 0.251 to 0.258 mV, and the span reaches -8.04 and +7.79 mV at worst.
   * - 10
     - OTA1 with nfet loads of the pair's area has 1.5 to 2.1 µV of load flicker noise.
     - noise fails at ff.
     - pfet loads of 4000 µm² each with gm_load/gm_in ≤ 0.5, resistor noise at ff values.
     - noise bench, every corner, both ranges
     - Met. 2.17 µVrms at ff on ±160 mV.
   * - 11
     - Full scale is never applied to the transistors. Corners run at half scale, so an
       OTA1 that clips at ±0.45 V at ff meets every row while ±160 mV at full scale loses
       integrator charge.
     - Wrong density at full scale, seen by no row.
     - Transients at +Vfs and -Vfs on both ranges at ss and ff, held to 2% by the project
       row fullscale_error.
     - fullscale bench
     - Met. 0.17% at worst (ss, ±160 mV). Peak |v1| 0.70 V and |v2| 0.98 V differential at full scale (ff, ±160 mV).
   * - 12
     - The DAC pulse equals the CLK-low time, so the gain follows the clock's duty cycle,
       and the port table gave no tolerance. With CLK low for 49% a 20 mV input reads 2%
       high.
     - recovered_error depends on a clock the IP does not control.
     - The port table states that CLK is low for 50% ±0.1% of the period, and the gain
       budget takes the 0.2% that this allows. One run at the limit.
     - duty bench, CLK low 49.9%, project row duty_error
     - Met. 0.25% at worst (±160 mV), against 0.2% expected from the duty alone.
