.subckt redzo_trimdac vdd vss ibt t0 t1 t2 t3 t4 t5 outp outn
xcore vdd vss ibt t0 t1 t2 t3 t4 t5 outp outn reference reference redzo_trimdac_core
.ends redzo_trimdac

* The core keeps the follower gate apart from the reference drain, so a bench can break the
* gate loop there.
.subckt redzo_trimdac_core vdd vss ibt t0 t1 t2 t3 t4 t5 outp outn reference follow

* Groups of equal units use m with mult set to the same count. The kit divides the mismatch
* draw by sqrt(mult), so a group varies as that many separate units would in sum, at the
* cost of one device evaluation. m alone would give a group the spread of a single unit.

* GATE LOOP
* A follower drives the unit gates (tens of pF) against a sink of about 3 ibt. A diode at
* the unit current density would slew them at 3 nA a unit and take milliseconds after power-up.
* The loop forces the reference group to carry ibt/180, so Iu is near ibt/1800 (3.1 nA).
* The dominant pole is the reference node with xcref1 to xcref3.
* Power-up: xcref1 and xcref2 return to vdd, so the reference rides the supply ramp and the
* follower holds the units off until ibt comes up. Returned to vss, they held the reference
* near 0 V, so the units ran at up to 200 times their current while xref charged it.
* xcref3 to vss starts the reference about 8% of vdd under vdd; its operating point is 170 to
* 390 mV under vdd, so less is left to slew at ss.
xmirror ibt ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=180 mult=180 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 180 units at ibt
xpull gate ibt vss vss sky130_fd_pr__nfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58 $ about 3 ibt: moves the gate while the supply still ramps
xcopy reference ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ibt/180
xfollow vdd follow gate vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lvt for headroom, width with the bias
xref reference gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=11 mult=11 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 11 units, not 10: its drain sits 0.6 V above the unit drains
xcref1 reference vdd sky130_fd_pr__cap_mim_m3_1 w=22.58 l=22.58 $ with xcref2 2.1 pF to vdd
xcref2 reference vdd sky130_fd_pr__cap_mim_m3_1 w=22.58 l=22.58
xcref3 reference vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ power-up offset

* SOURCES
* One device of 120 um2 a unit (0.8% mismatch); at 3 nA its output resistance needs no cascode.
xu0 x0 gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu1 x1 gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu2 x2 gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3 x3 gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4 x4 gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=16 mult=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5 x5 gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=32 mult=32 ad=1.74 as=1.74 pd=12.58 ps=12.58
xufixed xf gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ n side, makes code 32 zero

* STEERING SWITCHES
xsp0 outp tb0 x0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, drop under 1 mV
xsn0 outn t0 x0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp1 outp tb1 x1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn1 outn t1 x1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp2 outp tb2 x2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn2 outn t2 x2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp3 outp tb3 x3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn3 outn t3 x3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp4 outp tb4 x4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn4 outn t4 x4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp5 outp tb5 x5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn5 outn t5 x5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspf outp vdd xf vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off, matches leakage
xsnf outn vss xf vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT INVERTERS
xip0 tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin0 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1 tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2 tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip3 tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin3 tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip4 tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin4 tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip5 tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin5 tb5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE ESTIMATES
cw_gate gate vss 20f $ wire estimate
cw_reference reference vss 5f $ wire estimate
cw_outp outp vss 10f $ wire estimate
cw_outn outn vss 10f $ wire estimate
.ends redzo_trimdac_core
