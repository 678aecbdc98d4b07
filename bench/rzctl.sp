RZ control pulse width, dead time and range gating
.param tper=976.5625n
.param td0=10n

* SUPPLIES
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vhalf half 0 {vdd/2}

* CLOCK
vck cks 0 pulse(0 {vdd} {td0} 1n 1n {tper/2-1n} {tper})
rck40a cks clk40a 50
rck160b cks clk160b 50

* DECISION 1 0 1 1 0, 3 NS AFTER EACH RISING EDGE
vq qs 0 pwl(0 0 {td0+3n} 0 {td0+4n} {vdd} {td0+tper+3n} {vdd} {td0+tper+4n} 0
+ {td0+2*tper+3n} 0 {td0+2*tper+4n} {vdd} {td0+4*tper+3n} {vdd} {td0+4*tper+4n} 0)
bqb qbs 0 v={vdd}-v(qs)
rq40a qs q40a 50
rqb40a qbs qb40a 50
rq160b qs q160b 50
rqb160b qbs qb160b 50

* RANGE
vrng rngs 0 {vdd}
rrng40a 0 rng40a 50
rrng160b rngs rng160b 50

xa vdda 0 clk40a rng40a q40a qb40a clkc40a dout40a dp40a dn40a rz40a dp160a dn160a rz160a redzo_rzctl
xb vddb 0 clk160b rng160b q160b qb160b clkc160b dout160b dp40b dn40b rz40b dp160b dn160b rz160b redzo_rzctl

* SWITCH DRIVER LOADS
cdp40a dp40a 0 50f
cdn40a dn40a 0 50f
crz40a rz40a 0 50f
cdp160a dp160a 0 50f
cdn160a dn160a 0 50f
crz160a rz160a 0 50f
cdp40b dp40b 0 50f
cdn40b dn40b 0 50f
crz40b rz40b 0 50f
cdp160b dp160b 0 50f
cdn160b dn160b 0 50f
crz160b rz160b 0 50f
cclkca clkc40a 0 15f
cclkcb clkc160b 0 15f

.tran 1n {td0+5*tper+30n}
.save v(half) v(clk40a) v(clk160b) v(dp40a) v(dn40a) v(rz40a) v(dp160b) v(dn160b) v(rz160b)
+ v(dp160a) v(dn160a) v(rz160a) v(dp40b) v(dn40b) v(rz40b) v(dout40a) v(dout160b) i(vdda) i(vddb)

.control
run
let vh = v(half)[0]
compose dpc values 0 2 3
compose dnc values 1 4
compose qc values 1 0 1 1 0
let pulse_error_ns = 0
let dead_ns = 1e3
let dout_ok = 1
* A measure that finds no edge keeps the value its name held, so each is preset
* to -1 and one still below -0.5 counts as lost.
let lost = 0

foreach tag 40a 160b

* DP PULSES
  foreach n 1 2 3
    let ci = dpc[$n - 1]
    let fi = ci + 1
    let ri = ci + 2
    let w = -1
    let wl = -1
    let tlr = -1
    let tlf = -1
    let tzf = -1
    let tzr = -1
    meas tran w trig v(dp$tag) val=$&vh rise=$n targ v(dp$tag) val=$&vh fall=$n
    meas tran wl trig v(clk$tag) val=$&vh fall=$&fi targ v(clk$tag) val=$&vh rise=$&ri
    let e = abs(w - wl) * 1e9
    if e > pulse_error_ns
      let pulse_error_ns = e
    end
    meas tran tlr when v(dp$tag)=$&vh rise=$n
    meas tran tlf when v(dp$tag)=$&vh fall=$n
    meas tran tzf when v(rz$tag)=$&vh fall=$&fi
    meas tran tzr when v(rz$tag)=$&vh rise=$&ri
    if min(min(w, wl), min(min(tlr, tlf), min(tzf, tzr))) < -0.5
      let lost = lost + 1
    end
    let g = (tlr - tzf) * 1e9
    if g < dead_ns
      let dead_ns = g
    end
    let g = (tzr - tlf) * 1e9
    if g < dead_ns
      let dead_ns = g
    end
  end

