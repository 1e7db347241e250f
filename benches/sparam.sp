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

.control
set num_threads=1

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

* STABILITY, Q = 15 AT 23 GHZ
sp lin 237 1e9 60e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = real((1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1)))
let mu = real((1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1)))
let k_min_q15 = vecmin(k)
let mu_min_q15 = vecmin(mu)
let k_ghz_q15 = vecmax(real(frequency)*(k eq k_min_q15))/1e9
let mu_ghz_q15 = vecmax(real(frequency)*(mu eq mu_min_q15))/1e9
print k_min_q15 k_ghz_q15 mu_min_q15 mu_ghz_q15
let s21_wide = db(s_2_1)
let s11_wide = db(s_1_1)
let s22_wide = db(s_2_2)
set wr_singlescale
set wr_vecnames
wrdata sparam_wide.dat s21_wide s11_wide s22_wide k mu
* vectors stay in their plot, so carry the two minima across the rerun in variables
set k_q15 = "$&k_min_q15"
set mu_q15 = "$&mu_min_q15"

* STABILITY, Q = 50 AT 23 GHZ
* The same series-R model with a third of the loss, standing in for a drawn
* spiral, which beats the Q = 15 model well below the band.
alterparam ind_q15 q=50
reset
sp lin 237 1e9 60e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = real((1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1)))
let mu = real((1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1)))
let k_min_q50 = vecmin(k)
let mu_min_q50 = vecmin(mu)
let k_ghz_q50 = vecmax(real(frequency)*(k eq k_min_q50))/1e9
let mu_ghz_q50 = vecmax(real(frequency)*(mu eq mu_min_q50))/1e9
print k_min_q50 k_ghz_q50 mu_min_q50 mu_ghz_q50

let k_min = $k_q15
if k_min_q50 < k_min
  let k_min = k_min_q50
end
let mu_min = $mu_q15
if mu_min_q50 < mu_min
  let mu_min = mu_min_q50
end
print k_min mu_min
.endc
.end
