KLAMP S-parameters, stability with the low-loss inductor rerun
.include ../spice/klamp.spice

* SUPPLY AND BIAS
vsup sup 0 {vdd}
lfeed sup feed 1n
rfeed feed vdd 0.5
iref vdd iref {iref_bias}

* PORTS
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 1 portnum 2 z0 50

xdut rfin rfout vdd 0 iref klamp

* START
* Newton starts near the bias point at tt. From zero, some mismatch samples
* of the RC extraction find no operating point through gmin, source or
* transient stepping. From here they converge, and runs that converge either
* way give the same S21 and noise figure within 2e-6 dB. Start-up from zero
* is judged by the startup bench, which sets no nodeset.
.nodeset v(iref)=1.41 v(xdut.b1)=0.82 v(xdut.e1)=0 v(xdut.c1)=1.1 v(xdut.c2)=1.13 v(xdut.rail)=1.14 v(xdut.rail1)=1.11

.control
set num_threads=1

* STRAPS AT THE CORE PINS
* klamp_rc sets klamp_straps in its .spiceinit, so that its runs carry the
* estimated strap resistance between each core pin and its inductor.
if $?klamp_straps
  alterparam straps=1
  reset
end


* BAND
sp lin 41 22e9 24e9
let s21db = db(s_2_1)
let s11db = db(s_1_1)
let s22db = db(s_2_2)
let s21_22_db = s21db[0]
let s21_23_db = s21db[20]
let s21_24_db = s21db[40]
let s11_22_db = s11db[0]
let s11_23_db = s11db[20]
let s11_24_db = s11db[40]
let s21_min_db = vecmin(s21db)
let s11_max_db = vecmax(s11db)
let s22_max_db = vecmax(s22db)
print s21_22_db s21_23_db s21_24_db s21_min_db
print s11_22_db s11_23_db s11_24_db s11_max_db s22_max_db

* STABILITY, Q = 15 AND 50 AT 23 GHZ
* At Q = 50 the spirals keep their DC resistance and end branches but lose
* most of their skin-effect loss, so that K and mu do not rest on the planned
* Q. Vectors stay in their plot, so the worst of the runs is carried in
* variables.
set k_worst = 1e30
set mu_worst = 1e30
set wr_singlescale
set wr_vecnames
foreach q 15 50
  alterparam ind_spiral q=$q
  reset
  sp lin 237 1e9 60e9
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let k = real((1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1)))
  let mu = real((1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1)))
  let k_least = vecmin(k)
  let mu_least = vecmin(mu)
  let k_ghz = vecmax(real(frequency)*(k eq k_least))/1e9
  let mu_ghz = vecmax(real(frequency)*(mu eq mu_least))/1e9
  echo "k_min_q$q = $&k_least"
  echo "k_ghz_q$q = $&k_ghz"
  echo "mu_min_q$q = $&mu_least"
  echo "mu_ghz_q$q = $&mu_ghz"
  if k_least < $k_worst
    set k_worst = "$&k_least"
  end
  if mu_least < $mu_worst
    set mu_worst = "$&mu_least"
  end
  if $q = 15
    let s21_wide = db(s_2_1)
    let s11_wide = db(s_1_1)
    let s22_wide = db(s_2_2)
    wrdata sparam_wide.dat s21_wide s11_wide s22_wide k mu
    * wrs2p takes the reference impedance of its option line from Rbase
    let Rbase = 50
    wrs2p klamp.s2p
  end
  if $q = 50
    wrdata stability_q50.dat k mu
  end
end
echo "k_min = $k_worst"
echo "mu_min = $mu_worst"
.endc
.end
