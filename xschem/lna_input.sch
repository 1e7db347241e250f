v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=rfin}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=lb_in}
C {iopin.sym} -700 -320 0 0 {name=p3 lab=b1}
C {iopin.sym} -700 -280 0 0 {name=p4 lab=e1}
C {iopin.sym} -700 -240 0 0 {name=p5 lab=c1}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=rail}
C {iopin.sym} -700 -160 0 0 {name=p7 lab=vss}
T {Stage 1: 22 npn13G2 in parallel, sized for 0.24 mA each, the least-Fmin density of the fit. Their Zopt is about 50 + j60 ohm.} -700 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=CIN
model=cap_cmim
w=42.04u
l=42.04u
m=1
spiceprefix=X
}
C {lab_pin.sym} -400 -30 0 0 {name=p8 sig_type=std_logic lab=rfin}
C {lab_pin.sym} -400 30 0 0 {name=p9 sig_type=std_logic lab=lb_in}
T {CIN 2.66 pF: DC block, 2.6 ohm at 23 GHz.
Part of the input match with Lb and Le.} -340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1[21:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -30 0 1 {name=p10 sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 0 0 0 {name=p11 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 30 0 1 {name=p12 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 0 0 1 {name=p13 sig_type=std_logic lab=vss}
T {Q1 x22, Nx=1: N1 from fit/array.csv
(Re Zopt of one device / 50 ohm).
Repeated, never m, for mismatch.} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RD1
w=4u
l=1.69u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -30 0 0 {name=p14 sig_type=std_logic lab=c1}
C {lab_pin.sym} 400 30 0 0 {name=p15 sig_type=std_logic lab=rail}
T {RD1 127 ohm across L1: de-Q of the c1
tank against stage 2's Miller term.
Least K 0.62 without it (fast_cold).} 460 40 0 0 0.2 0.2 {}
