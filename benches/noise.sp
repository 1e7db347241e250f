KLAMP noise figure from .noise, 50 ohm source at 290 K, noiseless load
.include ../spice/klamp.spice

* SUPPLY AND BIAS
vsup sup 0 {vdd}
lfeed sup feed 1n
rfeed feed vdd 0.5
iref vdd iref {iref_bias}

* PORTS
vin src 0 dc 0 ac 1
rsrc src rfin 50 temp=-10.15
rload rfout 0 50 noisy=0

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

noise v(rfout) vin lin 41 22e9 24e9
setplot noise1
* ngspice 45 takes a resistor's noise temperature as temp + 300.15 K whatever the
* circuit temperature, so temp=-10.15 holds the source at 290 K at every corner.
* F = inoise^2 / (4 k T0 Rs)
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_22_db = nf[0]
let nf_23_db = nf[20]
let nf_24_db = nf[40]
let nf_max_db = vecmax(nf)
print nf_22_db nf_23_db nf_24_db nf_max_db
set wr_singlescale
set wr_vecnames
wrdata noise_band.dat nf
.endc
.end
