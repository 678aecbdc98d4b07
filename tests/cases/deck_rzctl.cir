rzctl deck fixture: switch lines with known edges
* The test adds the control block of bench/rzctl.sp and .end.
.param vdd=1.8
.param tper=976.5625n
.param td0=10n

* CLOCK EDGES
* Clock rise k and fall k cross vdd/2 at rk and fk.
.param r1={td0+0.5n} r2={r1+tper} r3={r2+tper} r4={r3+tper} r5={r4+tper} r6={r5+tper}
.param f1={r1+tper/2} f2={f1+tper} f3={f2+tper} f4={f3+tper} f5={f4+tper}

* EDGE OFFSETS
* rz falls 0.3 ns after clock fall and rises 1.5 ns after clock rise; dp and dn
* rise 0.8 ns after clock fall and fall 0.5 ns after clock rise. So each pulse is
* 0.3 ns short of the clock-low time, with 0.5 ns and 1.0 ns of dead time.
.param zf=0.3n zr=1.5n pr=0.8n pf=0.5n
* First dp pulse of xa and second dn pulse of xb, each edge on its own
.param a_dp1r={pr} a_dp1f={pf} b_dn2r={pr} b_dn2f={pf}
* Pulse heights: a_dp of every dp pulse of xa, b_dp of the first two of xb, b_dp3 of its third
.param a_dp={vdd} b_dp={vdd} b_dp3={vdd}

* SUPPLIES
* 1.8 V on 18 kohm is 100 uA and on 9 kohm 200 uA.
.param load_a=18k load_b=9k
.param a_before=0 b_before=0
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
rdda vdda 0 {load_a}
rddb vddb 0 {load_b}
vhalf half 0 {vdd/2}

* CLOCK
vck cks 0 pulse(0 {vdd} {td0} 1n 1n {tper/2-1n} {tper})
rck40a cks clk40a 50
rck160b cks clk160b 50

* XA, 40 MV RANGE
* Decisions 1 0 1 1 0: dp in cycles 0, 2 and 3, dn in cycles 1 and 4; a_before and b_before
* raise a dn line before the first edge.
vdpa dp40a 0 pwl(0 0
+ {f1+a_dp1r-0.1n} 0 {f1+a_dp1r+0.1n} {a_dp} {r2+a_dp1f-0.1n} {a_dp} {r2+a_dp1f+0.1n} 0
+ {f3+pr-0.1n} 0 {f3+pr+0.1n} {a_dp} {r4+pf-0.1n} {a_dp} {r4+pf+0.1n} 0
+ {f4+pr-0.1n} 0 {f4+pr+0.1n} {a_dp} {r5+pf-0.1n} {a_dp} {r5+pf+0.1n} 0)
vdna dn40a 0 pwl(0 {a_before} {td0-1n} {a_before} {td0-0.5n} 0
+ {f2+pr-0.1n} 0 {f2+pr+0.1n} {vdd} {r3+pf-0.1n} {vdd} {r3+pf+0.1n} 0
+ {f5+pr-0.1n} 0 {f5+pr+0.1n} {vdd} {r6+pf-0.1n} {vdd} {r6+pf+0.1n} 0)
vrza rz40a 0 pwl(0 0
+ {r1+zr-0.1n} 0 {r1+zr+0.1n} {vdd} {f1+zf-0.1n} {vdd} {f1+zf+0.1n} 0
+ {r2+zr-0.1n} 0 {r2+zr+0.1n} {vdd} {f2+zf-0.1n} {vdd} {f2+zf+0.1n} 0
+ {r3+zr-0.1n} 0 {r3+zr+0.1n} {vdd} {f3+zf-0.1n} {vdd} {f3+zf+0.1n} 0
+ {r4+zr-0.1n} 0 {r4+zr+0.1n} {vdd} {f4+zf-0.1n} {vdd} {f4+zf+0.1n} 0
+ {r5+zr-0.1n} 0 {r5+zr+0.1n} {vdd} {f5+zf-0.1n} {vdd} {f5+zf+0.1n} 0
+ {r6+zr-0.1n} 0 {r6+zr+0.1n} {vdd})

