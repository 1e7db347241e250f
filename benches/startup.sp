KLAMP start-up from a supply ramp, bias point at the end of the run
.include ../spice/klamp.spice

* SUPPLY AND BIAS
vsup sup 0 pwl(0 0 10u {vdd})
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
* Stage 1 is its emitter current less its base current, both through an
* inductor. RD2 shunts L2 and carries about 1 % of stage 2, so its share is
* added from the drop across it. Its resistance is a number, because an
* extracted core has no device to probe: 260 ohm/sq (rppd, typical) times
* 2.27/2.006 squares plus 17.5 ohm at each contact end. The corners move it by
* 10 %, which moves ic2 by about 0.1 %.
let c1 = v(c1)
let c2 = v(c2)
let emitter1 = i(l.xinductors.xle.l1)
let base1 = i(l.xinductors.xlb.l1)
let inductor2 = i(l.xinductors.xl2.l1)
let shunt2 = 329
let ic1_ma = 1e3*(emitter1[last] - base1[last])
let ic2_ma = 1e3*((rail[last] - c2[last])/shunt2 - inductor2[last])

* COLLECTOR-EMITTER VOLTAGES
let vce_array1 = c1 - v(e1)
let vce_array2 = c2
let vce_reference1 = v(xdut.xbias.t1)
let vce_reference2 = v(xdut.xbias.t2)
let vce_stack_top = v(xdut.xrail.stk) - v(xdut.xrail.mid)
let vce_stack_bottom = v(xdut.xrail.mid)
let vce = vector(6)
let vce[0] = vce_array1[last]
let vce[1] = vce_array2[last]
let vce[2] = vce_reference1[last]
let vce[3] = vce_reference2[last]
let vce[4] = vce_stack_top[last]
let vce[5] = vce_stack_bottom[last]
let vce_min_v = vce[0]
if vce[1] < vce_min_v
  let vce_min_v = vce[1]
end
let vce_max_v = vecmax(vce)
print power_mw rail_v ic1_ma ic2_ma vce_min_v vce_max_v
.endc
.end
