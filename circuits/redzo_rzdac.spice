.subckt redzo_rzdac vgp vgn refp refn vcm dp40 dn40 rz40 dp160 dn160 rz160 vdd vss

* LINE DRIVERS
XMIdp160N dp160_inv dp160 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIdp160P dp160_inv dp160 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBdp160N dp160_buf dp160_inv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBdp160P dp160_buf dp160_inv vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIdn160N dn160_inv dn160 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIdn160P dn160_inv dn160 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBdn160N dn160_buf dn160_inv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBdn160P dn160_buf dn160_inv vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIrz160N rz160_inv rz160 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIrz160P rz160_inv rz160 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBrz160N rz160_buf rz160_inv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBrz160P rz160_buf rz160_inv vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIdp40N dp40_inv dp40 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIdp40P dp40_inv dp40 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBdp40N dp40_buf dp40_inv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBdp40P dp40_buf dp40_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIdn40N dn40_inv dn40 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIdn40P dn40_inv dn40 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBdn40N dn40_buf dn40_inv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBdn40P dn40_buf dn40_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIrz40N rz40_inv rz40 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIrz40P rz40_inv rz40 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBrz40N rz40_buf rz40_inv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBrz40P rz40_buf rz40_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RDAC 160 RANGE
XRP160_1 vgp rp160_1 vss sky130_fd_pr__res_high_po_1p41 l=172.48 ; 40 kohm unit
XRP160_2 rp160_1 farp160 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRN160_1 vgn rn160_1 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRN160_2 rn160_1 farn160 vss sky130_fd_pr__res_high_po_1p41 l=172.48

* SWITCHES 160 RANGE
XMSPdp160N farp160 dp160_buf refn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; Ron below 0.1% of Rdac
XMSPdp160P farp160 dp160_inv refn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPdn160N farp160 dn160_buf refp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPdn160P farp160 dn160_inv refp vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 ad=27.84 as=27.84 pd=192.58 ps=192.58 ; Ron below 0.1% of Rdac
XMSPrz160N farp160 rz160_buf vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak at ss, no current
XMSPrz160P farp160 rz160_inv vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSNdp160N farn160 dp160_buf refp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSNdp160P farn160 dp160_inv refp vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMSNdn160N farn160 dn160_buf refn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSNdn160P farn160 dn160_inv refn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSNrz160N farn160 rz160_buf vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSNrz160P farn160 rz160_inv vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* RDAC 40 RANGE
XRP40_1 vgp rp40_1 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRP40_2 rp40_1 rp40_2 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRP40_3 rp40_2 rp40_3 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRP40_4 rp40_3 rp40_4 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRP40_5 rp40_4 rp40_5 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRP40_6 rp40_5 rp40_6 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRP40_7 rp40_6 rp40_7 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRP40_8 rp40_7 farp40 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRN40_1 vgn rn40_1 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRN40_2 rn40_1 rn40_2 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRN40_3 rn40_2 rn40_3 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRN40_4 rn40_3 rn40_4 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRN40_5 rn40_4 rn40_5 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRN40_6 rn40_5 rn40_6 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRN40_7 rn40_6 rn40_7 vss sky130_fd_pr__res_high_po_1p41 l=172.48
XRN40_8 rn40_7 farn40 vss sky130_fd_pr__res_high_po_1p41 l=172.48

* SWITCHES 40 RANGE
XMSPdp40N farp40 dp40_buf refn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; quarter of the 160 switch
XMSPdp40P farp40 dp40_inv refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSPdn40N farp40 dn40_buf refp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSPdn40P farp40 dn40_inv refp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMSPrz40N farp40 rz40_buf vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSPrz40P farp40 rz40_inv vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSNdp40N farn40 dp40_buf refp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSNdp40P farn40 dp40_inv refp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMSNdn40N farn40 dn40_buf refn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSNdn40P farn40 dn40_inv refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSNrz40N farn40 rz40_buf vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSNrz40P farn40 rz40_inv vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends redzo_rzdac
