ota1 deck fixture: known differential and common-mode loops
* The test adds the control block of bench/ota1.sp and .end.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 sel160=1
.param gain_d=200 gain_d40=200 gain_c=40 pole_d=100k pole_c=1meg

* AMPLIFIER
* d = -gain_d vgd (gain_d40 on range 40) and c = -gain_c vgc, each through one pole.
ed d 0 vgn vgp {gain_d*sel160+gain_d40*(1-sel160)}
ec1 c c1 vgp 0 {-gain_c/2}
ec2 c1 0 vgn 0 {-gain_c/2}
rd d df 1k
cd df 0 {1/(2*3.14159265358979*1k*pole_d)}
rc c cf 1k
cc cf 0 {1/(2*3.14159265358979*1k*pole_c)}
eop1 op op1 df 0 0.5
eop2 op1 0 cf 0 1
eon1 on on1 df 0 -0.5
eon2 on1 0 cf 0 1
* Output resistance equal to the load on range 160, 1 ohm on range 40
rop op outp {1+999*sel160}
ron on outn {1+999*sel160}

* LOAD AND DELAY
* A matched line is a 1 kohm load on fb and a 5 ns delay from fb to vg.
tp fbp 0 vgp 0 z0=1k td=5n
tn fbn 0 vgn 0 z0=1k td=5n
rtp vgp 0 1k
rtn vgn 0 1k

* TAIL
* Tail 0.85 V, gates 1.2 V and 0.7 V on range 160; 0.65 V, 0.7 V and 1.2 V on range 40
vib ib 0 {0.7+0.5*sel160}
.subckt deck_ota
vtail tail 0 {0.65+0.2*sel160}
vcmctl cmctl 0 {1.2-0.5*sel160}
.ends
.subckt deck_int1
xota deck_ota
.ends
xdut deck_int1

* TAIL COPIES
.param rep_drain=0.3 rep_gate5a=0.6 rep_gate5b=0.6
vrepdrain repdrain 0 {rep_drain}
vrepgate5a repgate5a 0 {rep_gate5a}
vrepgate5b repgate5b 0 {rep_gate5b}
xrep5a repdrain repgate5a 0 0 sky130_fd_pr__nfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
xrep5b repdrain repgate5b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LOOP PROBE
.param volt_p=0 volt_n=0 curr_p=0 curr_n=0
Vinjp fbp outp dc 0 ac {volt_p}
Vinjn fbn outn dc 0 ac {volt_n}
Iinjp 0 fbp dc 0 ac {curr_p}
Iinjn 0 fbn dc 0 ac {curr_n}
