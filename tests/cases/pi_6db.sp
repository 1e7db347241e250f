.subckt twoport in out
rshunt_in in 0 150 dtemp={t0_dtemp}
rseries in out 37.5 dtemp={t0_dtemp}
rshunt_out out 0 150 dtemp={t0_dtemp}
.ends twoport
