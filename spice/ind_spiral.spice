* Square spiral on TopMetal2, lumped, with Q = q at 23 GHz

.subckt ind_spiral a b sub dout=100u w=10u s=2u n=1.5 rdc=-1 q=15

* GEOMETRY
.param din={dout - 2*n*w - 2*(n - 1)*s}
.param davg={(dout + din)/2}
.param fill={(dout - din)/(dout + din)}
.param length={4*n*davg}
.param area={length*w}

* CURRENT-SHEET L, SQUARE SPIRAL
* Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar
* spiral inductances", IEEE JSSC 1999. No pi in ngspice parameters.
.param lsheet={1.25663706e-6*n*n*davg*1.27/2*(ln(2.07/fill) + 0.18*fill + 0.13*fill*fill)}

* DC RESISTANCE
* 0.011 ohm a square is TopMetal2 (metal7) at typical in the kit's Magic
* extraction deck. A non-negative rdc replaces it for bias studies.
.param rgeo={0.011*length/w}
.param r0={rdc < 0 ? rgeo : rdc}

* ENDS
* Half the metal area at each end, 11.23 um over the silicon: the isolators and
* metals from Activ up to TopMetal2 (SG13G2 process specification, Layer
* Thickness Values) plus 0.4 um of trench isolation. Oxide er 4.1 as in the
* kit's typical extraction stack, which also gives the specification's
* 13 aF/um2 from TopMetal2 to TopMetal1. The substrate resistance is the
* spreading resistance rho/(4 r) of a disc of that area into silicon of
* 50 ohm cm (IHP's openEMS stack for SG13G2).
.param cend={4.1*8.854e-12*area/2/11.23e-6}
.param rsub={0.5/(4*sqrt(area/2/3.14159265))}

* SKIN-EFFECT LADDER, UNIT SCALE
* Two parallel R-L sections, corners 10 and 40 GHz. At scale 1 the series R
* follows the effective thickness delta (1 - exp(-t/delta)) of Yue and Wong,
* "Physical modeling of spiral inductors on silicon", IEEE Trans. Electron
* Devices 2000, for the 3 um layer within 10 % from 10 to 60 GHz.
.param ra1={3.7*rgeo}
.param ra2={4.2*rgeo}
.param omega=1.44513262e11
.param x1=2.3
.param x2=0.575
.param runit={ra1*x1*x1/(1 + x1*x1) + ra2*x2*x2/(1 + x2*x2)}
.param xunit={ra1*x1/(1 + x1*x1) + ra2*x2/(1 + x2*x2)}

* LOSS FOR Q = q AT 23 GHZ
* One port, b grounded: the series branch r + jx, x = omega lsheet, beside a's
* end branch g + jb has Q = q where (b + q g)(r^2 + x^2) + q r - x = 0. The ladder
* is scaled to give that r, and the main L gives up the ladder's reactance at
* 23 GHz, so the circuit still sees lsheet in the band.
* A scale below 1 asks for less loss than the geometry's own skin effect (Le
* at q = 15, every spiral at q = 50). Below 0 the ladder takes loss away, down
* to -r0/(7.9 rgeo), where the series R at high frequency reaches 0. The scale
* stops there so that the spiral stays passive, and Q then misses q: an rdc too
* large for q, or a spiral above its self-resonance.
.param tau={omega*cend*rsub}
.param gend={omega*cend*tau/(1 + tau*tau)}
.param bend={omega*cend/(1 + tau*tau)}
.param xsheet={omega*lsheet}
.param shunt={bend + q*gend}
.param rneed={(sqrt(max(q*q - 4*shunt*(shunt*xsheet*xsheet - xsheet), 0)) - q)/(2*shunt)}
.param scale={max((rneed - r0)/runit, -r0/(7.9*rgeo))}

* ELEMENTS
lmain a n1 {lsheet - scale*xunit/omega}
rwire n1 n2 {r0}
rskin1 n2 n3 {scale*ra1}
lskin1 n2 n3 {scale*ra1/6.28318531e10}
rskin2 n3 b {scale*ra2}
lskin2 n3 b {scale*ra2/2.51327412e11}
coxa a suba {cend}
rsuba suba sub {rsub}
coxb b subb {cend}
rsubb subb sub {rsub}
.ends ind_spiral
