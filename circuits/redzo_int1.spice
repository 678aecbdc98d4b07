.include redzo_ota1.spice
.include redzo_rzdac.spice

.subckt redzo_int1 vdd vss inp inn vgp vgn outp outn fbp fbn refp refn vcm ib dp40 dn40 rz40 dp160 dn160 rz160

* INPUT RESISTORS
xrinp inp vgp vss sky130_fd_pr__res_high_po_1p41 l=172.48 ; 40 kohm unit
xrinn inn vgn vss sky130_fd_pr__res_high_po_1p41 l=172.48

* INTEGRATING CAPACITORS
* The largest unit the generator draws; the top plate faces the virtual ground.
xcip1 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.82 pF, 13 make 23.6 pF
xcip2 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip3 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip4 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip5 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip6 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip7 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip8 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip9 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip10 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip11 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip12 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip13 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin1 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin2 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin3 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin4 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin5 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin6 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin7 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin8 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin9 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin10 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin11 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin12 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin13 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* FEEDBACK DAC
xdac vgp vgn refp refn vcm dp40 dn40 rz40 dp160 dn160 rz160 vdd vss redzo_rzdac

* AMPLIFIER
xota vdd vss vgp vgn outp outn fbp fbn vcm ib redzo_ota1

.ends redzo_int1
