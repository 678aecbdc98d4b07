ota1 loop gain of the first integrator

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrefp refp_s 0 1.3
Rrefp refp_s refp 50
Vrefn refn_s 0 0.5
Rrefn refn_s refn 50
Vvcm vcm_s 0 0.9
Rvcm vcm_s vcm 50

* BRIDGE, BALANCED
Vbridge bridge 0 {vdd}
Rb1 bridge inp 1k
Rb2 inp 0 1k
Rb3 bridge inn 1k
Rb4 inn 0 1k

* DAC HELD IN RZ ON THE SELECTED RANGE
.param sel160=1
Vrz160 rz160_s 0 {vdd*sel160}
Rrz160 rz160_s rz160 50
Vrz40 rz40_s 0 {vdd*(1-sel160)}
Rrz40 rz40_s rz40 50
Vlow low_s 0 0
Rlow low_s low 50

* BIAS AND TRIM AT CODE 32
* As redzo_mod wires them, so OTA1's current follows Rb over the corners.
Xbias vdd 0 vcm ib ib2 ibt redzo_bias
Xtrim vdd 0 ibt 0 0 0 0 0 vdd vgp vgn redzo_trimdac

* DEVICE
Xdut vdd 0 inp inn vgp vgn outp outn fbp fbn refp refn vcm ib low low rz40 low low rz160 redzo_int1

* DC PATH ACROSS CINT
* The integrator has no DC feedback, so 50 Mohm across each Cint sets the operating point.
Rdcp vgp fbn 50meg
Rdcn vgn fbp 50meg

* NEXT STAGE
* The second integrator itself, with its feedback closed. Its C2 branch has no DC path either,
* so 50 Mohm from each internal virtual ground to the opposite output sets its operating point.
Xload vdd 0 outp outn o2p o2n o2p o2n vcm ib2 redzo_int2
Rdc2p xload.vg2p o2n 50meg
Rdc2n xload.vg2n o2p 50meg

* TAIL COPIES
.param rep_drain=0.3 rep_gate5a=0.6 rep_gate5b=0.6
vrepdrain repdrain 0 {rep_drain}
vrepgate5a repgate5a 0 {rep_gate5a}
vrepgate5b repgate5b 0 {rep_gate5b}
xrep5a repdrain repgate5a 0 0 sky130_fd_pr__nfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
xrep5b repdrain repgate5b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LOOP PROBE
* Voltage and current injection between out and fb, differential and common mode
.param volt_p=0 volt_n=0 curr_p=0 curr_n=0
Vinjp fbp outp dc 0 ac {volt_p}
Vinjn fbn outn dc 0 ac {volt_n}
Iinjp 0 fbp dc 0 ac {curr_p}
Iinjn 0 fbn dc 0 ac {curr_n}

.control
save v(outp) v(outn) v(fbp) v(fbn) v(vgp) v(vgn) i(vinjp) i(vinjn) v(ib) v(xdut.xota.tail) v(xdut.xota.cmctl)
foreach range 160 40
  if $range = 160
    alterparam sel160=1
  else
    alterparam sel160=0
  end

  * TAIL HEADROOM
  * Read from copies of XM5A and XM5B held at the tail's own voltages, because the
  * extracted core renames its devices.
  reset
  op
  let vtail = v(xdut.xota.tail)
  let vgate5a = v(ib)
  let vgate5b = v(xdut.xota.cmctl)
  alterparam rep_drain = $&vtail
  alterparam rep_gate5a = $&vgate5a
  alterparam rep_gate5b = $&vgate5b
  reset
  op
  let vds5a = @m.xrep5a.msky130_fd_pr__nfet_01v8[vds]
  let vdsat5a = @m.xrep5a.msky130_fd_pr__nfet_01v8[vdsat]
  let vds5b = @m.xrep5b.msky130_fd_pr__nfet_01v8[vds]
  let vdsat5b = @m.xrep5b.msky130_fd_pr__nfet_01v8[vdsat]
  let tail_margin_mv = 1000*min(vds5a - vdsat5a, vds5b - vdsat5b)
  echo "range $range"
  echo "tail_margin_mv = $&tail_margin_mv"

  * DIFFERENTIAL VOLTAGE INJECTION
  alterparam volt_p=0.5
  alterparam volt_n=-0.5
  alterparam curr_p=0
  alterparam curr_n=0
  reset
  ac dec 20 1 10g
  set dmv = $curplot
  * DIFFERENTIAL CURRENT INJECTION
  alterparam volt_p=0
  alterparam volt_n=0
  alterparam curr_p=0.5
  alterparam curr_n=-0.5
  reset
  ac dec 20 1 10g
  set dmi = $curplot
  * COMMON-MODE VOLTAGE INJECTION
  alterparam volt_p=0.5
  alterparam volt_n=0.5
  alterparam curr_p=0
  alterparam curr_n=0
  reset
  ac dec 20 1 10g
  set cmv = $curplot
  * COMMON-MODE CURRENT INJECTION
  alterparam volt_p=0
  alterparam volt_n=0
  alterparam curr_p=0.5
  alterparam curr_n=0.5
  reset
  ac dec 20 1 10g
  set cmi = $curplot
  alterparam volt_p=0
  alterparam volt_n=0
  alterparam curr_p=0
  alterparam curr_n=0

  * AMPLIFIER GAIN
  setplot $dmv
  let amp = (v(outp)-v(outn))/(v(vgp)-v(vgn))
  let amp_db = db(amp)
  meas ac gain_low find amp_db at=10
  let gain_db = gain_low
  meas ac ugf when amp_db=0 fall=1
  let ugf_mhz = ugf/1e6

  * LOOP GAINS, DOUBLE INJECTION
  * T = (Tv Ti - 1)/(Tv + Ti + 2), falling 0 dB crossing
  let tv = -({$dmv}.v(outp)-{$dmv}.v(outn))/({$dmv}.v(fbp)-{$dmv}.v(fbn))
  let io = -({$dmi}.i(vinjp)-{$dmi}.i(vinjn))
  let ti = -io/(1+io)
  let tdm = (tv*ti-1)/(tv+ti+2)
  let tdm_db = db(tdm)
  let tdm_ph = 180/pi*cph(tdm)
  meas ac fdm when tdm_db=0 fall=last
  meas ac phdm find tdm_ph at=fdm
  let pm_deg = 180+phdm

  let tvc = -({$cmv}.v(outp)+{$cmv}.v(outn))/({$cmv}.v(fbp)+{$cmv}.v(fbn))
  let ioc = -({$cmi}.i(vinjp)+{$cmi}.i(vinjn))
  let tic = -ioc/(1+ioc)
  let tcm = (tvc*tic-1)/(tvc+tic+2)
  let tcm_db = db(tcm)
  let tcm_ph = 180/pi*cph(tcm)
  meas ac fcm when tcm_db=0 fall=last
  meas ac phcm find tcm_ph at=fcm
  let cm_pm_deg = 180+phcm
  let fdm_mhz = fdm/1e6
  let fcm_mhz = fcm/1e6

  echo "gain_db = $&gain_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
  echo "cm_pm_deg = $&cm_pm_deg"
  echo "loop crossings $&fdm_mhz MHz differential, $&fcm_mhz MHz common mode"
  if $range = 160
    set wr_singlescale
    set wr_vecnames
    wrdata ota1_loop.txt tdm_db tdm_ph
  end
end
.endc
.end
