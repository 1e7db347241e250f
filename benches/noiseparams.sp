KLAMP noise at 23 GHz from six source impedances, and the input impedance
.include ../spice/klamp.spice

* SUPPLY AND BIAS
vsup sup 0 {vdd}
lfeed sup feed 1n
rfeed feed vdd 0.5
iref vdd iref {iref_bias}

* SOURCE RS + JXS
* A fixed 0.1 pF in series with an inductor sets the reactance, so one
* topology covers Xs from -69 ohm upwards. The source is held at 290 K by
* temp=-10.15, as in the noise bench.
.param rs_ohm=50 xs_ohm=0
.param omega=1.4451326e11
vin src 0 dc 0 ac 1
rsrc src s1 {rs_ohm} temp=-10.15
csrc s1 s2 0.1p
lsrc s2 rfin {(xs_ohm + 1/(omega*0.1p))/omega}

* DC return for rfin, a parallel LC that is open at 23 GHz
lreturn rfin 0 1n
creturn rfin 0 {1/(omega*omega*1n)}

rload rfout 0 50 noisy=0
xdut rfin rfout vdd 0 iref klamp

.control
set num_threads=1
set numdgt=12

* INPUT IMPEDANCE, 50 OHM LOAD
ac lin 1 23e9 23e9
let zin = v(rfin)/(-i(vin))
let zin_re_ohm = real(zin)
let zin_im_ohm = imag(zin)
print zin_re_ohm zin_im_ohm

* SOURCE POINTS
* The set surrounds the expected optimum near 40 + j20 ohm, has no four
* points on one circle, and starts at 50 ohm for the noise figure there.
* The counter lives in the const plot, since each noise run makes a new plot
* and leaves it current.
set rs_values = ( 50 25 100 30 60 120 )
set xs_values = ( 0 25 -30 -40 60 40 )
setplot const
let count = 0
foreach rs $rs_values
  let count = count + 1
  set number = "$&count"
  alterparam rs_ohm = $rs
  alterparam xs_ohm = $xs_values[$number]
  reset
  noise v(rfout) vin lin 1 23e9 23e9
  echo "rs_ohm_$number = $rs"
  echo "xs_ohm_$number = $xs_values[$number]"
  echo "inoise_$number = $&inoise_spectrum"
  setplot const
end
echo "points = $number"
.endc
.end
