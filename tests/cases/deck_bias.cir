bias deck fixture: known output currents, start-up and loop
* The test adds the control block of bench/bias.sp and .end.
.param vdd=1.8
.param gain=50 pole=20k delay=100n
* Scale of the output currents; 0 is a dead bias.
.param on=1

* SUPPLY
* 1.8 V on 18 kohm is 100 uA, read as two cores.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
rdd vdd 0 18k

* OUTPUT CURRENTS
* 10, 5 and 2.5 uA at the operating point; in the transient they follow
* 1 - exp(-(t - 1 us)/2 us).
vstep step 0 dc {on} pwl(0 0 1u 0 1.001u {on})
rstep step settle 1k
cstep settle 0 2n
e1 ib1 0 settle 0 1
vp1 ib1 d1 0
r1 d1 0 100k
e2 ib2 0 settle 0 0.5
vp2 ib2 d2 0
r2 d2 0 100k
et ibt 0 settle 0 0.25
vpt ibt dt 0
rt dt 0 100k

* LOOP
* x = -gain xa, one pole, then a matched line for the delay
vinj xa x dc 0 ac 1
ea amp 0 xa 0 {-gain}
ra amp slow 1k
ca slow 0 {1/(2*3.14159265358979*1k*pole)}
eb line 0 slow 0 1
tl line 0 far 0 z0=1k td={delay}
rl far 0 1k
ex x 0 far 0 1
