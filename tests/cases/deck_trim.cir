trim deck fixture: DAC of known steps, known gate loop
* The test adds the control block of bench/trim.sp and .end.
.param vdd=1.8
.param code=32
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
* Output in mV: 0.25 (code - 32) + zero, plus step_a from code 32 and step_b from code 33
.param zero=0.02 step_a=0.05 step_b=-0.02
.param gain=30 pole=1k delay=2u
* 0 V across Rin leaves no current to refer the output to.
.param rin_volts=1

* INPUT RESISTOR
* 1 V on 40 kohm is 25 uA, so 25 nA of difference reads 1 mV.
vrin rin_top 0 {rin_volts}
rrin rin_top 0 40k

* CODE
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vt4 t4 0 {b4*vdd}
vt5 t5 0 {b5*vdd}
bcount count 0 v=(v(t0)+2*v(t1)+4*v(t2)+8*v(t3)+16*v(t4)+32*v(t5))/{vdd}

* DAC
* In the transient the output is 0.98 of its operating point from 30 us on.
vscale scale 0 dc 1 pwl(0 0 30u 0.98 100u 0.98)
bmv mv 0 v=0.25*(v(count)-32)+{zero}+{step_a}*u(v(count)-31.5)+{step_b}*u(v(count)-32.5)
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
vpp outp vcm 0
vpn outn vcm 0
bp 0 outp i=2u+25n*v(mv)*v(scale)
bn 0 outn i=2u

* FAILED OPERATING POINT
* At code fail_code the output is infinite and that op fails.
.param fail_code=-1
bfail fail 0 v=(abs(v(count)-{fail_code}) < 0.5) ? 1/0*v(count) : 0
rfail fail 0 1k
bfailp 0 outp i=1n*v(fail)

* GATE LOOP
* reference = -gain follow, one pole, then a matched line for the delay
vinject follow reference dc 0 ac 1
ea amp 0 follow 0 {-gain}
ra amp slow 1k
ca slow 0 {1/(2*3.14159265358979*1k*pole)}
eb line 0 slow 0 1
tl line 0 far 0 z0=1k td={delay}
rl far 0 1k
er reference 0 far 0 1
