v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage 1: 22 npn13G2 in parallel, sized for 0.24 mA each, the least-Fmin density of the fit. Their Zopt is about 50 + j60 ohm.} -660 -420 0 0 0.3 0.3 {}
C {ipin.sym} -660 0 0 0 {name=p1 lab=rfin}
C {iopin.sym} -280 0 0 0 {name=p2 lab=lb_in}
C {iopin.sym} -200 0 0 1 {name=p3 lab=b1}
C {iopin.sym} -60 80 0 1 {name=p4 lab=e1}
C {iopin.sym} 320 -100 0 0 {name=p5 lab=c1}
C {iopin.sym} 320 -260 0 0 {name=p6 lab=rail}
C {iopin.sym} 320 200 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -450 0 3 0 {name=CIN
model=cap_cmim
w=22.49u
l=22.49u
m=1
spiceprefix=X
}
T {CIN 0.76 pF: DC block and the series C
of the input match with Lb (-9.1 ohm at 23 GHz).} -520 30 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1[21:0]
model=npn13G2
spiceprefix=X
Nx=1
}
T {Q1 x22, Nx=1: N1 from fit/array.csv
(Re Zopt of one device / 50 ohm).
Repeated, never m, for mismatch.} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -190 2 0 {name=RD1
w=4u
l=1.86u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {RD1 138 ohm across L1: de-Q of the c1
tank. Least K 0.64 without it (schematic,
slow_cold, inductor Q 50). Up from 127 ohm
for 0.11 dB of S21 at slow_hot with the
wiring capacitance.} 50 -220 0 0 0.2 0.2 {}
T {Lb (off this block)} -280 -40 0 0 0.18 0.18 {}
T {Le to vss (off this block)} -60 100 0 0 0.15 0.15 {}
T {L1 to rail (off this block)} 180 -140 0 0 0.15 0.15 {}
N -660 0 -580 0 {lab=rfin}
N -580 0 -480 0 {lab=rfin}
N -420 0 -340 0 {lab=lb_in}
N -340 0 -280 0 {lab=lb_in}
N -200 0 -120 0 {lab=b1}
N -120 0 -20 0 {lab=b1}
N 20 30 20 80 {lab=e1}
N -60 80 20 80 {lab=e1}
N 20 -30 20 -100 {lab=c1}
N 20 -100 20 -160 {lab=c1}
N 20 -100 240 -100 {lab=c1}
N 240 -100 320 -100 {lab=c1}
N 20 -220 20 -260 {lab=rail}
N 20 -260 320 -260 {lab=rail}
N 20 0 160 0 {lab=vss}
N 160 0 160 200 {lab=vss}
N 160 200 240 200 {lab=vss}
N 240 200 320 200 {lab=vss}
