comparator decision time and sign at 1 mV
.param tper=976.5625n
.param vstep=1m

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 1u {vdd})

* CLOCK
vclk clks 0 pulse(0 {vdd} {2u} 1n 1n {tper/2-1n} {tper})
rclk clks clk 50

* INPUT, SIGN PER CYCLE -10m +1 -1 +1 -1
vdi di 0 pwl(0 -10m {2u+tper/2} -10m {2u+tper/2+1n} {vstep} {2u+1.5*tper} {vstep} {2u+1.5*tper+1n} {-vstep}
+ {2u+2.5*tper} {-vstep} {2u+2.5*tper+1n} {vstep} {2u+3.5*tper} {vstep} {2u+3.5*tper+1n} {-vstep})
bip sp 0 v=0.9+v(di)/2
bin sn 0 v=0.9-v(di)/2
rinp sp inp 50
rinn sn inn 50

xdut vdd 0 inp inn clk q qb redzo_comp
cl_q q 0 10f
cl_qb qb 0 10f
vhalf half 0 {vdd/2}

.tran 0.05n {2u+5*tper} uic
.save v(clk) v(q) v(qb) v(half) i(vdd)

.control
run
let vh = v(half)[0]
let tp = 976.5625e-9
let t0 = 2e-6

* DECISION TIME, CYCLES 1 TO 4
let delay_ns = 0
foreach k 1 2 3 4
  let tk = t0 + $k * tp - 5e-9
  let kr = $k + 1
  if $k % 2 = 1
    meas tran dq trig v(clk) val=$&vh rise=$&kr targ v(q) val=$&vh rise=1 td=$&tk
    meas tran dqb trig v(clk) val=$&vh rise=$&kr targ v(qb) val=$&vh fall=1 td=$&tk
  else
    meas tran dq trig v(clk) val=$&vh rise=$&kr targ v(q) val=$&vh fall=1 td=$&tk
    meas tran dqb trig v(clk) val=$&vh rise=$&kr targ v(qb) val=$&vh rise=1 td=$&tk
  end
  let d = max(dq, dqb) * 1e9
  if d > delay_ns
    let delay_ns = d
  end
end

* SIGN AT THE END OF EACH CYCLE
let ok = 1
foreach k 0 1 2 3 4
  let te = t0 + ($k + 1) * tp - 5e-9
  meas tran qe find v(q) at=$&te
  meas tran qbe find v(qb) at=$&te
  if $k % 2 = 1
    if qe < vh
      let ok = 0
    end
    if qbe > vh
      let ok = 0
    end
  else
    if qe > vh
      let ok = 0
    end
    if qbe < vh
      let ok = 0
    end
  end
end

* SUPPLY CURRENT
let ta = t0 + 3 * tp
let tb = t0 + 4 * tp
meas tran iavg avg i(vdd) from=$&ta to=$&tb
let idd_ua = -iavg * 1e6
let tc = t0 + 4 * tp - 20e-9
meas tran istat avg i(vdd) from=$&tc to=$&tb
let idd_static_na = -istat * 1e9

echo "delay_ns = $&delay_ns"
echo "ok = $&ok"
echo "idd_ua = $&idd_ua"
echo "idd_static_na = $&idd_static_na"
.endc
.end
