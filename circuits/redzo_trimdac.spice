.subckt redzo_trimdac vdd vss ibt t0 t1 t2 t3 t4 t5 outp outn

* INPUT MIRROR
xnd01a nm01 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, drain-insensitive
xnd01b ibt ibt nm01 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd02a nm02 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd02b ibt ibt nm02 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd03a nm03 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd03b ibt ibt nm03 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd04a nm04 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd04b ibt ibt nm04 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd05a nm05 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd05b ibt ibt nm05 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd06a nm06 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd06b ibt ibt nm06 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd07a nm07 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd07b ibt ibt nm07 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd08a nm08 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd08b ibt ibt nm08 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd09a nm09 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd09b ibt ibt nm09 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd10a nm10 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd10b ibt ibt nm10 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd11a nm11 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd11b ibt ibt nm11 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd12a nm12 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd12b ibt ibt nm12 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd13a nm13 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd13b ibt ibt nm13 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd14a nm14 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd14b ibt ibt nm14 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd15a nm15 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd15b ibt ibt nm15 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd16a nm16 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd16b ibt ibt nm16 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd17a nm17 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd17b ibt ibt nm17 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd18a nm18 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd18b ibt ibt nm18 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd19a nm19 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd19b ibt ibt nm19 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd20a nm20 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd20b ibt ibt nm20 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd21a nm21 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd21b ibt ibt nm21 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd22a nm22 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd22b ibt ibt nm22 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd23a nm23 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd23b ibt ibt nm23 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd24a nm24 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd24b ibt ibt nm24 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd25a nm25 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd25b ibt ibt nm25 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd26a nm26 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd26b ibt ibt nm26 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd27a nm27 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd27b ibt ibt nm27 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd28a nm28 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd28b ibt ibt nm28 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd29a nm29 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd29b ibt ibt nm29 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd30a nm30 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd30b ibt ibt nm30 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd31a nm31 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd31b ibt ibt nm31 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd32a nm32 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd32b ibt ibt nm32 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd33a nm33 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd33b ibt ibt nm33 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd34a nm34 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd34b ibt ibt nm34 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd35a nm35 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd35b ibt ibt nm35 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd36a nm36 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd36b ibt ibt nm36 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd37a nm37 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd37b ibt ibt nm37 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd38a nm38 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd38b ibt ibt nm38 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd39a nm39 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd39b ibt ibt nm39 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd40a nm40 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd40b ibt ibt nm40 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd41a nm41 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd41b ibt ibt nm41 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd42a nm42 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd42b ibt ibt nm42 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd43a nm43 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd43b ibt ibt nm43 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd44a nm44 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd44b ibt ibt nm44 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd45a nm45 ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd45b ibt ibt nm45 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnoa nmo ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ibt/45
xnob pd ibt nmo vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* UNIT REFERENCE
xr01a mr01 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 10 units, Iu = ibt/450
xr01b pd pd mr01 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr02a mr02 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr02b pd pd mr02 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr03a mr03 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr03b pd pd mr03 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr04a mr04 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr04b pd pd mr04 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr05a mr05 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr05b pd pd mr05 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr06a mr06 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr06b pd pd mr06 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr07a mr07 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr07b pd pd mr07 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr08a mr08 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr08b pd pd mr08 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr09a mr09 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr09b pd pd mr09 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr10a mr10 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr10b pd pd mr10 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* BIT 0 UNITS
xu0_01a mu0_01 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked 240 um2, 0.8% mismatch
xu0_01b x0 pd mu0_01 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* BIT 1 UNITS
xu1_01a mu1_01 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu1_01b x1 pd mu1_01 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu1_02a mu1_02 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu1_02b x1 pd mu1_02 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* BIT 2 UNITS
xu2_01a mu2_01 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu2_01b x2 pd mu2_01 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu2_02a mu2_02 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu2_02b x2 pd mu2_02 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu2_03a mu2_03 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu2_03b x2 pd mu2_03 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu2_04a mu2_04 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu2_04b x2 pd mu2_04 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* BIT 3 UNITS
xu3_01a mu3_01 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3_01b x3 pd mu3_01 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3_02a mu3_02 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3_02b x3 pd mu3_02 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3_03a mu3_03 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3_03b x3 pd mu3_03 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3_04a mu3_04 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3_04b x3 pd mu3_04 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3_05a mu3_05 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3_05b x3 pd mu3_05 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3_06a mu3_06 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3_06b x3 pd mu3_06 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3_07a mu3_07 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3_07b x3 pd mu3_07 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3_08a mu3_08 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu3_08b x3 pd mu3_08 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* BIT 4 UNITS
xu4_01a mu4_01 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_01b x4 pd mu4_01 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_02a mu4_02 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_02b x4 pd mu4_02 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_03a mu4_03 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_03b x4 pd mu4_03 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_04a mu4_04 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_04b x4 pd mu4_04 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_05a mu4_05 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_05b x4 pd mu4_05 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_06a mu4_06 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_06b x4 pd mu4_06 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_07a mu4_07 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_07b x4 pd mu4_07 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_08a mu4_08 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_08b x4 pd mu4_08 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_09a mu4_09 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_09b x4 pd mu4_09 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_10a mu4_10 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_10b x4 pd mu4_10 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_11a mu4_11 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_11b x4 pd mu4_11 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_12a mu4_12 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_12b x4 pd mu4_12 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_13a mu4_13 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_13b x4 pd mu4_13 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_14a mu4_14 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_14b x4 pd mu4_14 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_15a mu4_15 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_15b x4 pd mu4_15 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_16a mu4_16 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu4_16b x4 pd mu4_16 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* BIT 5 UNITS
xu5_01a mu5_01 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_01b x5 pd mu5_01 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_02a mu5_02 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_02b x5 pd mu5_02 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_03a mu5_03 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_03b x5 pd mu5_03 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_04a mu5_04 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_04b x5 pd mu5_04 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_05a mu5_05 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_05b x5 pd mu5_05 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_06a mu5_06 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_06b x5 pd mu5_06 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_07a mu5_07 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_07b x5 pd mu5_07 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_08a mu5_08 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_08b x5 pd mu5_08 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_09a mu5_09 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_09b x5 pd mu5_09 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_10a mu5_10 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_10b x5 pd mu5_10 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_11a mu5_11 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_11b x5 pd mu5_11 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_12a mu5_12 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_12b x5 pd mu5_12 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_13a mu5_13 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_13b x5 pd mu5_13 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_14a mu5_14 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_14b x5 pd mu5_14 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_15a mu5_15 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_15b x5 pd mu5_15 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_16a mu5_16 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_16b x5 pd mu5_16 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_17a mu5_17 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_17b x5 pd mu5_17 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_18a mu5_18 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_18b x5 pd mu5_18 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_19a mu5_19 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_19b x5 pd mu5_19 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_20a mu5_20 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_20b x5 pd mu5_20 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_21a mu5_21 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_21b x5 pd mu5_21 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_22a mu5_22 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_22b x5 pd mu5_22 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_23a mu5_23 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_23b x5 pd mu5_23 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_24a mu5_24 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_24b x5 pd mu5_24 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_25a mu5_25 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_25b x5 pd mu5_25 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_26a mu5_26 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_26b x5 pd mu5_26 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_27a mu5_27 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_27b x5 pd mu5_27 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_28a mu5_28 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_28b x5 pd mu5_28 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_29a mu5_29 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_29b x5 pd mu5_29 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_30a mu5_30 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_30b x5 pd mu5_30 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_31a mu5_31 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_31b x5 pd mu5_31 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_32a mu5_32 pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xu5_32b x5 pd mu5_32 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* FIXED UNIT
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
