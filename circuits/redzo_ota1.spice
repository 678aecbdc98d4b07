.subckt redzo_ota1 vdd vss inp inn outp outn senp senn vcm ib

* BIAS
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB1 biasp ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; slews 45 pF of load gates
XMB2 pbias2 ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB biasp biasp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 ; half of a load
XMPB2 pbias2 pbias2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* START-UP
* At power-up ib turns the tail on while XMB1 alone would need 4 us to slew the load gates,
* so both outputs rise to vdd and lift vgp/vgn through the integrating capacitors; coming
* back down they drag the tail out of saturation and sit at vss for 3 us more. XMPULL pulls
* biasp down while the loads carry under half their current; in operation sense sits near vdd.
XMSENSE sense biasp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; load copy, 3.3 uA when saturated
XMSINK sense ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.5 uA, trips at 35 to 48% of load current
XMDRIVEP pull sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDRIVEN pull sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPULL biasp pull vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 110 to 220 uA; at twice the width biasp overshoots at ss

* INPUT PAIR AND TAIL
* The CMFB steers only XM5B, so the 45 pF on the load gates stays out of the common-mode loop.
XM1 firstp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=400 l=2.5 ad=116 as=116 pd=800.58 ps=800.58 ; 1000 um2, flicker
XM2 firstn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=400 l=2.5 ad=116 as=116 pd=800.58 ps=800.58 ; 1000 um2, flicker
XM5A tail ib vss vss sky130_fd_pr__nfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; fixed part of tail
XM5B tail cmctl vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; CMFB part of tail

* LOADS
XM3 firstp biasp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=20 ad=58 as=58 pd=400.58 ps=400.58 ; 4000 um2, gm/gm1 below 0.5
XM4 firstn biasp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=20 ad=58 as=58 pd=400.58 ps=400.58 ; 4000 um2, gm/gm1 below 0.5

* OUTPUT STAGE
XM6 outp firstp vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; nfet for gm per fF
XM7 outn firstn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM8 outp pbias2 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; 10 x MPB2
XM9 outn pbias2 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* MILLER COMPENSATION
XRZP firstp ccp vss sky130_fd_pr__res_high_po_1p41 l=3.97 ; 1.2 kohm, near 1/gm6, larger flattens the loop gain at ss
XRZN firstn ccn vss sky130_fd_pr__res_high_po_1p41 l=3.97
XCCP1 ccp outp sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 ; three make 5 pF, 16 MHz unity gain
XCCP2 ccp outp sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCCP3 ccp outp sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCCN1 ccn outn sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCCN2 ccn outn sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCCN3 ccn outn sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8

* CMFB SENSE
XRSP1 senp rsp1 vss sky130_fd_pr__res_high_po_1p41 l=172.48 ; four 40 kohm units, 160 kohm
XRSP2 rsp1 rsp2 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRSP3 rsp2 rsp3 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRSP4 rsp3 cms vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRSN1 senn rsn1 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRSN2 rsn1 rsn2 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRSN3 rsn2 rsn3 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRSN4 rsn3 cms vss sky130_fd_pr__res_high_po_1p41 l=172.48
XCSP senp cms sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 ; 0.25 pF feedforward
XCSN senn cms sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* CMFB AMPLIFIER
XMC1 cmctl cms cmtail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2 vdd vcm cmtail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC5 cmtail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCP cmctl pbias2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; folds XMC1 into XMD
XMD cmctl cmctl vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; CM loop gain, with XM5B

.ends redzo_ota1
