v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -560 -420 0 0 {name=p1 lab=iref}
C {iopin.sym} -560 -380 0 0 {name=p2 lab=lb_in}
C {iopin.sym} -560 -340 0 0 {name=p3 lab=b2}
C {iopin.sym} -560 -300 0 0 {name=p4 lab=vdd}
C {iopin.sym} -560 -260 0 0 {name=p5 lab=vss}
T {Bench iref = 0.657 mA (about 0.24 mA to QR1, 0.42 mA to QR2), fixed over temperature.
vdd feeds only the cascode gate divider.} -600 -560 0 0 0.25 0.25 {}
T {Istage1 = 22 x 0.24 mA less the drop in Le, Istage2 = 12 x 0.42 mA.} -600 -510 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -200 -620 0 0 {name=RS1
w=2u
l=6.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 -650 0 0 {name=p6 sig_type=std_logic lab=iref}
C {lab_pin.sym} -200 -590 0 0 {name=p7 sig_type=std_logic lab=s1}
T {RS1 0.85k and RS2 0.49k split iref in the ratio of
the two references. The drops are only 0.2 V, so that
iref stays below 1.95 V at 2.25 V.} -140 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -200 -460 0 0 {name=RP1
w=2u
l=43u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 -490 0 0 {name=p30 sig_type=std_logic lab=s1}
C {lab_pin.sym} -200 -430 0 0 {name=p31 sig_type=std_logic lab=top1}
T {RP1 150 ohm rsil: the 40 mV step between TOP1 and
TOP2 (QR2 runs 1.8 times QR1's density) is PTAT, and
rsil's +3100 ppm/K follows it. With plain rppd the
stage currents moved 1 % more over the corners.} -140 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -260 0 0 {name=MF1
l=2u
w=1u
ng=1
m=1
as=0.34e-12
ad=0.34e-12
ps=2.68e-6
pd=2.68e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -140 -260 0 0 {name=p32 sig_type=std_logic lab=top1}
C {lab_pin.sym} -100 -290 0 1 {name=p33 sig_type=std_logic lab=top1}
C {lab_pin.sym} -100 -230 0 1 {name=p34 sig_type=std_logic lab=t1}
C {lab_pin.sym} -100 -260 0 1 {name=p35 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 -120 0 0 {name=CF1
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} -200 -150 0 0 {name=p60 sig_type=std_logic lab=top1}
C {lab_pin.sym} -200 -90 0 0 {name=p61 sig_type=std_logic lab=t1}
T {CF1 1 pF across MF1: TOP1 and T1 move together above
a few MHz, so CT1 stays the one dominant pole of the
reference loop. Without it a step of iref rang at
100 MHz with 60 % overshoot.} -440 -160 0 0 0.2 0.2 {}
T {MF1 1/2 um: level shift from TOP1 down to T1, carrying the
base currents. It must leave MC1 in saturation at the fast
corners and keep iref low at the slow ones.} -40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -260 0 0 {name=MC1
l=1u
w=112u
ng=14
m=1
as=23.68e-12
ad=21.28e-12
ps=133.92e-6
pd=117.32e-6
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 460 -260 0 0 {name=p36 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 500 -290 0 1 {name=p37 sig_type=std_logic lab=top1}
C {lab_pin.sym} 500 -230 0 1 {name=p38 sig_type=std_logic lab=cr1}
C {lab_pin.sym} 500 -260 0 1 {name=p39 sig_type=std_logic lab=vss}
T {MC1 112/1 um, 14 fingers: cascode at M1's current density
in lna_rail, so CR1 sits at the rail like the array's collectors.} 560 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -40 0 0 {name=CT1
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {lab_pin.sym} -200 -70 0 0 {name=p8 sig_type=std_logic lab=t1}
C {lab_pin.sym} -200 -10 0 0 {name=p9 sig_type=std_logic lab=vss}
T {CT1 5.4 pF: RF ground at T1, so lb_in sees only
RB1 and the reference noise is shorted. Also the
dominant pole of the reference loop.} -260 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 -40 0 0 {name=RT1
w=1u
l=48.22u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {lab_pin.sym} 220 -70 0 0 {name=p10 sig_type=std_logic lab=t1}
C {lab_pin.sym} 220 -10 0 0 {name=p11 sig_type=std_logic lab=br1}
T {RT1 50.9k = N1*RB1 + Rbeta = 48.4k + 2.5k.
N1*RB1 repeats the drop of the N1 base
currents in RB1. Rbeta = N1(N1+1)VT/Istage
(2.5k at 27 C, 3.0k at 85 C) returns the N1+1
base currents taken from the reference branch.} 160 30 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -120 240 0 0 {name=QR1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -140 240 0 0 {name=p12 sig_type=std_logic lab=br1}
C {lab_pin.sym} -100 210 0 1 {name=p13 sig_type=std_logic lab=cr1}
C {lab_pin.sym} -100 270 0 1 {name=p14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 240 0 1 {name=p15 sig_type=std_logic lab=vss}
T {QR1: reference at the array density, ratio N1 : 1 = 22 : 1,
collector at the array's VCE through MC1. RT1 and MF1 form
the collector-base tie.} -260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 240 0 0 {name=RB1
w=1u
l=8.24u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 220 210 0 0 {name=p16 sig_type=std_logic lab=t1}
C {lab_pin.sym} 220 270 0 0 {name=p17 sig_type=std_logic lab=lb_in}
T {RB1 2.2k into lb_in: a shunt this size on a
50 ohm input costs under 0.1 dB of noise figure.} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -620 0 0 {name=RS2
w=2u
l=3.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1100 -650 0 0 {name=p18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1100 -590 0 0 {name=p19 sig_type=std_logic lab=top2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -260 0 0 {name=MF2
l=2u
w=1u
ng=1
m=1
as=0.34e-12
ad=0.34e-12
ps=2.68e-6
pd=2.68e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1160 -260 0 0 {name=p40 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1200 -290 0 1 {name=p41 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1200 -230 0 1 {name=p42 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1200 -260 0 1 {name=p43 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -120 0 0 {name=CF2
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 1100 -150 0 0 {name=p62 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1100 -90 0 0 {name=p63 sig_type=std_logic lab=t2}
T {CF2 1 pF as CF1.} 860 -130 0 0 0.2 0.2 {}
T {MF2 as MF1: both carry nearly the same base current.} 1260 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -260 0 0 {name=MC2
l=1u
w=192u
ng=24
m=1
as=38.88e-12
ad=36.48e-12
ps=217.72e-6
pd=201.12e-6
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1760 -260 0 0 {name=p44 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1800 -290 0 1 {name=p45 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1800 -230 0 1 {name=p46 sig_type=std_logic lab=cr2}
C {lab_pin.sym} 1800 -260 0 1 {name=p47 sig_type=std_logic lab=vss}
T {MC2 192/1 um, 24 fingers: as MC1 at 0.42 mA.} 1860 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -40 0 0 {name=CT2
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {lab_pin.sym} 1100 -70 0 0 {name=p20 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1100 -10 0 0 {name=p21 sig_type=std_logic lab=vss}
T {CT2 5.4 pF: RF ground at T2, so b2 sees only
RB2 and the reference noise is shorted. Also the
dominant pole of the reference loop.} 1040 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 -40 0 0 {name=RT2
w=1u
l=26.69u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {lab_pin.sym} 1520 -70 0 0 {name=p22 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1520 -10 0 0 {name=p23 sig_type=std_logic lab=br2}
T {RT2 28.65k = N2*RB2 + Rbeta = 27.84k + 0.81k.
N2*RB2 repeats the drop of the N2 base
currents in RB2. Rbeta = N2(N2+1)VT/Istage
(0.81k at 27 C, 0.97k at 85 C) returns the N2+1
base currents taken from the reference branch.} 1460 30 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 240 0 0 {name=QR2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 240 0 0 {name=p24 sig_type=std_logic lab=br2}
C {lab_pin.sym} 1200 210 0 1 {name=p25 sig_type=std_logic lab=cr2}
C {lab_pin.sym} 1200 270 0 1 {name=p26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 240 0 1 {name=p27 sig_type=std_logic lab=vss}
T {QR2: reference at the array density, ratio N2 : 1 = 12 : 1,
collector at the array's VCE through MC2.} 1040 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 240 0 0 {name=RB2
w=1u
l=8.71u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1520 210 0 0 {name=p28 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1520 270 0 0 {name=p29 sig_type=std_logic lab=b2}
T {RB2 2.32k = RB1 x 5.28/5.0 into b2, so the
two ties drop the same and T2 tracks T1.} 1460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 -620 0 0 {name=RG1
w=0.5u
l=45u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2300 -650 0 0 {name=p48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 -590 0 0 {name=p49 sig_type=std_logic lab=vcas}
C {sg13g2_pr/rppd.sym} 2300 -420 0 0 {name=RG2
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
C {lab_pin.sym} 2300 -450 0 0 {name=p50 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2300 -390 0 0 {name=p51 sig_type=std_logic lab=gst}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 -200 0 0 {name=MG2
l=1u
w=5u
ng=1
m=1
as=1.7e-12
ad=1.7e-12
ps=10.68e-6
pd=10.68e-6
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2300 -200 0 0 {name=p52 sig_type=std_logic lab=gst}
C {lab_pin.sym} 2340 -230 0 1 {name=p53 sig_type=std_logic lab=gst}
C {lab_pin.sym} 2340 -170 0 1 {name=p54 sig_type=std_logic lab=gmid}
C {lab_pin.sym} 2340 -200 0 1 {name=p55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 -20 0 0 {name=MG1
l=1u
w=5u
ng=1
m=1
as=1.7e-12
ad=1.7e-12
ps=10.68e-6
pd=10.68e-6
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2300 -20 0 0 {name=p56 sig_type=std_logic lab=gmid}
C {lab_pin.sym} 2340 -50 0 1 {name=p57 sig_type=std_logic lab=gmid}
C {lab_pin.sym} 2340 10 0 1 {name=p58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 -20 0 1 {name=p59 sig_type=std_logic lab=vss}
T {RG1, RG2, MG2, MG1: a copy of the gate reference in
lna_rail (RTOP, RBOT, MD2, MD1). VCAS equals the rail's
gate voltage, and MC1 and MC2 put CR1 and CR2 one VGS of
M1 below it. Keep the two in step when either changes.} 2400 -460 0 0 0.2 0.2 {}
T {Changing a count N: RT = N*RB + N(N+1)VT/Istage, and the reference runs Istage/N.
Keep RB2 = RB1 x Istage1/Istage2, so both ties drop the same, set RS2 for the VBE step between
the references, and keep MC1 and MC2 at M1's current density.} -600 440 0 0 0.25 0.25 {}
