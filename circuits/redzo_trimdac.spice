.subckt redzo_trimdac vdd vss ibt t0 t1 t2 t3 t4 t5 outp outn

* Groups of equal units use m with mult set to the same count. The kit divides the mismatch
* draw by sqrt(mult), so a group varies as that many separate units would in sum, and it
* costs one device evaluation. m alone would give a group the spread of a single unit.

* INPUT MIRROR
* Every source is a stack of two equal devices, so drain voltage moves its current little.
xnda nmi ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=45 mult=45 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 45 units
xndb ibt ibt nmi vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=45 mult=45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnoa nmo ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ibt/45
xnob pd ibt nmo vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* UNIT REFERENCE
xra mr pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=10 mult=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 10 units, Iu = ibt/450
xrb pd pd mr vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=10 mult=10 ad=1.74 as=1.74 pd=12.58 ps=12.58

* BIT SOURCES
xu0a mu0 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 240 um2 a unit, 0.8% mismatch
xu0b x0 pd mu0 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu1a mu1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu1b x1 pd mu1 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu2a mu2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu2b x2 pd mu2 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3a mu3 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3b x3 pd mu3 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4a mu4 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=16 mult=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4b x4 pd mu4 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=16 mult=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5a mu5 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=32 mult=32 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5b x5 pd mu5 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 m=32 mult=32 ad=1.74 as=1.74 pd=12.58 ps=12.58

* FIXED UNIT
* Always on the n side, so code c gives (c - 32) units of difference and code 32 none.
xufa muf pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xufb xf pd muf vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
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
cw_pd pd vss 20f $ wire estimate
cw_outp outp vss 10f $ wire estimate
cw_outn outn vss 10f $ wire estimate
.ends redzo_trimdac
