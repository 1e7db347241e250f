.subckt twoport in out
* 40 ohm at 23 GHz
lseries in pad 2.76791205377209e-10
rshunt_in pad 0 150 dtemp={t0_dtemp}
rseries pad out 37.5 dtemp={t0_dtemp}
rshunt_out out 0 150 dtemp={t0_dtemp}
.ends twoport
