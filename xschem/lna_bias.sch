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
C {iopin.sym} -560 -220 0 0 {name=p70 lab=e1}
T {Bench iref = 0.657 mA (about 0.24 mA to QR1, 0.41 mA to QR2), fixed over temperature.
vdd feeds only the cascode gate divider and the replica MCR.} -600 -560 0 0 0.25 0.25 {}
T {Istage1 = 22 x 0.24 mA, Istage2 = 12 x 0.42 mA.} -600 -510 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -200 -620 0 0 {name=RS1
w=2u
l=2.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 -650 0 0 {name=p6 sig_type=std_logic lab=iref}
C {lab_pin.sym} -200 -590 0 0 {name=p7 sig_type=std_logic lab=top1}
T {RS1 0.41k and RS2 0.24k split iref in the ratio of
the two references. TOP1 and TOP2 sit at one level,
so the ratio alone sets the split. The 0.1 V drop
keeps the iref pin at 1.55 V or less.} -140 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -260 0 0 {name=MT1
l=1u
w=10u
ng=2
m=1
as=3.4e-12
ad=1.9e-12
ps=21.36e-6
pd=10.76e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -140 -260 0 0 {name=p32 sig_type=std_logic lab=gt}
C {lab_pin.sym} -100 -290 0 1 {name=p33 sig_type=std_logic lab=top1}
C {lab_pin.sym} -100 -230 0 1 {name=p34 sig_type=std_logic lab=t1}
C {lab_pin.sym} -100 -260 0 1 {name=p35 sig_type=std_logic lab=top1}
C {sg13g2_pr/cap_cmim.sym} -200 -120 0 0 {name=CF1
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} -200 -150 0 0 {name=p60 sig_type=std_logic lab=top1}
C {lab_pin.sym} -200 -90 0 0 {name=p61 sig_type=std_logic lab=t1}
T {CF1 1 pF across MT1: TOP1 and T1 move together
above a few MHz, and CT1 stays the one dominant
pole of the reference loop.} -440 -160 0 0 0.2 0.2 {}
T {MT1 10/1 um lv PMOS, common gate from GT, nwell on TOP1:
carries the base currents from TOP1 into T1 and holds TOP1
one VSG above GT, whatever T1 does. TOP1 then follows CR1.} -40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -260 0 0 {name=MC1
l=1u
w=112u
ng=8
m=1
as=25.48e-12
ad=21.28e-12
ps=143.64e-6
pd=115.04e-6
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 460 -260 0 0 {name=p36 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 500 -290 0 1 {name=p37 sig_type=std_logic lab=top1}
C {lab_pin.sym} 500 -230 0 1 {name=p38 sig_type=std_logic lab=cr1}
C {lab_pin.sym} 500 -260 0 1 {name=p39 sig_type=std_logic lab=vss}
T {MC1 112/1 um, 8 fingers: cascode at M1's current density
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
T {RT1 50.6k = N1*RB1 + Rbeta, about 48.4k + 2.5k.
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
C {lab_pin.sym} -100 270 0 1 {name=p14 sig_type=std_logic lab=e1}
C {lab_pin.sym} -100 240 0 1 {name=p15 sig_type=std_logic lab=vss}
T {QR1: reference at the array density, ratio N1 : 1 = 22 : 1,
collector at the array's VCE through MC1. RT1 and MT1 form
the collector-base tie. Its emitter returns through e1 and Le
with the array's, so Le's DC resistance drops out of the ratio.} -260 300 0 0 0.2 0.2 {}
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
l=1.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1100 -650 0 0 {name=p18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1100 -590 0 0 {name=p19 sig_type=std_logic lab=top2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -260 0 0 {name=MT2
l=1u
w=11.4u
ng=2
m=1
as=3.876e-12
ad=2.166e-12
ps=24.16e-6
pd=12.16e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1160 -260 0 0 {name=p40 sig_type=std_logic lab=gt}
C {lab_pin.sym} 1200 -290 0 1 {name=p41 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1200 -230 0 1 {name=p42 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1200 -260 0 1 {name=p43 sig_type=std_logic lab=top2}
C {sg13g2_pr/cap_cmim.sym} 1100 -120 0 0 {name=CF2
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 1100 -150 0 0 {name=p62 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1100 -90 0 0 {name=p63 sig_type=std_logic lab=t2}
T {CF2 1 pF as CF1.} 860 -130 0 0 0.2 0.2 {}
T {MT2 as MT1, widened by the ratio of the base currents
so that TOP2 sits at TOP1.} 1260 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -260 0 0 {name=MC2
l=1u
w=192u
ng=16
m=1
as=40.08e-12
ad=36.48e-12
ps=222.68e-6
pd=198.08e-6
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1760 -260 0 0 {name=p44 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1800 -290 0 1 {name=p45 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1800 -230 0 1 {name=p46 sig_type=std_logic lab=cr2}
C {lab_pin.sym} 1800 -260 0 1 {name=p47 sig_type=std_logic lab=vss}
T {MC2 192/1 um, 16 fingers: as MC1 at 0.42 mA.} 1860 -300 0 0 0.2 0.2 {}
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
T {RT2 28.5k = N2*RB2 + Rbeta, about 27.8k + 0.8k.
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
Keep RB2 = RB1 x Istage1/Istage2, so both ties drop the same, set RS1 : RS2 to the inverse of the
branch currents and MT2 : MT1 to the ratio of the base currents, and keep MC1 and MC2 at M1's current density.} -600 440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -420 0 0 {name=MCR
l=1u
w=4u
ng=1
m=1
as=1.36e-12
ad=1.36e-12
ps=8.68e-6
pd=8.68e-6
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2880 -420 0 0 {name=p64 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2920 -450 0 1 {name=p65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 -390 0 1 {name=p66 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2920 -420 0 1 {name=p67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -200 0 0 {name=MPR
l=1u
w=80u
ng=8
m=1
as=18.2e-12
ad=15.2e-12
ps=103.64e-6
pd=83.04e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2880 -200 0 0 {name=p68 sig_type=std_logic lab=gt}
C {lab_pin.sym} 2920 -230 0 1 {name=p69 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2920 -170 0 1 {name=p70 sig_type=std_logic lab=gt}
C {lab_pin.sym} 2920 -200 0 1 {name=p71 sig_type=std_logic lab=rep}
C {sg13g2_pr/rhigh.sym} 2920 -20 0 0 {name=RSR
w=0.5u
l=40u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2920 -50 0 0 {name=p72 sig_type=std_logic lab=gt}
C {lab_pin.sym} 2920 10 0 0 {name=p73 sig_type=std_logic lab=vss}
T {MCR 4/1 um: a copy of MC1 and MC2 near their density,
so REP sits at the level of CR1 and CR2 and follows the
rail over supply, process and temperature.} 3000 -460 0 0 0.2 0.2 {}
T {MPR 80/1 um: GT is one VSG below REP. MT1 and MT2 run
several times its density, so TOP1 and TOP2 sit 0.08 to
0.3 V above the collectors and the iref pin tracks the rail
rather than VBE plus a diode.} 3000 -240 0 0 0.2 0.2 {}
T {RSR 130k rhigh to ground rather than a mirror from GMID:
while vdd is low it holds GT down, so MT1 and MT2 take iref
at once. With a mirror, GT floated up with TOP1 at start-up
and the iref pin ran to 11 V on the startup bench.} 3000 -60 0 0 0.2 0.2 {}
