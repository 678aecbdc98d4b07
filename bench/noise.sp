redzo noise: first integrator, trim DAC and bias, input-referred from 10 Hz to 1 kHz

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp_source 0 1.3
rrefp refp_source refp 50 noisy=0
vrefn refn_source 0 0.5
rrefn refn_source refn 50 noisy=0
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50 noisy=0

* NOISELESS BRIDGE
* The bridge is excluded from the figure: its Thevenin arms are noiseless.
vmid mid 0 {vdd/2}
vin in_source mid dc 0 ac 1
rbp in_source inp 500 noisy=0
rbn mid inn 500 noisy=0

* DAC HELD IN RZ ON THE RANGE UNDER TEST
vrz40 rz40 0 {span > 100 ? 0 : vdd}
vrz160 rz160 0 {span > 100 ? vdd : 0}
vdp40 dp40 0 0
vdn40 dn40 0 0
vdp160 dp160 0 0
vdn160 dn160 0 0

* DUT
xbias vdd 0 vcm ib1 ib2 ibt redzo_bias
xint1 vdd 0 inp inn vgp vgn v1p v1n v1p v1n refp refn vcm ib1 dp40 dn40 rz40 dp160 dn160 rz160 redzo_int1
xtrim vdd 0 ibt 0 0 0 0 0 vdd vgp vgn redzo_trimdac
xint2 vdd 0 v1p v1n v2p v2n v2p v2n vcm ib2 redzo_int2

* DC PATH
* Cint is open at DC; 50 Mohm across each sets the operating point and adds no noise.
rdcp vgp v1n 50meg noisy=0
rdcn vgn v1p 50meg noisy=0

* LONE 40 KOHM UNIT
* ngspice gives some poly resistor models no thermal noise; this unit's density is
* checked against 4kTR.
irunit 0 runit dc 1u ac 1
xrunit runit 0 0 sky130_fd_pr__res_high_po_1p41 l=172.48
bkt kt 0 v=sqrt(4*1.380649e-23*(temper+273.15))

.options klu=0
.control
noise v(v1p,v1n) vin dec 20 10 1k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum
setplot noise2
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"

noise v(runit) irunit dec 1 1k 1k
op
let unit_ohm = v(runit)/1u
let unit_ratio = noise3.onoise_spectrum/(v(kt)*sqrt(unit_ohm))
echo "unit_noise_ratio = $&unit_ratio"
.endc
.end
