v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {hbleg: one bridge leg at full width, one hv PMOS and one hv NMOS as fingers of the kit devices. L = 0.45u, the shortest hv gate: least Ron per gate charge.} 0 -560 0 0 0.25 0.25 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=OUT}
C {ipin.sym} 150 -400 0 0 {name=p2 lab=GP}
C {ipin.sym} 300 -400 0 0 {name=p3 lab=GN}
C {iopin.sym} 450 -400 0 0 {name=p4 lab=PVDD}
C {iopin.sym} 600 -400 0 0 {name=p5 lab=PGND}
T {Rp + Rn = 2.72 ohm at ss, 85 C, 2.7 V (budget 3 ohm; 1.74 ohm at tt): the width of the first cut + 8 %, keeping 9 % for the straps and contacts the schematic does not carry. PMOS twice the NMOS width: Ron per um is about 3.8:1, and sqrt(3.8) = 1.95 minimises gate charge for a given Rp + Rn.} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP l=0.45u w=4710.4u ng=512 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=GP}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=PVDD}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=PVDD}
T {512 fingers of 9.2u: Rp = 1.84 ohm at ss, 85 C, 2.7 V; about 9.4 pF of gate on GP} 80 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MN l=0.45u w=2355.2u ng=256 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l5 lab=GN}
C {lab_pin.sym} 20 -70 0 1 {name=l6 lab=OUT}
C {lab_pin.sym} 20 -10 0 1 {name=l7 lab=PGND}
C {lab_pin.sym} 20 -40 0 1 {name=l8 lab=PGND}
T {256 fingers of 9.2u: Rn = 0.88 ohm at ss, 85 C, 2.7 V; about 4.7 pF of gate on GN} 80 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 120 0 0 {name=C1 model=cparasitic C=320f spiceprefix=X}
C {lab_pin.sym} 0 90 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 0 150 0 0 {name=l10 lab=PGND}
T {320f: the output strap along the leg to the pad} 80 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 280 0 0 {name=C2 model=cparasitic C=160f spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l11 lab=GP}
C {lab_pin.sym} 0 310 0 0 {name=l12 lab=PVDD}
T {160f: GP strap across the 512 fingers} 80 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=C3 model=cparasitic C=160f spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l13 lab=GN}
C {lab_pin.sym} 0 470 0 0 {name=l14 lab=PGND}
T {160f: GN strap across the 256 fingers} 80 430 0 0 0.2 0.2 {}
