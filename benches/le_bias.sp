KLAMP stage 1 bias against the DC resistance of Le
.include ../spice/klamp.spice

* SUPPLY AND BIAS
vsup sup 0 {vdd}
lfeed sup feed 1n
rfeed feed vdd 0.5
iref vdd iref {iref_bias}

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

* LE AT 0 AND 1 OHM
foreach ohms 0 1
  alterparam le_rdc=$ohms
  reset
  op
  let ic1 = 1e3*(i(vload1) + i(vcopy1))
  echo "ic1_le_${ohms}_ma = $&ic1"
  set ic1_$ohms = "$&ic1"
end
let le_shift_pct = 100*abs($ic1_1 - $ic1_0)/$ic1_0
print le_shift_pct
.endc
.end
