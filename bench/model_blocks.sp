redzo model parameters from the blocks
* This deck has no includes: bench/model.tcl adds the header and the netlists.
* Copy A holds the first virtual grounds at VCM and reads currents; copy B leaves them free
* and reads the integrators' transfer and their output limits.

.param vin=0 t0=0 t1=0 t2=0 t3=0 t4=0 t5=1
.param dp40=0 dn40=0 rz40=0 dp160=0 dn160=0 rz160=1

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp_source 0 1.3
rrefp refp_source refp 50
vrefn refn_source 0 0.5
rrefn refn_source refn 50
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50

* COPY A: BRIDGE, FOUR 1 KOHM ARMS
vbridge bridge_top 0 {vdd}
rtp bridge_top inpa {1k*(1-vin/vdd)}
rbp inpa 0 {1k*(1+vin/vdd)}
rtn bridge_top inna {1k*(1+vin/vdd)}
rbn inna 0 {1k*(1-vin/vdd)}

* COPY A: DAC LINES AND CODE
vdp40 dp40a 0 {dp40*vdd}
vdn40 dn40a 0 {dn40*vdd}
vrz40 rz40a 0 {rz40*vdd}
vdp160 dp160a 0 {dp160*vdd}
vdn160 dn160a 0 {dn160*vdd}
vrz160 rz160a 0 {rz160*vdd}
vt0 t0a 0 {t0*vdd}
vt1 t1a 0 {t1*vdd}
vt2 t2a 0 {t2*vdd}
vt3 t3a 0 {t3*vdd}
vt4 t4a 0 {t4*vdd}
vt5 t5a 0 {t5*vdd}

* COPY A: BLOCKS, VIRTUAL GROUNDS HELD
xbiasa vdd 0 vcm ib1a ib2a ibta redzo_bias
xint1a vdd 0 inpa inna vgpa vgna v1pa v1na v1pa v1na refp refn vcm ib1a dp40a dn40a rz40a dp160a dn160a rz160a redzo_int1
xtrima vdd 0 ibta t0a t1a t2a t3a t4a t5a vgpa vgna redzo_trimdac
vprobep vgpa vcm 0
vproben vgna vcm 0
vib2a ib2a 0 0.9

* COPY B: INPUT, DIFFERENTIAL ABOUT VDD/2
vmidb midb 0 {vdd/2}
vinpb inpb midb dc 0 ac 0.5
vinnb midb innb dc 0 ac 0.5

* COPY B: BLOCKS AS IN THE TOP, CODE 32, RZ ON THE 160 MV RANGE
xbiasb vdd 0 vcm ib1b ib2b ibtb redzo_bias
xint1b vdd 0 inpb innb vgpb vgnb v1p v1n v1p v1n refp refn vcm ib1b 0 0 0 0 0 vdd redzo_int1
xint2b vdd 0 v1p v1n v2p v2n v2p v2n vcm ib2b redzo_int2
xtrimb vdd 0 ibtb 0 0 0 0 0 vdd vgpb vgnb redzo_trimdac

* COPY B: DC PATHS
* Neither integrator has DC feedback, so 50 Mohm across each capacitor sets the operating
* point. At 10 kHz they load the capacitors by less than 0.1%.
rdc1p vgpb v1n 50meg
rdc1n vgnb v1p 50meg
rdc2p xint2b.vg2p v2n 50meg
rdc2n xint2b.vg2n v2p 50meg

.control
set lost = 0

