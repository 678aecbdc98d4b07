.subckt redzo_bias vdd vss vcm ib1 ib2 ibt
xcore vdd vss vcm ib1 ib2 ibt x x redzo_bias_core
.ends redzo_bias

* The core keeps the amplifier input xa apart from x, so a bench can break the loop there.
.subckt redzo_bias_core vdd vss vcm ib1 ib2 ibt x xa

* V-TO-I LOOP
* The amplifier holds x at vcm, so the reference leg carries vcm/Rb.
* Rb is two of the 40 kohm units of Rin and Rdac, so every current tracks 1/R of res_high_po.
xrb1 x xrbm vss sky130_fd_pr__res_high_po_1p41 l=172.48
xrb2 xrbm vss vss sky130_fd_pr__res_high_po_1p41 l=172.48

* amplifier, x on the non-inverting side: pg rises when x rises
xmpa da xa tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmpb pg vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmla da da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmlb pg da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* tail fed from a resistor, so the loop has no zero-current state
xrt1 vdd rt1 vss sky130_fd_pr__res_high_po_1p41 l=172.48
xrt2 rt1 rt2 vss sky130_fd_pr__res_high_po_1p41 l=172.48
xrt3 rt2 rt3 vss sky130_fd_pr__res_high_po_1p41 l=172.48
xrt4 rt3 rt4 vss sky130_fd_pr__res_high_po_1p41 l=172.48
xrt5 rt4 rt5 vss sky130_fd_pr__res_high_po_1p41 l=172.48
xrt6 rt5 nt vss sky130_fd_pr__res_high_po_1p41 l=172.48
xmtd nt nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmt tail nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* dominant pole on pg
xcc1 pg vdd sky130_fd_pr__cap_mim_m3_1 w=28.24 l=28.24 $ two make 3.2 pF
xcc2 pg vdd sky130_fd_pr__cap_mim_m3_1 w=28.24 l=28.24

* PMOS UNITS
* One unit is vcm/(8 Rb); W/L 1 keeps pg above the amplifier's floor at ss.
xu0 x pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu1 x pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu2 x pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu3 x pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu4 x pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu5 x pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu6 x pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu7 x pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* ib1, ten units
* OTA1's gm1 and unity gain follow this current, which is least with Rb high and hot.
xa0 ib1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xa1 ib1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xa2 ib1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xa3 ib1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xa4 ib1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xa5 ib1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xa6 ib1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xa7 ib1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xa8 ib1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xa9 ib1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* ib2, four units
xb0 ib2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xb1 ib2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xb2 ib2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xb3 ib2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* ibt, four units
xt0 ibt pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xt1 ibt pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xt2 ibt pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xt3 ibt pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* WIRE LOADS
cw_pg pg vss 10f
cw_x x vss 5f
cw_ib1 ib1 vss 20f
cw_ib2 ib2 vss 20f
cw_ibt ibt vss 20f
.ends redzo_bias_core
