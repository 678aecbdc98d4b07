trim DAC transfer, gate loop and start-up
.include window.spice
.param code=32
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}

* SUPPLIES AND BIAS
* ibt comes from the V-to-I, as in the top, so the step tracks 1/R of res_high_po.
* The operating points take the DC value of vdd, the start-up transient its ramp.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
xbias vdd 0 vcm ib1 ib2 ibt redzo_bias
vib1 ib1 0 0.9
vib2 ib2 0 0.9

* INPUT RESISTOR
* One Rin unit at 1 V gives the resistance that refers the current difference to the input.
vrin rin_top 0 1
xrin rin_top 0 0 sky130_fd_pr__res_high_po_1p41 l=172.48

* CODE
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vt4 t4 0 {b4*vdd}
vt5 t5 0 {b5*vdd}

* VIRTUAL GROUNDS
vpp outp vcm 0
vpn outn vcm 0

xdut vdd 0 ibt t0 t1 t2 t3 t4 t5 outp outn redzo_trimdac

* GATE LOOP PROBE
* A second core on its own bias, with the follower gate driven from the reference drain.
xbiasloop vdd 0 vcm ib1loop ib2loop ibtloop redzo_bias
vib1loop ib1loop 0 0.9
vib2loop ib2loop 0 0.9
xloop vdd 0 ibtloop 0 0 0 0 0 vdd vcm vcm reference follow redzo_trimdac_core
vinject follow reference dc 0 ac 1

.control
save i(vpp) i(vpn) i(vrin) v(reference) v(follow)

* TRANSFER
* An op that fails leaves no currents, so diff keeps its -1e9 preset and the code is lost.
set lost = 0
foreach c 0 31 32 33 63
  alterparam code = $c
  reset
  op
  let diff = -1e9
  let diff = (i(vpp) - i(vpn)) / abs(i(vrin)) * 1e3
  if diff < -1e8
    set lost = 1
  end
  set d$c = "$&diff"
end
if $lost = 0
  let zero_error_mv = abs($d32)
  let lsb_mv = ($d63 - $d0) / 63
  let span_low_mv = -$d0
  let span_high_mv = $d63
  let dnl_a = abs(($d32 - $d31) / lsb_mv - 1)
  let dnl_b = abs(($d33 - $d32) / lsb_mv - 1)
  let dnl_lsb = dnl_a
  if dnl_b > dnl_a
    let dnl_lsb = dnl_b
  end
  echo "zero_error_mv = $&zero_error_mv"
  echo "lsb_mv = $&lsb_mv"
  echo "span_low_mv = $&span_low_mv"
  echo "span_high_mv = $&span_high_mv"
  echo "dnl_lsb = $&dnl_lsb"
else
  echo "Error: an operating point of codes 0, 31, 32, 33 or 63 failed, so no transfer figure is printed"
end

* GATE LOOP
* T = -v(reference)/v(follow), falling 0 dB crossing
ac dec 20 10 100meg
let loop = -v(reference)/v(follow)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_unity when loop_db=0 fall=last
meas ac loop_phase_unity find loop_phase at=loop_unity
let loop_pm_deg = 180 + loop_phase_unity
let loop_unity_khz = loop_unity/1e3
echo "loop_pm_deg = $&loop_pm_deg"
echo "loop_unity_khz = $&loop_unity_khz"

* START-UP
* From the supply ramp at codes 0 and 63: the largest departure from the operating point
* after the first clock edge, and at code 63 the output when the modulator's measured window
* opens (window_open of window.spice, counted from the start of its supply ramp).
* A departure left at -1 is a measure that failed.
* A 0.1 us step left integration noise of several percent on these nA currents.
alterparam code = 0
reset
tran 0.02u 45u uic
let departure = abs((i(vpp) - i(vpn)) / abs(i(vrin)) * 1e3 - $d0)
let excursion_low = -1
meas tran excursion_low max departure from=$&first_edge_time to=45u
set excursion_low = "$&excursion_low"
alterparam code = 63
reset
tran 0.02u 45u uic
let diff_t = (i(vpp) - i(vpn)) / abs(i(vrin)) * 1e3
meas tran diff_window find diff_t at=$&window_open
let startup_error_pct = 100 * abs(diff_window - $d63) / abs($d63)
let departure = abs(diff_t - $d63)
let excursion_high = -1
meas tran excursion_high max departure from=$&first_edge_time to=45u
let excursion_low = $excursion_low
let startup_excursion_mv = excursion_low
if excursion_high > excursion_low
  let startup_excursion_mv = excursion_high
end
if $lost = 0
  echo "startup_error_pct = $&startup_error_pct"
  if excursion_low >= 0 & excursion_high >= 0
    echo "startup_excursion_mv = $&startup_excursion_mv"
  else
    echo "Error: a start-up transient failed, so no startup_excursion_mv is printed"
  end
end
.endc
.end
