Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification and the
plan and working cases by hand and with an ideal loop model. A second reading of the plan
added two cases (11 and 12). A reading of the landed schematic design and of the revised
plan for the drawn core added cases 13 to 17, and a reading of the plan for the model and
the calibration logic added cases 18 to 23. A reading of the plan for the next stage and
of the landed design's sign-off cost added cases 24 and 25. Every finding was taken into
the plan or the design. The table gives the failing case, its severity, the fix, the test or run that
covers it and its result. Results of cases 1 to 12 are schematic figures from the
`signoff run` of `bash .ci/run` in a fresh clone of commit b0a1fb1. Results of cases 13
to 17 come from the `signoff run` of `bash .ci/run` in a fresh clone of commit 38082a8,
with the first integrator extracted and the other blocks as schematics. Results of cases
18 to 23 come from the `signoff run` of `bash .ci/run` in a fresh clone of commit ba229ab,
which ended in SIGNOFF PASS. Those runs were made on 2026-12-25. Results of cases 24 and
25, and of the cases whose benches were merged into the modulator job (4, 5, 11, 12, 16,
17 and 18), come from `bash .ci/run` in a fresh clone of commit 33335ea on 2026-12-26,
which ended in SIGNOFF PASS; the run of 7c9b192 gave the same table in 2,376 s. A reading
of the sign-off cost after those runs added cases 26 to 28. Their results come from the
paired solver runs of commits 6b5efb3 and cf3d70c (doc/solver.rst) and from `bash .ci/run`
in a fresh clone of commit 548dcf4 on 2026-12-26, which ended in SIGNOFF PASS on both
configurations in 2,160 s with the same table. The run of a75b7e6 gave the same table in
2,258 s. A cycle-by-cycle reading of the landed design's waveforms at the corners added
cases 29 to 32. Their results come from `bash .ci/run` in a fresh clone of commit cec8b48
on 2026-12-26, which ended in SIGNOFF PASS on both configurations in 1,823 s, and the
figures before the change from ``signoff sim`` runs of the modulator job named in
doc/failures.rst.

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
     - modulator job at tt
     - Met. 0.415 mA at tt with the bridge on its own source.
   * - 5
     - On ±40 mV, 1.2% gain error and a 0.275 mV trim residual add to 2.6% at -20 mV.
     - recovered_error and function_typ fail on ±40 mV.
     - Gain error held to 0.7% on both ranges. Rin and every Rdac are one 40 kΩ unit,
       Vref = 0.8 V, and the trim code rounds.
     - modulator job, both ranges, every corner
     - Met. function_typ 0.13% at worst (tt, ±160 mV), recovered_error 0.45% at worst (ss,
       ±40 mV, where the trim residual of 0.084 mV is 0.44% of the 20 mV input).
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
     - modulator job, ±1.0 of full scale at every corner
     - Met. 1.23% at worst (ss, ±40 mV, trimmed with the -2.6 mV bridge offset). Peak
       |v1| 0.80 V differential (ff, ±160 mV) and |v2| 1.12 V (ff, ±40 mV).
   * - 12
     - The DAC pulse equals the CLK-low time, so the gain follows the clock's duty cycle,
       and the port table gave no tolerance. With CLK low for 49% a 20 mV input reads 2%
       high.
     - recovered_error depends on a clock the IP does not control.
     - The port table states that CLK is low for 50% ±0.1% of the period, and the gain
       budget takes the 0.2% that this allows. One run at the limit.
     - modulator job at tt, CLK low 49.9%, project row duty_error
     - Met. 0.32% at worst (±160 mV), against 0.2% expected from the duty alone.
   * - 13
     - The schematic names res_high_po at w = 1 µm and MIM squares of 50 to 63 µm, which
       no generator of the kit draws, so netgen cannot pair the drawn devices with it.
     - lvs fails on the drawn core, and no extracted row can be met.
     - Every res_high_po is a generator width: the 40 kΩ unit is one 1.41 µm bar
       (l = 172.48 µm) in Rin, Rdac and the bias; the second integrator's and OTA2's
       resistors use 0.69 µm bars. Every MIM is a unit of at most 30 µm a side. A project
       row checks that the 40 kΩ unit still makes 4kTR noise.
     - lvs of signoff/redzo_int1.toml, every row at every corner, resistor_noise
     - Met. LVS matches and DRC is clean (KLayout's deck and Magic's full rules). Noise of
       one unit is 1.00 times 4kTR at every corner. Every row is met.
   * - 14
     - With redzo_int1 drawn, the planted Miller-cap patch edits a schematic that is no
       longer simulated, so ota1_pm still passes.
     - The fault check fails for a reason unrelated to the design.
     - The layout fault is a patch to the layout script (one Rdac40 unit left out of its
       chain), rebuilt by ``make layout``. The circuit fault aims at the trim DAC, which
       stays a schematic (its fixed unit steered to the wrong side).
     - [[fault]] entries of signoff/redzo_int1.toml and signoff/redzo.toml
     - Met. lvs catches the layout fault, and trim_zero catches the circuit fault with
       0.25 mV at code 32.
   * - 15
     - The ota1 bench reads the tail headroom from devices by schematic name, which the
       extracted core does not have.
     - ota1_gain, ota1_ugf and ota1_pm fail at every corner on the extracted core.
     - The bench biases copies of the two tail devices at the voltages of the labelled
       nets xota_tail and xota_cmctl and at ib, and reads Vds - Vdsat from the copies.
     - ota1 bench on the extracted core
     - Met. Tail margin 188 mV at worst (ss). Gain 76.4 dB, UGF 12.7 MHz and PM 64.9° at
       worst (ff).
   * - 16
     - Without mismatch every corner trims to code 32, so a trim DAC that settles wrongly
       in the loop at ss or ff meets offset_trimmed.
     - A trim fault at the corners is seen by no row.
     - The modulator job at ss and ff unbalances the bridge by +3.1 mV on ±160 mV and
       -2.6 mV on ±40 mV, trims, and holds the residual to 0.3 mV (project row
       offset_injected), then runs its DC points on that trim.
     - modulator job, ss and ff, both ranges
     - Met. Codes 20 and 42 at both corners, residual 0.084 mV at worst (ss, ±40 mV).
   * - 17
     - The largest generator MIM is 1.82 pF, so twelve units give 21.8 pF and OTA1 swings
       past its linear range at ff.
     - fullscale_error and recovered_error at ff at risk.
     - 13 units a side (23.6 pF; the drawn array adds about 1 pF a side between the
       plates).
     - modulator job, ±1.0 of full scale at every corner
     - Met. fullscale_error 1.23% at worst (ss, ±40 mV). Peak |v1| 0.80 V differential
       (ff, ±160 mV).
   * - 18
     - The model's parameters had no output limit, so an OTA1 that clips at full scale
       would still give the model a clean SNDR.
     - sndr and model_agreement blind to clipping.
     - The model clips each integrator where its amplifier's incremental gain has fallen
       to a tenth, read from DC sweeps in the block run, and the modulator job at tt runs
       the model at ±1.0 of full scale beside the transistors and prints both peak swings.
     - modulator job at tt, both ranges
     - Met. Limits 1.46 V and 1.58 V differential. At ±Vfs on ±160 mV the transistors
       swing 0.40 V (v1) and 0.32 V (v2), the model 0.38 V and 0.27 V, and the recovered
       inputs differ by 0.03% of full scale (0.14% on ±40 mV).
   * - 19
     - A model offset typed in would let the search on the model see another offset than
       the transistors have.
     - calibration judged on the wrong offset.
     - The model's offset is the transistor modulator's own at code 32 at the same corner,
       read from a shorted-input run in the model and calibration benches.
     - model and calibration benches
     - Met. -0.024 mV on ±160 mV and below 1 nV on ±40 mV at tt.
   * - 20
     - A trim-step fault that the model copies (the MSB group one unit short) leaves
       model_agreement and calibration met.
     - The circuit fault that must move a model figure is never caught.
     - The fault swaps the trim DAC's steering gates, so the step that the block run
       reads turns negative and the search walks away from the nearest code.
     - [[fault]] tests/faults/trim_steering_swapped.patch, fails spec:calibration
     - Met. The block run reads a step of -0.255 mV, and calibration fails with 63 steps
       (offsets at one end of the span land on the other).
   * - 21
     - A count window one cycle short moves the triangular count by at most 1 against
       thresholds of 2,623 and 10,491, so no decision changes.
     - The logic fault is never caught.
     - The logic fault swaps the two ranges' thresholds, so the ±160 mV range keeps a bit
       up to a residual of 0.5 mV and a -0.1 mV offset lands two codes off.
     - [[fault]] tests/faults/cal_thresholds_swapped.patch, fails spec:calibration
     - Met. calibration fails with 2 steps on ±160 mV.
   * - 22
     - The stock flow loads a derate file only if the platform has one, and sky130hd has
       none, so slack is judged without the 5% derate.
     - The four slack rows judged on an easier bar.
     - flow/redzo_cal.sdc sets ``set_timing_derate -early 0.95 -late 1.05``; the flow bench
       reads the derate back from the timing session that reports the slacks and fails if
       it is missing or weaker.
     - flow bench and its unit tests
     - Met. Derate 0.95 and 1.05 read back. Setup slack 386.0 ns (slow) and 387.4 ns
       (fast), hold slack 0.865 ns (slow) and 0.196 ns (fast).
   * - 23
     - The new measurements had no tests, and a parser that defaults to zero would pass
       flow_antenna with a missing report. A model bench that ran both ranges each time
       would double its transistor runs.
     - A check that cannot run reads as passed.
     - Unit tests of agreement_pct_fs, the block-run parser, the landings and
       worst_steps, sndr_db, unknown_outputs and the flow's reports, each with a known
       answer, unequal values in both orders and missing or garbled input. The model
       bench runs only the range of $SIGNOFF_SPAN.
     - ``make unit``
     - Met. 129 Tcl cases pass, and 48 of 49 Python cases. The 49th is a listed miss, a
       spectrum case whose tolerance is tighter than one record's spread (doc/failures.rst).
   * - 24
     - About 92 modulator transients, every job trimming again before its points and
       starting all its points at once, so 17 to 20 runs shared the 8 cores and CI took 50
       to 66 minutes. The ratiometric range would add about 26 transients.
     - The specification's 30-minute aim is missed, and more so with each later piece.
     - One job a corner and range trims once and runs every DC point of its corner (tt:
       ±0.5, ±0.75, ±1.0, ±0.5 at 49.9% CLK low and the model at the same points; ss and
       ff: ±0.5 and ±1.0 with the injected bridge offsets). Every ngspice run of a command
       bench goes through one pool of a run a core on the machine. Solver settings are
       taken only where runs at ss and ff on both ranges give the same weighted density,
       measured with 8 in flight.
     - README bench table and budget from the CI run, and the CI time
     - Not met on time. 72 transients (from 92), and the pool full until the last offset
       jobs. CI took 2,197 s (36.6 minutes; 2,376 s in the run of 7c9b192) against the
       30-minute aim, with every row met and SIGNOFF PASS on both configurations. No
       solver setting gave the same density at ss and ff on both ranges (KLU moved it at
       three of four), so none was taken, and a transient still costs 171 to 191 s with 8
       in flight.
   * - 25
     - A merged job runs up to 12 transients in series on a 2-core machine, and one failed
       run voids every row of its corner and range.
     - A slow or loaded machine loses whole corners.
     - ``minutes = 60`` for each command bench, from the worst count on 2 cores. The pool
       gives every waiting job a run before any job gets a second, and among equal ranks
       the longer chain first. A failed run names its corner, range, input, code and CLK-low
       fraction.
     - bench/pool.tcl and bench/runs.tcl, their unit tests (tests/runs.test), the bench
       table
     - Met. At most 8 pool runs in flight on 8 cores (9 with signoff's own decks). The
       longest job took 1,861 s (2,035 s in the run of 7c9b192) against 60 minutes. The
       unit tests of the pool's order, share, limit, stale slots and failure pass, and a
       failed run's message names its corner, range, input, code and CLK-low fraction.
   * - 26
     - The solver test asked for more than the measurement can show: moving the input by
       0.1 µV moved the weighted sum by up to 18 units at ff, and one run judged against the
       range of four cannot pass a fair setting.
     - The main CPU lever (KLU, 13% to 26% less CPU time) was refused by the test itself.
     - Paired runs: the reference and the setting at the same six inputs (-0.2 to +0.3 µV)
       at ss and ff on both ranges, eight in flight. A setting is taken where the mean of
       its six differences in recovered input is within 25 µV at every point and the mean
       of each loop figure (longest run, start-up, rms of v1 and v2) lies within the
       reference's spread over its six runs.
     - bench/solver.tcl and its tests (tests/solver.test), doc/solver.rst, the README's
       solver table
     - Run, none taken (batches of commits 6b5efb3 and cf3d70c, extracted core). The
       reference repeats the recovered input to 6.1, 24.2, 54.5 and 96.9 µV at ss and ff on
       ±40 and ±160 mV. KLU stayed within 9.1 µV at every point with 18% to 23% less CPU
       time, but moved the longest run at ss on ±40 mV and the rms swings at ff on ±160 mV
       outside that spread. The tolerances read the input up to 2.4 mV low, and the 25,
       30 and 50 ns steps stretched the start-up to 21 to 41 cycles.
   * - 27
     - signoff starts the command jobs in order, one a core at a time, and a job holds its
       place while it waits on the pool, so the six modulator jobs held six places for 19
       to 28 minutes and the offset jobs with three runs in series ended the rows.
     - About five minutes of the thirty lost to the tail.
     - ``make test`` runs signoff/redzo.toml with ``-j`` at 1.5 times the cores, so the
       offset jobs start beside the modulator jobs while the pool still holds the ngspice
       runs to one a core, and the modulator jobs' DC points fill the pool to the end. On
       2 cores the longest job comes to about 43 of its 60 minutes by a count of its runs.
     - Each job's start and end in the README's bench table, from the census of the CI run
     - Met for the order. With ``-j`` at 1.5 times the cores the six modulator jobs and six
       offset jobs started within 16 s, the last offset job at 1,017 s, and the pool held 8
       runs until 1,772 s of 1,903 s (CI run of 548dcf4). The rows took 1,904 s against
       the pool's own 1,799 s of 8 cores. Listing the offset bench first had moved
       nothing, since signoff starts the jobs as its rows come.
   * - 28
     - The faults rerun the calibration job twice, each with its 75 calibrations in cocotb
       (65 s) after its transients and block deck, and the same 65 s sits on the
       calibration job's path in the rows. KLU and the order alone leave the budget open.
     - Five minutes of the thirty, half of it avoidable.
     - The trim-steering fault stays on the calibration row. The calibrations run in five
       Icarus processes at once, each taking every fifth offset, and their landings are
       merged in the order of the offsets (tests/test_calibration.py). The unit tests and
       signoff/redzo_int1.toml run beside signoff/redzo.toml.
     - The faults' time in the README's budget, and the CI time
     - The faults took 238 s (from 288 s), with 19 and 21 s of cocotb in the two
       calibration jobs, and 14 s in the rows (from 65 s); the calibration still landed 148
       of 150 searches on the nearest code and caught both faults (63 and 2 steps). CI took
       2,160 s (36.0 minutes, CI run of 548dcf4) against 30 minutes: the pool's runs alone
       fill 1,799 s at 192 s a transient, and no solver setting passed the paired test, so
       the gap of 6 minutes stays open.
   * - 29
     - The trim DAC's start-up spike overloads the loop when the input is near full scale
       on the side that its code leans, and a run-length row at full scale cannot tell
       start-up from damping.
     - fullscale_error reads a start-up defect (1.23% at ss on ±40 mV), and a headroom
       row would read the same excursion.
     - The trim DAC's gate-loop capacitors return to vdd, so the follower holds the units
       off until the bias is up, and xpull sinks about three times ibt, so the gate settles
       before the supply ramp ends. Start-up is read as a settling time: the cycles from
       the first clock edge until \|v2\| stays within twice its peak over the window's
       last 128 cycles, at most 32, at the ±1.0 points.
     - startup_cycles, its figure before the change in doc/failures.rst, fullscale_error
       at ss and ff, startup_excursion_mv of the trim bench
     - Met. startup_cycles reads at most 23 cycles (ff, ±40 mV; 0 at ss, 16 and 17 at tt),
       against 82 at ss on ±40 mV, 48 at ff on ±40 mV and 76 at ff on ±160 mV before the
       trim DAC's mend. Two more causes showed on the way and were mended: OTA1 sat at the
       rails until five cycles after the first edge (34 cycles at tt on ±40 mV), and the
       RZ control held a DAC line on while the clock idled low (dac_idle_before_clock, 1
       at every corner). fullscale_error 0.24% at worst (ss, ±40 mV), from 1.23%. The
       trim DAC departs from its operating point by at most 19.6 mV after the first edge
       (ff), from 1.5 V.
   * - 30
     - The loop at ff loses its damping because the zero follows the RC spread, and the
       comparator resolves on its own imbalance at ff; peak swings scatter too much to
       compare.
     - A loop near its edge at a corner of the specification, with swings that no DC row
       sees, judged by a model that could not reproduce them.
     - The zero at 3.1 T (Rz 374.6 kΩ), 2.26 T at the low end of the spread, with R2
       kept since the swing at full scale falls; the comparator's tail slowed (w = 1 µm,
       l = 0.5 µm) so that the pair integrates the input before the latch regenerates.
       The model is compared on the rms over the window.
     - loop_runs, swing_model_agreement, sndr_corners, the ideal-loop table and the
       comparator's cycle-by-cycle reading in doc/failures.rst
     - Met. loop_runs 5 at worst (ff, ±160 mV), from 9 to 14 at ff; the model with each
       corner's parameters gives 3 to 4. swing_model_agreement 9.6% at worst (ss, ±40 mV),
       and at full scale the transistors' and the model's peaks now agree within 8% on
       both ranges. sndr_corners 93.0 dB at ff and 93.7 dB at ss. Before the comparator's
       mend the ff loop on ±40 mV misread v2 in 55 of 251 cycles; after it, in none.
   * - 31
     - OTA2 runs into the supply at full scale at the fast corner, and the cold end with
       low passives is worse.
     - No output headroom at a condition inside the specification's ranges.
     - The damping and the start-up mended (cases 29 and 30), which remove the excess
       swing; the headroom held at every corner and at ff with 1.7 V at both
       temperature ends.
     - swing_headroom, swing_headroom_low_supply
     - Met. swing_headroom 0.68 V at worst (ss, ±160 mV); swing_headroom_low_supply 0.58 V
       at ff, 1.7 V and -40 °C, 0.59 V at 85 °C, where OTA2 had come within 21 mV of the
       supply. R2 stays at 700 kΩ.
   * - 32
     - A row with ``at`` on the merged bench reruns the whole job.
     - About 3 minutes of CI for nothing.
     - The low-supply headroom row has a bench of its own (bench/modulator.tcl
       headroom), which runs only +1.0 and -1.0 of full scale at code 32.
     - The bench table
     - Met. The headroom bench runs 2 jobs of 2 transients (586 CPU-s in all) beside the
       merged jobs, in place of a rerun of the ff job at 1.7 V.
   * - 33
     - OTA1 at 9.1 MHz, ss or ff with high passives, 85 °C.
     - A binding row missed.
     - ib1 at ten units; ota1 bench fed from redzo_bias.
     - ota1_*_slow_hot, crossings
     - Met. 11.3 MHz (CI run of 646cffb).
