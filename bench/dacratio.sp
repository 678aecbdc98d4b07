dacratio full-scale DAC currents of the two ranges

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Iib vdd ib 14.0625u
Vrefp refp_s 0 1.3
Rrefp refp_s refp 50
Vrefn refn_s 0 0.5
Rrefn refn_s refn 50
Vvcm vcm_s 0 0.9
Rvcm vcm_s vcm 50

* BRIDGE, BALANCED
Vbridge bridge 0 {vdd}
Rb1 bridge inp 1k
Rb2 inp 0 1k
Rb3 bridge inn 1k
Rb4 inn 0 1k

* DAC HELD AT FULL SCALE ON THE SELECTED RANGE
.param sel160=1
Vdp160 dp160_s 0 {vdd*sel160}
Rdp160 dp160_s dp160 50
Vdp40 dp40_s 0 {vdd*(1-sel160)}
Rdp40 dp40_s dp40 50
Vlow low_s 0 0
Rlow low_s low 50

* DEVICE, OUTPUTS JOINED TO FB AS IN THE MODULATOR
Xdut vdd 0 inp inn vgp vgn outp outn outp outn refp refn vcm ib dp40 low low dp160 low low redzo_int1

* VIRTUAL GROUNDS HELD AT VCM
Vprobep vgp vcm 0
Vproben vgn vcm 0

.control
save i(vprobep) i(vproben)
alterparam sel160=1
reset
op
let full160 = i(vprobep) - i(vproben)
set wide = $curplot
alterparam sel160=0
reset
op
let full40 = i(vprobep) - i(vproben)
let full40_ua = 1e6*full40
let ratio = {$wide}.full160/full40
let full160_ua = 1e6*{$wide}.full160
echo "full scale, 160 range $&full160_ua uA, 40 range $&full40_ua uA"
echo "ratio = $&ratio"
.endc
.end
