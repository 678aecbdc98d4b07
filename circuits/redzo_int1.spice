.include redzo_ota1.spice
.include redzo_rzdac.spice

.subckt redzo_int1 vdd vss inp inn vgp vgn outp outn fbp fbn refp refn vcm ib dp40 dn40 rz40 dp160 dn160 rz160

* INPUT RESISTORS
XRINP inp vgp vss sky130_fd_pr__res_high_po w=1 l=121.973 ; 40 kohm unit
XRINN inn vgn vss sky130_fd_pr__res_high_po w=1 l=121.973

* INTEGRATING CAPACITORS
XCIP1 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77 ; 6 pF, four make 24 pF
XCIP2 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
XCIP3 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
XCIP4 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
XCIN1 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
XCIN2 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
XCIN3 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
XCIN4 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77

* FEEDBACK DAC
XDAC vgp vgn refp refn vcm dp40 dn40 rz40 dp160 dn160 rz160 vdd vss redzo_rzdac

* AMPLIFIER
XOTA vdd vss vgp vgn outp outn fbp fbn vcm ib redzo_ota1

* WIRES
Cw_vgp vgp vss 20f ; wire estimate
Cw_vgn vgn vss 20f ; wire estimate
Cw_outp outp vss 20f ; wire estimate
Cw_outn outn vss 20f ; wire estimate
Cw_fbp fbp vss 10f ; wire estimate
Cw_fbn fbn vss 10f ; wire estimate

.ends redzo_int1
