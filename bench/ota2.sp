ota2 loop probe
vdd vdd 0 {vdd}
iib vdd ib 5.625u

* REFERENCES
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 50
vsrc src 0 0.9
rinp src inp 1k
rinn src inn 1k

xdut vdd 0 inp inn outp outn fbp fbn vcm ib redzo_int2

* DC PATHS
rdcp xdut.vg2p fbn 50meg
rdcn xdut.vg2n fbp 50meg

* NEXT STAGE
* The comparator, held in reset with CLK low, as its gates load the outputs for most of a period
vclk clk 0 0
xload vdd 0 outp outn clk q qb redzo_comp

* LOOP PROBE
* Voltage and current injection at the same break are combined as
* T = (Tv Ti - 1)/(Tv + Ti + 2), so the finite loading of fb on out drops out.
vinjp fbp outp dc 0 ac 0
vinjn fbn outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

.control
save v(outp) v(outn) v(fbp) v(fbn) v(xdut.vg2p) v(xdut.vg2n) v(xdut.xa.tail) i(vinjp) i(vinjn) i(vdd)
* The tail is read by its schematic name; an extracted int2 renumbers it.
save @m.xdut.xa.xmt.msky130_fd_pr__nfet_01v8[vdsat]
op
let tail_margin_mv = 1000*(v(xdut.xa.tail) - @m.xdut.xa.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let idd_ua = -1e6*i(vdd)
let out_cm_mv = 1000*(v(outp) + v(outn))/2
echo "tail_margin_mv = $&tail_margin_mv"
echo "idd_ua = $&idd_ua"
echo "out_cm_mv = $&out_cm_mv"

* DIFFERENTIAL LOOP, VOLTAGE INJECTION
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 40 1 1g
let tv = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
let a = (v(outp) - v(outn))/(v(xdut.vg2p) - v(xdut.vg2n))
let adb = db(a)
meas ac a_1hz_db find adb at=1
meas ac a_unity_hz when adb=0 fall=last
let gain_db = a_1hz_db
let ugf_mhz = a_unity_hz/1e6
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"

* DIFFERENTIAL LOOP, CURRENT INJECTION
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 40 1 1g
let ifb = -(i(vinjp) - i(vinjn))
let iout = 1 - ifb
let ti = iout/ifb
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac loop_unity_hz when tdb=0 fall=last
meas ac loop_phase_deg find tph at=loop_unity_hz
let pm_deg = 180 + loop_phase_deg
let loop_ugf_mhz = loop_unity_hz/1e6
echo "pm_deg = $&pm_deg"
echo "loop_ugf_mhz = $&loop_ugf_mhz"

* COMMON-MODE LOOP, CURRENT INJECTION
alter @iinjn[acphase] = 0
ac dec 40 1 1g
let ifb = -(i(vinjp) + i(vinjn))
let iout = 1 - ifb
let ti = iout/ifb

* COMMON-MODE LOOP, VOLTAGE INJECTION
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 0
ac dec 40 1 1g
let tv = -(v(outp) + v(outn))/(v(fbp) + v(fbn))
let t = (tv*ac3.ti - 1)/(tv + ac3.ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac cm_unity_hz when tdb=0 fall=last
meas ac cm_phase_deg find tph at=cm_unity_hz
let cm_pm_deg = 180 + cm_phase_deg
let cm_ugf_mhz = cm_unity_hz/1e6
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
.endc
.end
