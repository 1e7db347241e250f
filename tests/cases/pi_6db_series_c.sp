.subckt twoport in out
* 40 ohm at 23 GHz
cseries in pad 1.72994503360756e-13
rshunt_in pad 0 150 dtemp={t0_dtemp}
rseries pad out 37.5 dtemp={t0_dtemp}
rshunt_out out 0 150 dtemp={t0_dtemp}
.ends twoport
