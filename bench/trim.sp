trim DAC transfer at codes 0, 31, 32, 33 and 63
.param code=32
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
iibt vddb ibt 1.40625u

* CODE
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vt4 t4 0 {b4*vdd}
vt5 t5 0 {b5*vdd}

* VIRTUAL GROUNDS
vcm hold 0 0.9
vpp outp hold 0
vpn outn hold 0

xdut vdd 0 ibt t0 t1 t2 t3 t4 t5 outp outn redzo_trimdac

.control
foreach c 0 31 32 33 63
  alterparam code = $c
  reset
  op
  let diff = (i(vpp) - i(vpn)) * 40e3 * 1e3
  let idd = -i(vdd) * 1e6
  set d$c = "$&diff"
  set idd$c = "$&idd"
end
let zero_mv = $d32
let lsb_mv = ($d63 - $d0) / 63
let span_low_mv = $d0
let span_high_mv = $d63
let dnl_a = abs(($d32 - $d31) / lsb_mv - 1)
let dnl_b = abs(($d33 - $d32) / lsb_mv - 1)
let dnl_lsb = dnl_a
if dnl_b > dnl_a
  let dnl_lsb = dnl_b
end
let idd_ua = $idd32
echo "zero_mv = $&zero_mv"
echo "lsb_mv = $&lsb_mv"
echo "span_low_mv = $&span_low_mv"
echo "span_high_mv = $&span_high_mv"
echo "dnl_lsb = $&dnl_lsb"
echo "idd_ua = $&idd_ua"
.endc
.end