* XB, 160 MV RANGE
vdpb dp160b 0 pwl(0 0
+ {f1+pr-0.1n} 0 {f1+pr+0.1n} {b_dp} {r2+pf-0.1n} {b_dp} {r2+pf+0.1n} 0
+ {f3+pr-0.1n} 0 {f3+pr+0.1n} {b_dp} {r4+pf-0.1n} {b_dp} {r4+pf+0.1n} 0
+ {f4+pr-0.1n} 0 {f4+pr+0.1n} {b_dp3} {r5+pf-0.1n} {b_dp3} {r5+pf+0.1n} 0)
vdnb dn160b 0 pwl(0 {b_before} {td0-1n} {b_before} {td0-0.5n} 0
+ {f2+pr-0.1n} 0 {f2+pr+0.1n} {vdd} {r3+pf-0.1n} {vdd} {r3+pf+0.1n} 0
+ {f5+b_dn2r-0.1n} 0 {f5+b_dn2r+0.1n} {vdd} {r6+b_dn2f-0.1n} {vdd} {r6+b_dn2f+0.1n} 0)
vrzb rz160b 0 pwl(0 0
+ {r1+zr-0.1n} 0 {r1+zr+0.1n} {vdd} {f1+zf-0.1n} {vdd} {f1+zf+0.1n} 0
+ {r2+zr-0.1n} 0 {r2+zr+0.1n} {vdd} {f2+zf-0.1n} {vdd} {f2+zf+0.1n} 0
+ {r3+zr-0.1n} 0 {r3+zr+0.1n} {vdd} {f3+zf-0.1n} {vdd} {f3+zf+0.1n} 0
+ {r4+zr-0.1n} 0 {r4+zr+0.1n} {vdd} {f4+zf-0.1n} {vdd} {f4+zf+0.1n} 0
+ {r5+zr-0.1n} 0 {r5+zr+0.1n} {vdd} {f5+zf-0.1n} {vdd} {f5+zf+0.1n} 0
+ {r6+zr-0.1n} 0 {r6+zr+0.1n} {vdd})

* DOUT
* Follows the decisions a delay after each clock rise; the bench reads it 20 ns after.
.param a_dout=5n b_dout=5n a_bit5=0
vdouta dout40a 0 pwl(0 0 {r1+a_dout-0.1n} 0 {r1+a_dout+0.1n} {vdd} {r2+a_dout-0.1n} {vdd} {r2+a_dout+0.1n} 0
+ {r3+a_dout-0.1n} 0 {r3+a_dout+0.1n} {vdd} {r5+a_dout-0.1n} {vdd} {r5+a_dout+0.1n} {a_bit5})
vdoutb dout160b 0 pwl(0 0 {r1+b_dout-0.1n} 0 {r1+b_dout+0.1n} {vdd} {r2+b_dout-0.1n} {vdd} {r2+b_dout+0.1n} 0
+ {r3+b_dout-0.1n} 0 {r3+b_dout+0.1n} {vdd} {r5+b_dout-0.1n} {vdd} {r5+b_dout+0.1n} 0)

* UNSELECTED LINES
* Held at 0, but for a bump of a_idle on the first and b_idle on the last
.param a_idle=0 b_idle=0
vidle1 dp160a 0 pwl(0 0 2u 0 2.1u {a_idle} 2.2u 0)
vidle2 dn160a 0 0
vidle3 rz160a 0 0
vidle4 dp40b 0 0
vidle5 dn40b 0 0
vidle6 rz40b 0 pwl(0 0 3u 0 3.1u {b_idle} 3.2u 0)

.tran 1n {td0+5*tper+30n}
