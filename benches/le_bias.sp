KLAMP stage 1 bias against the DC resistance of Le
.include ../spice/klamp.spice

* SUPPLY AND BIAS
vsup sup 0 {vdd}
lfeed sup feed 1n
rfeed feed vdd 0.5
* iref follows the supply sweep below, as it does in the startup ramp, and is
* iref_bias at its end
giref vdd iref sup 0 {iref_bias/vdd}

* PORTS
rsrc rfin 0 50
rload rfout 0 50

* CORE AND ITS INDUCTORS
* L1's current is read in vload1, RD1's in a copy outside the core, since an
* extracted core has no device to probe.
xdut rfin rfout vdd 0 iref lb_in b1 e1 c1 c2 rail rail1 klamp_core
xinductors lb_in b1 e1 c1_load c2 rail rail1 0 klamp_inductors
vload1 c1_load c1 0
ecopy_rail1 copy_rail1 0 rail1 0 1
ecopy_c1 copy_c1 0 c1 0 1
vcopy1 copy_rail1 copy_in1 0
xcopy1 copy_in1 copy_c1 0 rppd w=4u l=1.86u m=1 b=0

.control
set num_threads=1

* STRAPS AT THE CORE PINS
* klamp_rc sets klamp_straps in its .spiceinit, so that its runs carry the
* estimated strap resistance between each core pin and its inductor.
if $?klamp_straps
  alterparam straps=1
end

* LE AT 0 AND 1 OHM
* A plain operating point of the extracted core fails to converge for some
* values of Le, so each bias comes from a sweep of the supply up from 1.2 V
* (below that, the sweep fell back on a transient operating point).
let supply = @vsup[dc]
alterparam le_rdc=0
reset
dc vsup 1.2 $&supply 0.025
let ic1 = 1e3*(i(vload1) + i(vcopy1))
let ic1_le0_ma = ic1[length(ic1) - 1]
set ic1_le0 = "$&ic1_le0_ma"
print ic1_le0_ma

alterparam le_rdc=1
reset
dc vsup 1.2 $&supply 0.025
let ic1 = 1e3*(i(vload1) + i(vcopy1))
let ic1_le1_ma = ic1[length(ic1) - 1]
let le_shift_pct = 100*abs(ic1_le1_ma - $ic1_le0)/$ic1_le0
print ic1_le1_ma le_shift_pct
.endc
.end
