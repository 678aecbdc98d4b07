.include redzo_ota2.spice

.subckt redzo_int2 vdd vss inp inn outp outn fbp fbn vcm ib

* INPUT RESISTORS
* R2 stays at 700 k with the zero at 3.1 T: the ideal loop's largest v2 near full scale
* falls from 10.8 to 8.1 units, and only near half scale does it rise (4.5 to 5.8).
XR2P inp vg2p vss sky130_fd_pr__res_high_po_0p69 l=1485.15 $ 700 k
XR2N inn vg2n vss sky130_fd_pr__res_high_po_0p69 l=1485.15

* INTEGRATING BRANCHES
XC2P1 vg2p zp sky130_fd_pr__cap_mim_m3_1 w=28.14 l=28.14 $ five make 8.00 pF
XC2P2 vg2p zp sky130_fd_pr__cap_mim_m3_1 w=28.14 l=28.14
XC2P3 vg2p zp sky130_fd_pr__cap_mim_m3_1 w=28.14 l=28.14
XC2P4 vg2p zp sky130_fd_pr__cap_mim_m3_1 w=28.14 l=28.14
XC2P5 vg2p zp sky130_fd_pr__cap_mim_m3_1 w=28.14 l=28.14
XC2N1 vg2n zn sky130_fd_pr__cap_mim_m3_1 w=28.14 l=28.14
XC2N2 vg2n zn sky130_fd_pr__cap_mim_m3_1 w=28.14 l=28.14
XC2N3 vg2n zn sky130_fd_pr__cap_mim_m3_1 w=28.14 l=28.14
XC2N4 vg2n zn sky130_fd_pr__cap_mim_m3_1 w=28.14 l=28.14
XC2N5 vg2n zn sky130_fd_pr__cap_mim_m3_1 w=28.14 l=28.14
* The zero sits at 3.1 T, not the prototype's 1.75 T, so it stays above 2.2 T at the
* low end of the RC spread (0.728 of nominal) and the loop keeps its damping there.
XRZP zp fbn vss sky130_fd_pr__res_high_po_0p69 l=794.3 $ 374.6 k, Rz C2 = 3.1 T
XRZN zn fbp vss sky130_fd_pr__res_high_po_0p69 l=794.3

* AMPLIFIER
XA vdd vss vg2p vg2n outp outn fbp fbn vcm ib redzo_ota2

* WIRES
cw_vg2p vg2p vss 5f $ wire estimate
cw_vg2n vg2n vss 5f $ wire estimate
cw_outp outp vss 10f $ wire estimate
cw_outn outn vss 10f $ wire estimate

.ends redzo_int2
