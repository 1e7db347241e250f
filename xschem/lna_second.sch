v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage 2: 12 npn13G2 in parallel at 0.417 mA each. Shunt feedback, the de-Q resistors and ROUT hold K and mu above 1 for inductor Q from 10 to 50.} -680 -460 0 0 0.3 0.3 {}
C {iopin.sym} -660 0 0 1 {name=p1 lab=c1}
C {iopin.sym} -300 80 0 1 {name=p2 lab=b2}
C {iopin.sym} 240 -140 0 0 {name=p3 lab=c2}
C {iopin.sym} 580 -60 0 0 {name=p4 lab=rfout}
C {iopin.sym} 580 -300 0 0 {name=p5 lab=rail}
C {iopin.sym} 580 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -530 0 3 0 {name=C12
model=cap_cmim
w=42.9u
l=42.9u
m=1
spiceprefix=X
}
T {C12 2.8 pF: interstage block. With L1 it
forms the high-pass match into b2.} -620 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -410 0 3 0 {name=RS2
w=10u
l=0.5u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
T {RS2 1.25 ohm, the shortest rsil:
damps the b2 loop.} -470 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q2[11:0]
model=npn13G2
spiceprefix=X
Nx=1
}
T {Q2 x12, Nx=1 at 5 mA: more gain per mA
than 16 or 20 devices at the same
current. Repeated, never m.} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 -160 1 0 {name=RF2
w=2u
l=5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {RF2 680 ohm: shunt feedback, flattens S21
over 20 to 24 GHz and stabilises stage 2
(K 0.89 with the first 1.05 kohm, schematic).
Up from 580 ohm for 0.3 dB at slow_hot on the
RC core; least K 1.08 (slow_cold, Q 50).} -20 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -160 1 0 {name=CF2
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
T {CF2 1 pF: DC block of the feedback.} -200 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 -230 2 0 {name=RD2
w=2u
l=8.24u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {RD2 1.1 kohm across L2: light de-Q
of the output tank. Least K 0.94 and mu 0.92
without it (schematic, slow_cold, Q 50).} 190 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 330 -60 3 0 {name=COUT
model=cap_cmim
w=10.06u
l=10.06u
m=1
spiceprefix=X
}
T {COUT 0.15 pF: series C of the output
match with L2; also the DC block.} 280 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -30 0 0 {name=ROUT
w=2u
l=7.43u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {ROUT 1 kohm: loss at rfout, which COUT's
reactance makes the main output loss below
the band. Least K 0.73 at 5.25 GHz and mu
0.9998 without it (schematic, fast_cold,
inductor Q 50). 0.17 dB of S21.} 520 60 0 0 0.2 0.2 {}
T {L2 to rail (off this block)} 250 -180 0 0 0.15 0.15 {}
T {RB2 from lna_bias} -380 100 0 0 0.15 0.15 {}
N -660 0 -560 0 {lab=c1}
N -500 0 -470 0 {lab=b2s}
N -470 0 -440 0 {lab=b2s}
C {lab_wire.sym} -470 0 0 0 {name=l1 sig_type=std_logic lab=b2s}
N -380 0 -300 0 {lab=b2}
N -300 0 -240 0 {lab=b2}
N -240 0 -160 0 {lab=b2}
N -160 0 -20 0 {lab=b2}
N -300 0 -300 80 {lab=b2}
N -160 0 -160 -160 {lab=b2}
N -160 -160 -130 -160 {lab=b2}
N -70 -160 -20 -160 {lab=fb2}
N -20 -160 30 -160 {lab=fb2}
C {lab_wire.sym} -20 -160 0 0 {name=l2 sig_type=std_logic lab=fb2}
N 90 -160 160 -160 {lab=c2}
N 160 -160 160 -200 {lab=c2}
N 160 -60 160 -160 {lab=c2}
N 20 -30 20 -60 {lab=c2}
N 20 -60 160 -60 {lab=c2}
N 160 -60 240 -60 {lab=c2}
N 240 -60 300 -60 {lab=c2}
N 240 -60 240 -140 {lab=c2}
N 160 -260 160 -300 {lab=rail}
N 160 -300 580 -300 {lab=rail}
N 360 -60 420 -60 {lab=rfout}
N 420 -60 500 -60 {lab=rfout}
N 500 -60 580 -60 {lab=rfout}
N 500 0 500 200 {lab=vss}
N 420 200 500 200 {lab=vss}
N 500 200 580 200 {lab=vss}
N 20 30 20 200 {lab=vss}
N 20 0 60 0 {lab=vss}
N 60 0 60 200 {lab=vss}
N 20 200 60 200 {lab=vss}
N 60 200 240 200 {lab=vss}
N 240 200 420 200 {lab=vss}
