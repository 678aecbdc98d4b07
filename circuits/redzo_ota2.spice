.subckt redzo_ota2 vdd vss inp inn outp outn senp senn vcm ib

* BIAS
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5.6 uA, 0.1 V overdrive

* INPUT STAGE
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5.6 uA tail
XM1 gp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ small gate cap on vg2, weak inversion
XM2 gn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3 gp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the CMFB load
XM4 gn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT STAGE
XM5 outp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 22.5 uA, gm far above gm1
XM6 outn gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM7 outp ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4x bias
XM8 outn ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* COMPENSATION
XRCP gp ccp vss sky130_fd_pr__res_high_po_0p69 l=41.29 $ 20 k, LHP zero
XRCN gn ccn vss sky130_fd_pr__res_high_po_0p69 l=41.29
XCCP ccp outp sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF, loop crossing near 5 MHz
XCCN ccn outn sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* CMFB
XRSP senp cms vss sky130_fd_pr__res_high_po_0p69 l=528.88 $ 250 k sense
XRSN senn cms vss sky130_fd_pr__res_high_po_0p69 l=528.88
XCSP senp cms sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ bypass sense pole
XCSN senn cms sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMCT ctail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5.6 uA
XMC1 cmfb cms ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 cmref vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 cmref cmref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends redzo_ota2
