.subckt redzo_rzctl vdd vss clk rng q qb clkc dout dp40 dn40 rz40 dp160 dn160 rz160

* CLOCK
xckin clk vss vss vdd vdd ck sky130_fd_sc_hd__buf_2
xclkc ck vss vss vdd vdd clkc sky130_fd_sc_hd__buf_4 $ comparator tail and resets
xckb ck vss vss vdd vdd ckb sky130_fd_sc_hd__inv_1
xckbd ckb vss vss vdd vdd ckbd sky130_fd_sc_hd__buf_1 $ holds dp and dn on after rz falls
xckd ck vss vss vdd vdd ckd sky130_fd_sc_hd__dlygate4sd3_1 $ rz on after dp and dn fall

* RANGE
xs160 rng vss vss vdd vdd s160 sky130_fd_sc_hd__buf_1
xs40 rng vss vss vdd vdd s40 sky130_fd_sc_hd__inv_1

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