* DN PULSES
  foreach n 1 2
    let ci = dnc[$n - 1]
    let fi = ci + 1
    let ri = ci + 2
    let nf = $n
    let w = -1
    let wl = -1
    let tlr = -1
    let tlf = -1
    let tzf = -1
    let tzr = -1
    meas tran w trig v(dn$tag) val=$&vh rise=$n targ v(dn$tag) val=$&vh fall=$&nf
    meas tran wl trig v(clk$tag) val=$&vh fall=$&fi targ v(clk$tag) val=$&vh rise=$&ri
    let e = abs(w - wl) * 1e9
    if e > pulse_error_ns
      let pulse_error_ns = e
    end
    meas tran tlr when v(dn$tag)=$&vh rise=$n
    meas tran tlf when v(dn$tag)=$&vh fall=$&nf
    meas tran tzf when v(rz$tag)=$&vh fall=$&fi
    meas tran tzr when v(rz$tag)=$&vh rise=$&ri
    if min(min(w, wl), min(min(tlr, tlf), min(tzf, tzr))) < -0.5
      let lost = lost + 1
    end
    let g = (tlr - tzf) * 1e9
    if g < dead_ns
      let dead_ns = g
    end
    let g = (tzr - tlf) * 1e9
    if g < dead_ns
      let dead_ns = g
    end
  end

* DOUT 20 NS AFTER EACH RISING EDGE
  foreach n 1 2 3 4 5
    let tr = -1
    let dv = -1
    meas tran tr when v(clk$tag)=$&vh rise=$n
    let ts = tr + 20e-9
    meas tran dv find v(dout$tag) at=$&ts
    if min(tr, dv) < -0.5
      let lost = lost + 1
    end
    let want = qc[$n - 1]
    if want > 0.5
      if dv < vh
        let dout_ok = 0
      end
    else
      if dv > vh
        let dout_ok = 0
      end
    end
  end
end

* UNSELECTED RANGE
let idle_max = vecmax(v(dp160a))
let idle_max = max(idle_max, vecmax(v(dn160a)))
let idle_max = max(idle_max, vecmax(v(rz160a)))
let idle_max = max(idle_max, vecmax(v(dp40b)))
let idle_max = max(idle_max, vecmax(v(dn40b)))
let idle_max = max(idle_max, vecmax(v(rz40b)))
let idle_ok = 0
if idle_max < 0.1 * vh
  let idle_ok = 1
end

* SELECTED LINES BEFORE THE FIRST EDGE
* The clock idles low from the operating point to td0 (10 ns), and every line must stay open.
let first_edge_time = 10e-9
let before_max = 0
foreach line dp40a dn40a rz40a dp160b dn160b rz160b
  meas tran m max v($line) from=0 to=$&first_edge_time
  let before_max = max(before_max, m)
end
let before_ok = 0
if before_max < 0.1 * vh
  let before_ok = 1
end

* SUPPLY CURRENT, ONE INSTANCE
* A drawn current reads negative, so the larger draw is the lesser value.
let ta = 10e-9 + 976.5625e-9
let tb = 10e-9 + 5 * 976.5625e-9
meas tran ia avg i(vdda) from=$&ta to=$&tb
meas tran ib avg i(vddb) from=$&ta to=$&tb
let idd_ua = -min(ia, ib) * 1e6

if lost > 0
  echo "Error: $&lost of the pulse and DOUT reads found no edge, so no timing figure is printed"
else
  echo "pulse_error_ns = $&pulse_error_ns"
  echo "dead_ns = $&dead_ns"
  echo "dout_ok = $&dout_ok"
end
echo "idle_ok = $&idle_ok"
echo "before_ok = $&before_ok"
echo "idd_ua = $&idd_ua"
.endc
.end
