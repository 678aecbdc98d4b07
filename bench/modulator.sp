redzo modulator testbench
* This deck has no .param line and no control block: bench/runs.tcl adds them with
* bench/window.spice.

* SUPPLY AND REFERENCES
vdd vdd 0 pwl(0 0 10u {vdd})
vrefp refp_source 0 pwl(0 0 10u 1.3)
rrefp refp_source refp 50
vrefn refn_source 0 pwl(0 0 10u 0.5)
rrefn refn_source refn 50
vvcm vcm_source 0 pwl(0 0 10u 0.9)
rvcm vcm_source vcm 50

* BRIDGE
* Four 1 kohm arms on their own supply, so inp - inn = vin and the IP's vdd carries none of it.
vbridge bridge_top 0 pwl(0 0 10u {vdd})
rtp bridge_top inp {1k*(1-vin/vdd)}
rbp inp 0 {1k*(1+vin/vdd)}
rtn bridge_top inn {1k*(1+vin/vdd)}
rbn inn 0 {1k*(1-vin/vdd)}

* CLOCK
* CLK is low for the fraction low of each period.
vclk clk_source 0 pulse(0 {vdd} {first_edge} 1n 1n {period*(1-low)-1n} {period})
rclk clk_source clk 50

* RANGE AND TRIM
vrng rng_source 0 pwl(0 0 10u {range160*vdd})
rrng rng_source rng 50
vt0 t0_source 0 pwl(0 0 10u {t0*vdd})
rt0 t0_source trim0 50
vt1 t1_source 0 pwl(0 0 10u {t1*vdd})
rt1 t1_source trim1 50
vt2 t2_source 0 pwl(0 0 10u {t2*vdd})
rt2 t2_source trim2 50
vt3 t3_source 0 pwl(0 0 10u {t3*vdd})
rt3 t3_source trim3 50
vt4 t4_source 0 pwl(0 0 10u {t4*vdd})
rt4 t4_source trim4 50
vt5 t5_source 0 pwl(0 0 10u {t5*vdd})
rt5 t5_source trim5 50

* DUT
xdut vdd 0 inp inn refp refn vcm clk rng trim0 trim1 trim2 trim3 trim4 trim5 dout redzo_mod
cdout dout 0 50f
.end
