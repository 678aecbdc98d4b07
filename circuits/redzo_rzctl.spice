.subckt redzo_rzctl vdd vss clk rng q qb clkc dout dp40 dn40 rz40 dp160 dn160 rz160

* CLOCK
xckin clk vss vss vdd vdd ck sky130_fd_sc_hd__buf_2
xclkc ck vss vss vdd vdd clkc sky130_fd_sc_hd__buf_4 $ comparator tail and resets
xckb ck vss vss vdd vdd ckb sky130_fd_sc_hd__inv_1
xckbd ckb vss vss vdd vdd ckbd sky130_fd_sc_hd__buf_1 $ holds dp and dn on after rz falls
xckd ck vss vss vdd vdd ckd sky130_fd_sc_hd__dlygate4sd3_1 $ rz on after dp and dn fall

* CLOCK PRESENT
* Every line stays open until the clock runs. With the clock held low before its first
* edge, dp or dn would follow the comparator's power-up state while OTA1 integrates, and
* the loop would start from v1 of several V1s. present charges on each CLK high and
* leaks through the long stack: it falls by 0.3 V at most in a CLK-low half.
xpcharge present ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpleak1 present vdd leak1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ w=0.42 fails the ss model bin
xpleak2 leak1 vdd leak2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpleak3 leak2 vdd leak3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpleak4 leak3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpcap present vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, starts at 0 V
xabsent present vss vss vdd vdd absent sky130_fd_sc_hd__inv_1
xrunning absent vss vss vdd vdd running sky130_fd_sc_hd__inv_1

* RANGE
xs160 rng running vss vss vdd vdd s160 sky130_fd_sc_hd__and2_1
xs40 rng absent vss vss vdd vdd s40 sky130_fd_sc_hd__nor2_1

* DECISION
* Delay q and qb so that they move only after ckbd has fallen; dp and dn
* then take both edges from the clock.
xqd q vss vss vdd vdd qd sky130_fd_sc_hd__dlygate4sd1_1
xqbd qb vss vss vdd vdd qbd sky130_fd_sc_hd__dlygate4sd1_1
xdout q vss vss vdd vdd dout sky130_fd_sc_hd__buf_2

* 160 MV LINES
xgdp160 qd ckbd s160 vss vss vdd vdd gdp160 sky130_fd_sc_hd__and3_1
xgdn160 qbd ckbd s160 vss vss vdd vdd gdn160 sky130_fd_sc_hd__and3_1
xgrz160 ck ckd s160 vss vss vdd vdd grz160 sky130_fd_sc_hd__and3_1
xbdp160 gdp160 vss vss vdd vdd dp160 sky130_fd_sc_hd__buf_4 $ 50 fF switch drivers
xbdn160 gdn160 vss vss vdd vdd dn160 sky130_fd_sc_hd__buf_4
xbrz160 grz160 vss vss vdd vdd rz160 sky130_fd_sc_hd__buf_4

* 40 MV LINES
xgdp40 qd ckbd s40 vss vss vdd vdd gdp40 sky130_fd_sc_hd__and3_1
xgdn40 qbd ckbd s40 vss vss vdd vdd gdn40 sky130_fd_sc_hd__and3_1
xgrz40 ck ckd s40 vss vss vdd vdd grz40 sky130_fd_sc_hd__and3_1
xbdp40 gdp40 vss vss vdd vdd dp40 sky130_fd_sc_hd__buf_4
xbdn40 gdn40 vss vss vdd vdd dn40 sky130_fd_sc_hd__buf_4
xbrz40 grz40 vss vss vdd vdd rz40 sky130_fd_sc_hd__buf_4

* WIRE ESTIMATES
cw_clkc clkc vss 10f $ wire estimate
cw_dout dout vss 10f $ wire estimate
cw_ckbd ckbd vss 5f $ wire estimate
cw_dp160 dp160 vss 20f $ wire estimate
cw_dn160 dn160 vss 20f $ wire estimate
cw_rz160 rz160 vss 20f $ wire estimate
cw_dp40 dp40 vss 20f $ wire estimate
cw_dn40 dn40 vss 20f $ wire estimate
cw_rz40 rz40 vss 20f $ wire estimate
.ends redzo_rzctl
