v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=c1}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=b2}
C {iopin.sym} -700 -320 0 0 {name=p3 lab=c2}
C {iopin.sym} -700 -280 0 0 {name=p4 lab=rfout}
C {iopin.sym} -700 -240 0 0 {name=p5 lab=rail}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=vss}
T {Stage 2: 12 npn13G2 in parallel at 0.417 mA each. Resistive feedback and two de-Q resistors hold K above 1.} -700 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=C12
model=cap_cmim
w=28.24u
l=28.24u
m=1
spiceprefix=X
}
C {lab_pin.sym} -400 -30 0 0 {name=p7 sig_type=std_logic lab=c1}
C {lab_pin.sym} -400 30 0 0 {name=p8 sig_type=std_logic lab=b2s}
T {C12 1.2 pF: interstage block. With L1 it
forms the high-pass match into b2.} -340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -200 0 0 0 {name=RS2
w=10u
l=0.5u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 -30 0 0 {name=p9 sig_type=std_logic lab=b2s}
C {lab_pin.sym} -200 30 0 0 {name=p10 sig_type=std_logic lab=b2}
T {RS2 1.25 ohm, the shortest rsil: damps
the b2 loop, K +0.05 at fast_cold.} -140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q2[11:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -30 0 1 {name=p11 sig_type=std_logic lab=c2}
C {lab_pin.sym} -20 0 0 0 {name=p12 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 30 0 1 {name=p13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p14 sig_type=std_logic lab=vss}
T {Q2 x12, Nx=1 at 5 mA: more gain per mA
than 16 or 20 devices at the same
current. Repeated, never m.} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RF2
w=2u
l=7.87u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -30 0 0 {name=p15 sig_type=std_logic lab=c2}
C {lab_pin.sym} 300 30 0 0 {name=p16 sig_type=std_logic lab=fb2}
T {RF2 1.05 kohm: shunt feedback, the main
stabiliser of stage 2 (K 0.65 without).} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CF2
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 0 {name=p17 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 500 30 0 0 {name=p18 sig_type=std_logic lab=b2}
T {CF2 1 pF: DC block of the feedback.} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RD2
w=2u
l=2.27u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -30 0 0 {name=p19 sig_type=std_logic lab=c2}
C {lab_pin.sym} 700 30 0 0 {name=p20 sig_type=std_logic lab=rail}
T {RD2 330 ohm across L2: de-Q of the
output tank (K 0.76 without).} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=COUT
model=cap_cmim
w=16.27u
l=16.27u
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 -30 0 0 {name=p21 sig_type=std_logic lab=c2}
C {lab_pin.sym} 900 30 0 0 {name=p22 sig_type=std_logic lab=rfout}
T {COUT 0.4 pF: series C of the L-match
with L2; also the DC block.} 960 40 0 0 0.2 0.2 {}
