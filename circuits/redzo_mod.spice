.subckt redzo_mod vdd vss inp inn refp refn vcm clk rng trim0 trim1 trim2 trim3 trim4 trim5 dout

* BIAS
xbias vdd vss vcm ib1 ib2 ibt redzo_bias

* LOOP FILTER
* fb joins out here; the benches open this joint to probe the loops.
xint1 vdd vss inp inn vgp vgn v1p v1n v1p v1n refp refn vcm ib1 dp40 dn40 rz40 dp160 dn160 rz160 redzo_int1
xint2 vdd vss v1p v1n v2p v2n v2p v2n vcm ib2 redzo_int2

* QUANTIZER AND DAC CONTROL
xcomp vdd vss v2p v2n clkc q qb redzo_comp
xcontrol vdd vss clk rng q qb clkc dout dp40 dn40 rz40 dp160 dn160 rz160 redzo_rzctl

* TRIM
xtrim vdd vss ibt trim0 trim1 trim2 trim3 trim4 trim5 vgp vgn redzo_trimdac

* WIRE LOADS
cw_v1p v1p vss 20f
cw_v1n v1n vss 20f
cw_v2p v2p vss 15f
cw_v2n v2n vss 15f
cw_q q vss 5f
cw_qb qb vss 5f
cw_clkc clkc vss 10f
cw_dp40 dp40 vss 20f
cw_dn40 dn40 vss 20f
cw_rz40 rz40 vss 20f
cw_dp160 dp160 vss 20f
cw_dn160 dn160 vss 20f
cw_rz160 rz160 vss 20f
.ends redzo_mod
