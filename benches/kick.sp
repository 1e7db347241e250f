KLAMP kick, pulses at rfin and into the rail
.include ../spice/klamp.spice

* SUPPLY AND BIAS
vsup sup 0 {vdd}
lfeed sup feed 1n
rfeed feed vdd 0.5
iref vdd iref {iref_bias}

* PORTS AND PULSES
* Small kicks lift the rail by about 3 mV and c2 by about 35 mV, so the
* ringing is that of the bias point and not of a large-signal swing.
.param kick_in=20m kick_rail=20m
vin src 0 dc 0 pulse(0 {kick_in} 1n 1p 1p 5p)
rsrc src rfin 50
rload rfout 0 50
ikick 0 rail dc 0 pulse(0 {kick_rail} 1n 1p 1p 5p)

* CORE AND ITS INDUCTORS
* The inductors are placed here rather than through klamp, so that the rail
* is a node of the deck that the current pulse can reach.
xdut rfin rfout vdd 0 iref lb_in b1 e1 c1 c2 rail rail1 klamp_core
xinductors lb_in b1 e1 c1 c2 rail rail1 0 klamp_inductors

.control
set num_threads=1
* Steps of 2 ps hold the envelope at 23 GHz to about 1 %
tran 1p 40n 0 2p
set wr_singlescale
set wr_vecnames
wrdata kick.dat v(rail) v(c1) v(c2) v(rfout)
.endc
.end
