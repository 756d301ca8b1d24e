v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MB0 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {IB diode: takes the 5 uA from the bias cell; every PMOS mirror is a copy of it} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 100 0 0 {name=MEN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {EN low: IB held at AVDD, every mirror off} 300 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=IB}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 100 0 0 {name=MT l=2u w=128u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {preamp tail 16 x 5 = 80 uA, Vov about 0.3 V: still saturated with both inputs at VTH + 0.15 V, ss_cold, 2.7 V} 560 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 70 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 640 130 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 640 100 0 1 {name=l12 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 100 0 0 {name=MPA1 l=1u w=100u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {INP unit 1/2 (ABBA with MPB): 200 um2 a side; the kit draws L per instance, so two units take 1/sqrt 2 off that term; A-B offset 3 sigma 2.7 mV} 820 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 860 100 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 900 130 0 1 {name=l15 lab=DA}
C {lab_pin.sym} 900 100 0 1 {name=l16 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 100 0 0 {name=MPA2 l=1u w=100u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {INP unit 2/2; own n-well at TAIL: no body effect, delay flat over the input range} 1080 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 70 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 1120 100 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 1160 130 0 1 {name=l19 lab=DA}
C {lab_pin.sym} 1160 100 0 1 {name=l20 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=MPB1 l=1u w=100u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {INN (triangle) unit 1/2} 1340 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 70 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 1380 100 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 1420 130 0 1 {name=l23 lab=DB}
C {lab_pin.sym} 1420 100 0 1 {name=l24 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 100 0 0 {name=MPB2 l=1u w=100u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {INN (triangle) unit 2/2} 1600 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 70 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 1640 100 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 1680 130 0 1 {name=l27 lab=DB}
C {lab_pin.sym} 1680 100 0 1 {name=l28 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 100 0 0 {name=MB1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {5 uA into the NMOS bias diode} 1860 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 70 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 1900 100 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 1940 130 0 1 {name=l31 lab=VBN}
C {lab_pin.sym} 1940 100 0 1 {name=l32 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 320 0 0 {name=MB2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS bias diode} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 290 0 1 {name=l33 lab=VBN}
C {lab_pin.sym} 80 320 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 120 350 0 1 {name=l35 lab=AVSS}
C {lab_pin.sym} 120 320 0 1 {name=l36 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 320 0 0 {name=MN2T l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {second-stage tail 8 x 5 = 40 uA at Vov about 0.1 V: T2 sits at 0.11 V (DA/DB less the pair Vgs)} 300 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 290 0 1 {name=l37 lab=T2}
C {lab_pin.sym} 340 320 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 380 350 0 1 {name=l39 lab=AVSS}
C {lab_pin.sym} 380 320 0 1 {name=l40 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 320 0 0 {name=M2A l=1.5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {second-stage pair, 24 um2: its offset over the preamp gain (about 9) is 0.2 mV} 560 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 290 0 1 {name=l41 lab=PA}
C {lab_pin.sym} 600 320 0 0 {name=l42 lab=DA}
C {lab_pin.sym} 640 350 0 1 {name=l43 lab=T2}
C {lab_pin.sym} 640 320 0 1 {name=l44 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 320 0 0 {name=M2B l=1.5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {second-stage pair; gates at DA/DB, about 1.0 V whatever the input level} 820 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 290 0 1 {name=l45 lab=Y}
C {lab_pin.sym} 860 320 0 0 {name=l46 lab=DB}
C {lab_pin.sym} 900 350 0 1 {name=l47 lab=T2}
C {lab_pin.sym} 900 320 0 1 {name=l48 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 320 0 0 {name=MP2A l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror diode: Y swings from T2 (0.1-0.2 V) to AVDD, so the inverter threshold holds at 2.7-3.6 V} 1080 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 290 0 1 {name=l49 lab=AVDD}
C {lab_pin.sym} 1120 320 0 0 {name=l50 lab=PA}
C {lab_pin.sym} 1160 350 0 1 {name=l51 lab=PA}
C {lab_pin.sym} 1160 320 0 1 {name=l52 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 320 0 0 {name=MP2B l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror output: pulls Y up when INN > INP} 1340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 290 0 1 {name=l53 lab=AVDD}
C {lab_pin.sym} 1380 320 0 0 {name=l54 lab=PA}
C {lab_pin.sym} 1420 350 0 1 {name=l55 lab=Y}
C {lab_pin.sym} 1420 320 0 1 {name=l56 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 320 0 0 {name=MENY l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {EN low: Y held high, OUT low} 1600 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 290 0 1 {name=l57 lab=AVDD}
C {lab_pin.sym} 1640 320 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 1680 350 0 1 {name=l59 lab=Y}
C {lab_pin.sym} 1680 320 0 1 {name=l60 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 320 0 0 {name=MOP l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output inverter, threshold near the middle of the Y swing (T2 .. AVDD): rise and fall delays within 0.8 ns} 1860 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 290 0 1 {name=l61 lab=AVDD}
C {lab_pin.sym} 1900 320 0 0 {name=l62 lab=Y}
C {lab_pin.sym} 1940 350 0 1 {name=l63 lab=OUT}
C {lab_pin.sym} 1940 320 0 1 {name=l64 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 540 0 0 {name=MON l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output inverter: drives the driver input (about 8 fF) and 40 fF of wire} 40 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 510 0 1 {name=l65 lab=OUT}
C {lab_pin.sym} 80 540 0 0 {name=l66 lab=Y}
C {lab_pin.sym} 120 570 0 1 {name=l67 lab=AVSS}
C {lab_pin.sym} 120 540 0 1 {name=l68 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 540 0 0 {name=MSH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hysteresis switch: OUT high puts RH across RA2; its Ron, about 1 kohm at the ground end, is a few % of RH} 300 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 510 0 1 {name=l69 lab=HS}
C {lab_pin.sym} 340 540 0 0 {name=l70 lab=OUT}
C {lab_pin.sym} 380 570 0 1 {name=l71 lab=AVSS}
C {lab_pin.sym} 380 540 0 1 {name=l72 lab=AVSS}
C {sg13g2_pr/rppd.sym} 620 540 0 0 {name=RA1 w=2e-6 l=134.4e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {preamp load A, top: RA1 + RA2 = 96 sq, 25 k: DA/DB near 1.0 V at balance, high enough for the second stage (alone, full steering took DA to 2 V, the pair into triode: MKC clamps it); gain gm R about 9; 2 um wide for 0.1 % matching} 560 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 510 0 0 {name=l73 lab=DA}
C {lab_pin.sym} 620 570 0 0 {name=l74 lab=HA}
C {sg13g2_pr/rppd.sym} 880 540 0 0 {name=RA2 w=2e-6 l=57.6e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {preamp load A, bottom 30 %: RH across it lowers RA by 8.8 %} 820 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 510 0 0 {name=l75 lab=HA}
C {lab_pin.sym} 880 570 0 0 {name=l76 lab=AVSS}
C {sg13g2_pr/rppd.sym} 1140 540 0 0 {name=RB w=2e-6 l=183.6e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {preamp load B, 91.8 sq: RA less half the switched step, so the trip points sit at +-h/2} 1080 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 510 0 0 {name=l77 lab=DB}
C {lab_pin.sym} 1140 570 0 0 {name=l78 lab=AVSS}
C {sg13g2_pr/rppd.sym} 1400 540 0 0 {name=RH w=1e-6 l=66e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {hysteresis: I x 8.8 % of R, over the preamp gain, is 6.3-7.7 mV, a ratio of resistors} 1340 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 510 0 0 {name=l79 lab=HA}
C {lab_pin.sym} 1400 570 0 0 {name=l80 lab=HS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 980 0 0 {name=MKB l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {preamp clamp bias: 5 uA (1:1 with MB0) into MKR and RKC} 40 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 950 0 1 {name=l101 lab=AVDD}
C {lab_pin.sym} 80 980 0 0 {name=l102 lab=IB}
C {lab_pin.sym} 120 1010 0 1 {name=l103 lab=VCL}
C {lab_pin.sym} 120 980 0 1 {name=l104 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 980 0 0 {name=MKR l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clamp replica: VCL = VCS + its Vgs at 5 uA, with MKC's body effect (source near 0.9 V, bulk AVSS)} 300 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 950 0 1 {name=l105 lab=VCL}
C {lab_pin.sym} 340 980 0 0 {name=l106 lab=VCL}
C {lab_pin.sym} 380 1010 0 1 {name=l107 lab=VCS}
C {lab_pin.sym} 380 980 0 1 {name=l108 lab=AVSS}
C {sg13g2_pr/rppd.sym} 620 980 0 0 {name=RKC w=1e-6 l=620e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {160 k: VCS = 5 uA x RKC = 0.8 of the DA/DB common mode (40 uA x 25 k), a ratio of rppd and of IB copies, so it tracks DA/DB over the corners} 560 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 950 0 0 {name=l109 lab=VCS}
C {lab_pin.sym} 620 1010 0 0 {name=l110 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 980 0 0 {name=MKC l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {DA-DB clamp, 8 x MKR: conducts once the lower of DA/DB falls to about VCS, so the higher stays near 1.24 V (ss_cold, 2.7 V) and the pair stays saturated down to VTL - 0.1 V (its gate 35-50 fF, not 0.85 pF in triode); 0.2 CM below its knee at balance: a few % of gain, 2.4 ns more delay at ff_hot} 820 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 950 0 1 {name=l111 lab=DA}
C {lab_pin.sym} 860 980 0 0 {name=l112 lab=VCL}
C {lab_pin.sym} 900 1010 0 1 {name=l113 lab=DB}
C {lab_pin.sym} 900 980 0 1 {name=l114 lab=AVSS}
C {ipin.sym} 100 1080 0 0 {name=p1 lab=INP}
C {ipin.sym} 220 1080 0 0 {name=p2 lab=INN}
C {opin.sym} 340 1080 0 0 {name=p3 lab=OUT}
C {iopin.sym} 460 1080 0 0 {name=p4 lab=IB}
C {ipin.sym} 580 1080 0 0 {name=p5 lab=EN}
C {iopin.sym} 700 1080 0 0 {name=p6 lab=AVDD}
C {iopin.sym} 820 1080 0 0 {name=p7 lab=AVSS}
T {pwmcmp: continuous-time PWM comparator, OUT high while INP > INN. PMOS preamp (2 + 2 units, 200 um2 a side, rppd loads, gain about 9);} 100 1140 0 0 0.25 0.25 {}
T {NMOS second stage with a PMOS mirror, Y rail to rail; CMOS output inverter. Hysteresis: OUT switches RH across part of RA (no latch: the flip} 100 1170 0 0 0.25 0.25 {}
T {regenerates only through the preamp loads, a few ns, so the step control follows it). EN low: IB and Y held at AVDD, every current 0, OUT low.} 100 1200 0 0 0.25 0.25 {}
T {21 sg13_hv MOS. Tail 80 uA, second stage 40 uA, clamp bias 5 uA, about 0.13 mA at tt. MKC holds DA - DB within about +-0.3 V.} 100 1230 0 0 0.25 0.25 {}
