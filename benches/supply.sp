KLAMP supply rejection and gate filter corner
.include ../spice/klamp.spice

* SUPPLY AND BIAS
vsup sup 0 dc {vdd} ac 1
lfeed sup feed 1n
rfeed feed vdd 0.5
iref vdd iref {iref_bias}

* PORTS
rsrc rfin 0 50
rload rfout 0 50

* CORE AND ITS INDUCTORS
* The core is placed here rather than through klamp, so that its inner nets
* keep their schematic names on an extracted core too.
xdut rfin rfout vdd 0 iref lb_in b1 e1 c1 c2 rail rail1 klamp_core
xinductors lb_in b1 e1 c1 c2 rail rail1 0 klamp_inductors

.control
set num_threads=1

* SUPPLY TO OUTPUT
ac dec 50 1e6 1e9
let rejection = db(v(rfout)/v(sup))
let psrr_max_db = vecmax(rejection)
print psrr_max_db

* GATE FILTER
ac dec 50 10 10e6
let gate = mag(v(xdut.xrail.g)/v(sup))
let gate_relative = gate/gate[0]
meas ac gate_corner_hz when gate_relative=0.70710678 fall=1
let gate_corner_khz = gate_corner_hz/1000
print gate_corner_khz
.endc
.end
