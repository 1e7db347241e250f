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
T {Bench iref = 0.657 mA (0.24 mA to QR1, 0.417 mA to QR2), fixed over temperature. Nothing here uses vdd.} -600 -560 0 0 0.25 0.25 {}
T {Istage1 = 22 x 0.24 mA = 5.28 mA, Istage2 = 12 x 0.417 mA = 5.0 mA.} -600 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -200 -420 0 0 {name=RS1
w=1u
l=7.47u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -200 -450 -200 -470 {lab=iref}
C {lab_pin.sym} -200 -470 0 0 {name=p6 sig_type=std_logic lab=iref}
N -200 -390 -200 -370 {lab=t1}
C {lab_pin.sym} -200 -370 0 0 {name=p7 sig_type=std_logic lab=t1}
T {RS1 2k: sets QR1's share of iref. Across its 0.48 V drop
a 1 mV VBE offset between QR1 and QR2 moves 0.2 % of the current.} -140 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -160 0 0 {name=CT1
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
N -200 -190 -200 -210 {lab=t1}
C {lab_pin.sym} -200 -210 0 0 {name=p8 sig_type=std_logic lab=t1}
N -200 -130 -200 -110 {lab=vss}
C {lab_pin.sym} -200 -110 0 0 {name=p9 sig_type=std_logic lab=vss}
T {CT1 5.4 pF: RF ground at T1, so lb_in sees only
RB1 and the reference noise is shorted. Also the
dominant pole of the reference loop (under 1 %
peaking in Z(T1) at any corner).} -260 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 -160 0 0 {name=RT1
w=1u
l=48.22u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
N 220 -190 220 -210 {lab=t1}
C {lab_pin.sym} 220 -210 0 0 {name=p10 sig_type=std_logic lab=t1}
N 220 -130 220 -110 {lab=br1}
C {lab_pin.sym} 220 -110 0 0 {name=p11 sig_type=std_logic lab=br1}
T {RT1 50.9k = N1*RB1 + Rbeta = 48.4k + 2.5k.
N1*RB1 repeats the drop of the N1 base
currents in RB1. Rbeta = N1(N1+1)VT/Istage
(2.5k at 27 C, 3.0k at 85 C) returns the N1+1
base currents taken from the reference branch.} 160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -120 160 0 0 {name=QR1
model=npn13G2
spiceprefix=X
Nx=1
}
N -140 160 -180 160 {lab=br1}
C {lab_pin.sym} -180 160 0 0 {name=p12 sig_type=std_logic lab=br1}
N -100 130 -100 100 {lab=t1}
C {lab_pin.sym} -100 100 0 1 {name=p13 sig_type=std_logic lab=t1}
N -100 190 -100 220 {lab=vss}
C {lab_pin.sym} -100 220 0 1 {name=p14 sig_type=std_logic lab=vss}
N -100 160 -30 160 {lab=vss}
C {lab_pin.sym} -30 160 0 1 {name=p15 sig_type=std_logic lab=vss}
T {QR1: reference at the array density
(0.24 mA), ratio N1 : 1 = 22 : 1. Collector on T1, RT1 is
the collector-base tie.} -260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 160 0 0 {name=RB1
w=1u
l=8.24u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 220 130 220 110 {lab=t1}
C {lab_pin.sym} 220 110 0 0 {name=p16 sig_type=std_logic lab=t1}
N 220 190 220 210 {lab=lb_in}
C {lab_pin.sym} 220 210 0 0 {name=p17 sig_type=std_logic lab=lb_in}
T {RB1 2.2k into lb_in: a shunt this size on a
50 ohm input costs under 0.1 dB of noise figure.} 160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -420 0 0 {name=RS2
w=1u
l=4.05u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1100 -450 1100 -470 {lab=iref}
C {lab_pin.sym} 1100 -470 0 0 {name=p18 sig_type=std_logic lab=iref}
N 1100 -390 1100 -370 {lab=t2}
C {lab_pin.sym} 1100 -370 0 0 {name=p19 sig_type=std_logic lab=t2}
T {RS2 1.12k: 0.417 mA from the same node. Its drop is 14 mV
under RS1's, the VBE step of QR2 at 1.74 times QR1's current.} 1160 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -160 0 0 {name=CT2
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
N 1100 -190 1100 -210 {lab=t2}
C {lab_pin.sym} 1100 -210 0 0 {name=p20 sig_type=std_logic lab=t2}
N 1100 -130 1100 -110 {lab=vss}
C {lab_pin.sym} 1100 -110 0 0 {name=p21 sig_type=std_logic lab=vss}
T {CT2 5.4 pF: RF ground at T2, so b2 sees only
RB2 and the reference noise is shorted. Also the
dominant pole of the reference loop (under 1 %
peaking in Z(T2) at any corner).} 1040 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 -160 0 0 {name=RT2
w=1u
l=26.69u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
N 1520 -190 1520 -210 {lab=t2}
C {lab_pin.sym} 1520 -210 0 0 {name=p22 sig_type=std_logic lab=t2}
N 1520 -130 1520 -110 {lab=br2}
C {lab_pin.sym} 1520 -110 0 0 {name=p23 sig_type=std_logic lab=br2}
T {RT2 28.65k = N2*RB2 + Rbeta = 27.84k + 0.81k.
N2*RB2 repeats the drop of the N2 base
currents in RB2. Rbeta = N2(N2+1)VT/Istage
(0.81k at 27 C, 0.97k at 85 C) returns the N2+1
base currents taken from the reference branch.} 1460 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 160 0 0 {name=QR2
model=npn13G2
spiceprefix=X
Nx=1
}
N 1160 160 1120 160 {lab=br2}
C {lab_pin.sym} 1120 160 0 0 {name=p24 sig_type=std_logic lab=br2}
N 1200 130 1200 100 {lab=t2}
C {lab_pin.sym} 1200 100 0 1 {name=p25 sig_type=std_logic lab=t2}
N 1200 190 1200 220 {lab=vss}
C {lab_pin.sym} 1200 220 0 1 {name=p26 sig_type=std_logic lab=vss}
N 1200 160 1270 160 {lab=vss}
C {lab_pin.sym} 1270 160 0 1 {name=p27 sig_type=std_logic lab=vss}
T {QR2: reference at the array density
(0.417 mA), ratio N2 : 1 = 12 : 1. Collector on T2, RT2 is
the collector-base tie.} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 160 0 0 {name=RB2
w=1u
l=8.71u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1520 130 1520 110 {lab=t2}
C {lab_pin.sym} 1520 110 0 0 {name=p28 sig_type=std_logic lab=t2}
N 1520 190 1520 210 {lab=b2}
C {lab_pin.sym} 1520 210 0 0 {name=p29 sig_type=std_logic lab=b2}
T {RB2 2.32k = RB1 x 5.28/5.0 into b2, so the
two ties drop the same and T2 tracks T1.} 1460 240 0 0 0.2 0.2 {}
T {Changing a count N: RT = N*RB + N(N+1)VT/Istage, and the reference runs Istage/N.
Keep RB2 = RB1 x Istage1/Istage2, so both ties drop the same, and set RS2 for the VBE step between the references.} -600 380 0 0 0.25 0.25 {}
