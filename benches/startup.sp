KLAMP start-up from a supply ramp, bias point at the end of the run
.include ../spice/klamp.spice

* SUPPLY AND BIAS
vsup sup 0 pwl(0 0 10u {vdd})
lfeed sup feed 1n
rfeed feed vdd 0.5
iref vdd iref pwl(0 0 10u {iref_bias})

* PORTS
rsrc rfin 0 50
rload rfout 0 50

* CORE AND ITS INDUCTORS
* The core is placed here rather than through klamp, so that its inner nets
* keep their schematic names on an extracted core too.
xdut rfin rfout vdd 0 iref lb_in b1 e1 c1 c2 rail rail1 klamp_core
xinductors lb_in b1 e1 c1_load c2_load rail rail1 0 klamp_inductors
vload1 c1_load c1 0
vload2 c2_load c2 0

* COPIES OF RD1 AND RD2
* RD1 and RD2 shunt L1 and L2 inside the core, where an extracted netlist has
* no device to probe. A copy of the same size outside the core sees the same
* two node voltages, and its current is read in vcopy1 or vcopy2. Keep them
* equal to RD1 in lna_input and RD2 in lna_second.
ecopy_rail1 copy_rail1 0 rail1 0 1
ecopy_c1 copy_c1 0 c1 0 1
vcopy1 copy_rail1 copy_in1 0
xcopy1 copy_in1 copy_c1 0 rppd w=4u l=1.86u m=1 b=0
ecopy_rail copy_rail 0 rail 0 1
ecopy_c2 copy_c2 0 c2 0 1
vcopy2 copy_rail copy_in2 0
xcopy2 copy_in2 copy_c2 0 rppd w=2u l=8.24u m=1 b=0

.control
set num_threads=1

* STRAPS AT THE CORE PINS
* klamp_rc sets klamp_straps in its .spiceinit, so that its runs carry the
* estimated strap resistance between each core pin and its inductor.
if $?klamp_straps
  alterparam straps=1
  reset
end

* 400 us is some 25 time constants of the gate filter
tran 0.1u 400u 0 0.5u

* SUPPLY CURRENT FOR SETTLE.TCL
let isup = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(sup) isup

* BIAS AT THE END
let last = length(time) - 1
let supply = v(sup)
let power_mw = 1e3*supply[last]*isup[last]
let rail = v(rail)
let rail_v = rail[last]

* STAGE CURRENTS
* Each stage's collector current is that of its load inductor and its de-Q
* resistor. QR1's emitter current also returns through Le, so the emitter
* path would overstate stage 1.
let c1 = v(c1)
let c2 = v(c2)
let inductor1 = i(vload1)
let shunt1 = i(vcopy1)
let inductor2 = i(vload2)
let shunt2 = i(vcopy2)
let ic1_ma = 1e3*(shunt1[last] + inductor1[last])
let ic2_ma = 1e3*(shunt2[last] + inductor2[last])

* COLLECTOR-EMITTER VOLTAGES
let vce_array1 = c1 - v(e1)
let vce_array2 = c2
let vce_reference1 = v(xdut.xbias.cr1) - v(e1)
let vce_reference2 = v(xdut.xbias.cr2)
let vce = vector(4)
let vce[0] = vce_array1[last]
let vce[1] = vce_array2[last]
let vce[2] = vce_reference1[last]
let vce[3] = vce_reference2[last]
let vce_min_v = vce[0]
if vce[1] < vce_min_v
  let vce_min_v = vce[1]
end
let vce_max_v = vecmax(vce)

* REFERENCE INPUT
* The bench's iref is ideal. A real source from the same supply needs some
* headroom, so the input voltage is printed.
let iref_node = v(iref)
let iref_v = iref_node[last]
print power_mw rail_v ic1_ma ic2_ma vce_min_v vce_max_v iref_v
.endc
.end
