v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -760 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} -760 -380 0 0 {name=p2 lab=rail}
C {iopin.sym} -760 -340 0 0 {name=p3 lab=rail1}
C {iopin.sym} -760 -300 0 0 {name=p90 lab=vss}
C {sg13g2_pr/rppd.sym} -400 -420 0 0 {name=RTOP
w=0.5u
l=45u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -400 -450 -400 -470 {lab=vdd}
C {lab_pin.sym} -400 -470 0 0 {name=p4 sig_type=std_logic lab=vdd}
N -400 -390 -400 -370 {lab=vref}
C {lab_pin.sym} -400 -370 0 0 {name=p5 sig_type=std_logic lab=vref}
C {sg13g2_pr/rppd.sym} -400 -220 0 0 {name=RBOT
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
N -400 -250 -400 -270 {lab=vref}
C {lab_pin.sym} -400 -270 0 0 {name=p6 sig_type=std_logic lab=vref}
N -400 -190 -400 -170 {lab=stk}
C {lab_pin.sym} -400 -170 0 0 {name=p7 sig_type=std_logic lab=stk}
T {RTOP 23k, RBOT 41k: Vref = Vstk + k(vdd - Vstk)
with k = 0.64. The first cut's 0.72 to a stack of
two VBE put 0.36 V of supply range on the rail.
Divider current 5.5 to 16.5 uA.} -340 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 0 0 0 {name=MD2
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
N -400 0 -440 0 {lab=stk}
C {lab_pin.sym} -440 0 0 0 {name=p8 sig_type=std_logic lab=stk}
N -360 -30 -360 -60 {lab=stk}
C {lab_pin.sym} -360 -60 0 1 {name=p9 sig_type=std_logic lab=stk}
N -360 30 -360 60 {lab=mid}
C {lab_pin.sym} -360 60 0 1 {name=p10 sig_type=std_logic lab=mid}
N -360 0 -290 0 {lab=vss}
C {lab_pin.sym} -290 0 0 1 {name=p11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 180 0 0 {name=MD1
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
N -400 180 -440 180 {lab=mid}
C {lab_pin.sym} -440 180 0 0 {name=p12 sig_type=std_logic lab=mid}
N -360 150 -360 120 {lab=mid}
C {lab_pin.sym} -360 120 0 1 {name=p13 sig_type=std_logic lab=mid}
N -360 210 -360 240 {lab=vss}
C {lab_pin.sym} -360 240 0 1 {name=p14 sig_type=std_logic lab=vss}
N -360 180 -290 180 {lab=vss}
C {lab_pin.sym} -290 180 0 1 {name=p15 sig_type=std_logic lab=vss}
T {MD1, MD2: diode-connected copies of M1
at about its current density, MD2 with
M1's body effect. Their 1.8 V follows
M1's VGS over process and temperature,
so k can drop. Weak inversion keeps the
stack's share of the supply range small.} -260 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -420 0 0 {name=RF
w=0.5u
l=96.6u
model=rppd
body=vss
spiceprefix=X
b=19
m=1
}
N 200 -450 200 -470 {lab=vref}
C {lab_pin.sym} 200 -470 0 0 {name=p16 sig_type=std_logic lab=vref}
N 200 -390 200 -370 {lab=g}
C {lab_pin.sym} 200 -370 0 0 {name=p17 sig_type=std_logic lab=g}
T {RF 1M (3864 squares): gate filter,
carries no DC current.} 260 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=CG[1:0]
model=cap_cmim
w=61u
l=61u
m=1
spiceprefix=X}
N 200 -230 200 -250 {lab=g}
C {lab_pin.sym} 200 -250 0 0 {name=p18 sig_type=std_logic lab=g}
N 200 -170 200 -150 {lab=vss}
C {lab_pin.sym} 200 -150 0 0 {name=p19 sig_type=std_logic lab=vss}
T {CG 2 x 5.6 pF. The follower's gate adds about
4.7 pF, which puts the corner near 10 kHz at tt.} 140 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -300 0 0 {name=M1
l=1u
w=4800u
ng=60
m=1
as=9.36e-10
ad=9.12e-10
ps=4.9834e-3
pd=4.8228e-3
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 780 -300 740 -300 {lab=g}
C {lab_pin.sym} 740 -300 0 0 {name=p20 sig_type=std_logic lab=g}
N 820 -330 820 -360 {lab=vdd}
C {lab_pin.sym} 820 -360 0 1 {name=p21 sig_type=std_logic lab=vdd}
N 820 -270 820 -240 {lab=rail}
C {lab_pin.sym} 820 -240 0 1 {name=p22 sig_type=std_logic lab=rail}
N 820 -300 920 -300 {lab=vss}
C {lab_pin.sym} 920 -300 0 1 {name=p23 sig_type=std_logic lab=vss}
T {M1 4800/1, 60 fingers of 80 um, about 9.7 mA at tt:
the wide fingers need 11 to 13 mV more VGS than 8 um
fingers (schematic). VDS stays above 1.25 V.
L = 2 um would add 85 mV of VGS, which slow_cold
cannot spare. as/ad/ps/pd follow the kit formulas
for an even finger count.} 700 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 60 0 0 {name=CD[4:0]
model=cap_cmim
w=73u
l=73u
m=1
spiceprefix=X}
N 820 30 820 10 {lab=rail}
C {lab_pin.sym} 820 10 0 0 {name=p24 sig_type=std_logic lab=rail}
N 820 90 820 110 {lab=vss}
C {lab_pin.sym} 820 110 0 0 {name=p25 sig_type=std_logic lab=vss}
T {CD 5 x 8 pF = 40 pF (27,000 um2). The vdd-to-rail gain stays under
-21 dB from 1 MHz to 1 GHz: a -24.6 dB floor from Cgd against CG and
a -21.7 dB peak near 110 MHz where CD takes the rail over from the
follower. With 16 pF the peak is -20 dB at 200 MHz and 1 GHz is 6 dB
worse. A few hundred pF does not fit on the die.} 700 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 60 0 0 {name=RISO
w=10u
l=5.86u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 30 0 0 {name=p91 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1200 90 0 0 {name=p92 sig_type=std_logic lab=rail1}
T {RISO 5 ohm: stage 1 feeds from its own
decoupled branch. On one shared node the
rail's 0.5 ohm at 8 GHz closed a loop from
c2 back to c1, and K fell to 0.6.} 1260 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=CL1
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=p93 sig_type=std_logic lab=rail1}
C {lab_pin.sym} 1200 290 0 0 {name=p94 sig_type=std_logic lab=vss}
T {CL1 2 pF: local decoupling of rail1. Larger
values tune with L1 near 17 GHz and lower K.} 1260 220 0 0 0.2 0.2 {}
