tail copies held at the fixtures' bias, for the kit's vds - vdsat
* The ota1 and ota2 fixtures hold these drains and gates; this deck reads the same
* device lines at the same voltages, so the answer comes from the kit alone.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
va1 da1 0 0.85
vb1 db1 0 0.85
va2 da2 0 0.65
vb2 db2 0 0.65
vt dt 0 0.4
vg12 g12 0 1.2
vg07 g07 0 0.7
vg08 g08 0 0.8
* ota1 range 160: 5a at 1.2 V, 5b at 0.7 V
x5a160 da1 g12 0 0 sky130_fd_pr__nfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
x5b160 db1 g07 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ota1 range 40: 5a at 0.7 V, 5b at 1.2 V
x5a40 da2 g07 0 0 sky130_fd_pr__nfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
x5b40 db2 g12 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ota2 tail at 0.4 V, gate 0.8 V
xmt dt g08 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
op
let m = 1000*(@m.x5a160.msky130_fd_pr__nfet_01v8[vds] - @m.x5a160.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin5a160 = $&m"
let m = 1000*(@m.x5b160.msky130_fd_pr__nfet_01v8[vds] - @m.x5b160.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin5b160 = $&m"
let m = 1000*(@m.x5a40.msky130_fd_pr__nfet_01v8[vds] - @m.x5a40.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin5a40 = $&m"
let m = 1000*(@m.x5b40.msky130_fd_pr__nfet_01v8[vds] - @m.x5b40.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin5b40 = $&m"
let m = 1000*(0.4 - @m.xmt.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_ota2 = $&m"
.endc
.end
