KLAMP stage 1 input impedance with and without its load
.include ../spice/klamp.spice

* SUPPLY AND BIAS
vsup sup 0 {vdd}
lfeed sup feed 1n
rfeed feed vdd 0.5
iref vdd iref {iref_bias}
ibare vdd iref_bare {iref_bias}

* LOADED: THE WHOLE AMPLIFIER
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 1 portnum 2 z0 50
xdut rfin rfout vdd 0 iref klamp

* BARE: STAGE 1 WITH ITS COLLECTOR ON AN AC GROUND
* The collector and RD1 sit on a stiff source at the tt rail, so stage 1 sees
* none of L1, C12 or stage 2. A second copy of stage 2, fed from the same
* source, loads b2_bare as in the amplifier: its base currents flow through
* RB2 and the MT2 tie and set the split of iref between the two mirrors.
vbare rfin_bare 0 dc 0 ac 1 portnum 3 z0 50
xinput rfin_bare lb_bare b1_bare e1_bare c1_bare c1_bare 0 lna_input
xbias iref_bare lb_bare b2_bare vdd 0 e1_bare lna_bias
xsecond_bare 0 b2_bare c1_bare rfout_bare c1_bare 0 lna_second
rout_bare rfout_bare 0 50
xlb lb_bare b1_bare 0 ind_spiral dout={lb_dout} w={lb_w} s={lb_s} n={lb_n}
xle e1_bare 0 0 ind_spiral dout={le_dout} w={le_w} s={le_s} n={le_n} rdc={le_rdc}
vcollector c1_bare 0 1.13

.control
set num_threads=1
sp lin 3 22e9 24e9
let zin = 50*(1 + s_1_1)/(1 - s_1_1)
let zbare = 50*(1 + s_3_3)/(1 - s_3_3)
let zin_re_ohm = real(zin[1])
let zin_im_ohm = imag(zin[1])
let zin_bare_re_ohm = real(zbare[1])
let zin_bare_im_ohm = imag(zbare[1])
print zin_re_ohm zin_im_ohm zin_bare_re_ohm zin_bare_im_ohm
.endc
.end