* CURRENTS INTO THE HELD VIRTUAL GROUNDS
* Each op leaves i(vprobep) - i(vproben); a failed op leaves the -1e9 preset.
* cases: base input p160 n160 p40 n40 code0 bit0 bit1 bit2 bit3 bit4
set names = ( base input p160 n160 p40 n40 code0 bit0 bit1 bit2 bit3 bit4 )
foreach case 1 2 3 4 5 6 7 8 9 10 11 12
  alterparam vin = 0
  alterparam rz160 = 1
  alterparam dp160 = 0
  alterparam dn160 = 0
  alterparam dp40 = 0
  alterparam dn40 = 0
  alterparam t0 = 0
  alterparam t1 = 0
  alterparam t2 = 0
  alterparam t3 = 0
  alterparam t4 = 0
  alterparam t5 = 1
  if $case = 2
    alterparam vin = 0.01
  end
  if $case = 3
    alterparam rz160 = 0
    alterparam dp160 = 1
  end
  if $case = 4
    alterparam rz160 = 0
    alterparam dn160 = 1
  end
  if $case = 5
    alterparam rz160 = 0
    alterparam dp40 = 1
  end
  if $case = 6
    alterparam rz160 = 0
    alterparam dn40 = 1
  end
  if $case = 7
    alterparam t5 = 0
  end
  if $case = 8
    alterparam t5 = 0
    alterparam t0 = 1
  end
  if $case = 9
    alterparam t5 = 0
    alterparam t1 = 1
  end
  if $case = 10
    alterparam t5 = 0
    alterparam t2 = 1
  end
  if $case = 11
    alterparam t5 = 0
    alterparam t3 = 1
  end
  if $case = 12
    alterparam t5 = 0
    alterparam t4 = 1
  end
  reset
  op
  let current = -1e9
  let current = i(vprobep) - i(vproben)
  let pins = v(inpa) - v(inna)
  let reference = v(refp) - v(refn)
  if current < -1e8
    set lost = 1
  end
  echo "current $names[$case] $&current"
  echo "pins $names[$case] $&pins"
  echo "reference $names[$case] $&reference"
end
if $lost = 1
  echo "Error: an operating point of copy A failed"
end

* FIRST OUTPUT LIMIT AND BALANCE POINT
* The limit is the output at which the amplifier's incremental gain |dv/dvg| has fallen to
* a tenth of its peak. The 50 Mohm paths give the first integrator a DC gain of 1250 and
* both together about 9e4, hence two sweeps: the second, and the .ac, sit at the input
* where v1 crosses zero, so an offset of the first integrator cannot saturate the second.
* The first sweep reaches both limits with 1 mV of offset to spare. The second spans
* +-36 uV: at ff both gains are about 2.5 times lower, and +-27 uV stopped short of the
* tenth. 91 and 61 points keep the run to about two minutes with the extracted core.
dc vinpb -2.7m 2.7m 60u
let v1 = v(v1p) - v(v1n)
let vg1 = v(vgpb) - v(vgnb)
let a1inc = abs(deriv(v1) / deriv(vg1))
let threshold1 = vecmax(a1inc) / 10
meas dc low1 when a1inc=threshold1 cross=1
meas dc high1 when a1inc=threshold1 cross=last
meas dc limit1low find v1 at=low1
meas dc limit1high find v1 at=high1
meas dc balance when v1=0
echo "limit1 $&limit1low $&limit1high"
echo "balance $&balance"
set balance = "$&balance"
let start = balance - 36u
let stop = balance + 36u
set start = "$&start"
set stop = "$&stop"
alter @vinpb[dc] = $balance

* TRANSFER AT 100 KHZ, AMPLIFIER GAIN AT 10 HZ
* Points at 10 Hz to 100 kHz by decades. a = v(out)/v(vg) at 100 kHz lets the bench take
* the amplifiers' finite gain out of the transfers.
ac dec 1 10 100k
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)
let vg1 = v(vgpb) - v(vgnb)
let vg2 = v(xint2b.vg2p) - v(xint2b.vg2n)
let h1 = v1 / (v(inpb) - v(innb))
let h2 = v2 / v1
let a1 = v1 / vg1
let a2 = v2 / vg2
let h1r = real(h1[4])
let h1i = imag(h1[4])
let h2r = real(h2[4])
let h2i = imag(h2[4])
let a1r = real(a1[4])
let a1i = imag(a1[4])
let a2r = real(a2[4])
let a2i = imag(a2[4])
let gain1 = mag(a1[0])
let gain2 = mag(a2[0])
echo "transfer $&h1r $&h1i $&h2r $&h2i $&a1r $&a1i $&a2r $&a2i $&gain1 $&gain2"

* SECOND OUTPUT LIMIT
dc vinpb $start $stop 1.2u
let v2 = v(v2p) - v(v2n)
let vg2 = v(xint2b.vg2p) - v(xint2b.vg2n)
let a2inc = abs(deriv(v2) / deriv(vg2))
let threshold2 = vecmax(a2inc) / 10
meas dc low2 when a2inc=threshold2 cross=1
meas dc high2 when a2inc=threshold2 cross=last
meas dc limit2low find v2 at=low2
meas dc limit2high find v2 at=high2
echo "limit2 $&limit2low $&limit2high"
.endc
.end
