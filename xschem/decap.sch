v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {decap: one on-die supply decoupling unit, 10 pF with about 33 ohm in series. The SPICE levels place m units across each supply pair.} 0 -560 0 0 0.25 0.25 {}
T {Why damped: the 1 nH of package with the die's own few tens of pF rings near 1 GHz with Q above 100 (50 mohm); a decap with its series resistance near sqrt(L/C) makes it a Q below 1.5 resonance at 0.2-0.5 GHz.} 0 -520 0 0 0.2 0.2 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=TOP}
C {iopin.sym} 150 -400 0 0 {name=p2 lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C1 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l1 lab=MID}
C {lab_pin.sym} 200 -170 0 0 {name=l2 lab=BOT}
T {81.6u x 81.6u = 6660 um2 at 1.5 fF/um2: 10 pF (9.0-11.0 pF over the cap_cmim corners)} 240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=R1 w=10e-6 l=1e-6 model=rppd body=BOT spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l3 lab=TOP}
C {lab_pin.sym} 600 -170 0 0 {name=l4 lab=MID}
T {10u/1u: 0.1 sq x 260 ohm/sq + 2 heads x 35 ohm.um / 10u, about 33 ohm: the damping resistor, wide so that edge currents do not heat it} 640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 230 0 0 {name=CWMID model=cparasitic C=2f spiceprefix=X}
T {wire 2f: rppd to cap_cmim joint inside the unit} 0 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 200 0 0 {name=l5 lab=MID}
C {lab_pin.sym} 60 260 0 0 {name=l6 lab=BOT}
