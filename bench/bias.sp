redzo bias: V-to-I loop margin and start-up

* SUPPLY AND REFERENCE
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vcmsrc vcmr 0 0.9
rvcm vcmr vcm 50

* LOADS
* Diode nfets stand in for the OTA and trim DAC inputs.
vp1 ib1 d1 0
vp2 ib2 d2 0
vpt ibt dt 0
xd1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xd2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdt dt dt 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

xdut vdd 0 vcm ib1 ib2 ibt redzo_bias

* LOOP PROBE
* A second copy opened between x and the amplifier gate: x is driven through Rb and the gate
* is a few fF, so a plain voltage injection reads the loop gain.
xloop vdd 0 vcm lb1 lb2 lbt x xa redzo_bias_core
vinj xa x dc 0 ac 1
xl1 lb1 lb1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xl2 lb2 lb2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlt lbt lbt 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.control
save v(x) v(xa) i(vp1) i(vp2) i(vpt) i(vdd)
op
let ib1_ua = i(vp1)*1e6
let ib2_ua = i(vp2)*1e6
let ibt_ua = i(vpt)*1e6
let idd_ua = -i(vdd)*1e6/2
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ibt_ua = $&ibt_ua"
echo "idd_ua = $&idd_ua"

ac dec 50 10 1g
let loop = -v(x)/v(xa)
let loop_db = db(loop)
let loop_ph = 180*cph(loop)/pi
meas ac f0 when loop_db=0 fall=1
meas ac ph0 find loop_ph at=f0
let pm_deg = 180 + ph0
let f0_mhz = f0/1e6
echo "pm_deg = $&pm_deg"
echo "loop_ugf_mhz = $&f0_mhz"

tran 5n 40u uic
let i1 = i(vp1)
meas tran ifinal avg i1 from=35u to=40u
let i90 = 0.9*ifinal
meas tran t90 when i1=i90 cross=last
let startup_us = t90*1e6
echo "startup_us = $&startup_us"
.endc
.end
