ota2 deck fixture: known differential and common-mode loops
* The test adds the control block of bench/ota2.sp and .end.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param gain_d=100 gain_c=60 pole_d=200k pole_c=500k
* Output resistance equal to the load; 1 ohm reads the amplifier alone.
.param ro=1k

* SUPPLY
* 1.8 V on 18 kohm is 100 uA.
vdd vdd 0 {vdd}
rdd vdd 0 18k

* AMPLIFIER
* d = -gain_d vgd and c = -gain_c (vgc - 0.9), each through one pole, about 0.9 V.
.subckt deck_int2 outp outn fbp fbn
vref ref 0 0.9
ed d 0 vg2n vg2p {gain_d}
ec1 c c1 vg2p ref {-gain_c/2}
ec2 c1 0 vg2n ref {-gain_c/2}
rd d df 1k
cd df 0 {1/(2*3.14159265358979*1k*pole_d)}
rc c cf 1k
cc cf 0 {1/(2*3.14159265358979*1k*pole_c)}
eop1 op op1 df 0 0.5
eop2 op1 ref cf 0 1
eon1 on on1 df 0 -0.5
eon2 on1 ref cf 0 1
rop op outp {ro}
ron on outn {ro}
* A matched line is a 1 kohm load on fb and a 6 ns delay from fb to vg2.
tp fbp ref vg2p ref z0=1k td=6n
tn fbn ref vg2n ref z0=1k td=6n
rtp vg2p ref 1k
rtn vg2n ref 1k
xa deck_ota2
.ends

* TAIL
* 0.4 V on the drain, 0.8 V on the gate
.subckt deck_ota2
vtail tail 0 0.4
vgate gate 0 0.8
xmt tail gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

xdut outp outn fbp fbn deck_int2

* LOOP PROBE
vinjp fbp outp dc 0 ac 0
vinjn fbn outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0
