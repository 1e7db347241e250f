KLAMP least K and mu from 1 to 60 GHz over the inductors' Q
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
foreach q 10 15 20 30 40 50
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
end
.endc
.end
