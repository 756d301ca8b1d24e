v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MIP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {DVDD inverter for the complementary input: only loads one gate} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=DVDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=INB}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 100 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {DVDD inverter NMOS; with DVDD absent IN and INB sit at AVSS and both pull-downs are off} 300 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=INB}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=AVSS}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 100 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pull-down 4u/0.45u: about 90 uA at DVDD 1.08 V, ss, -20 C, six times the latch PMOS at AVDD 3.6 V} 560 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 70 0 1 {name=l9 lab=QB}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 640 130 0 1 {name=l11 lab=AVSS}
C {lab_pin.sym} 640 100 0 1 {name=l12 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 100 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pull-down, complementary side} 820 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=Q}
C {lab_pin.sym} 860 100 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 900 130 0 1 {name=l15 lab=AVSS}
C {lab_pin.sym} 900 100 0 1 {name=l16 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 100 0 0 {name=MP1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {latch PMOS 0.5u/2u: weak, so the DVDD-level pull-downs win at any AVDD/DVDD ratio} 1080 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 70 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 1120 100 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 1160 130 0 1 {name=l19 lab=QB}
C {lab_pin.sym} 1160 100 0 1 {name=l20 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {latch PMOS} 1340 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 70 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 1380 100 0 0 {name=l22 lab=QB}
C {lab_pin.sym} 1420 130 0 1 {name=l23 lab=Q}
C {lab_pin.sym} 1420 100 0 1 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 100 0 0 {name=MOP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {OK inverter: OKB high while DVDD is absent} 1600 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 70 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 1640 100 0 0 {name=l26 lab=OK}
C {lab_pin.sym} 1680 130 0 1 {name=l27 lab=OKB}
C {lab_pin.sym} 1680 100 0 1 {name=l28 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 100 0 0 {name=MON l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {OK inverter NMOS} 1860 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 70 0 1 {name=l29 lab=OKB}
C {lab_pin.sym} 1900 100 0 0 {name=l30 lab=OK}
C {lab_pin.sym} 1940 130 0 1 {name=l31 lab=AVSS}
C {lab_pin.sym} 1940 100 0 1 {name=l32 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 320 0 0 {name=MF0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {DVDD absent (OKB high): F to AVSS; the input pull-downs are off then, so the forced side wins against a 0.5u/2u PMOS alone} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 290 0 1 {name=l33 lab=F}
C {lab_pin.sym} 80 320 0 0 {name=l34 lab=OKB}
C {lab_pin.sym} 120 350 0 1 {name=l35 lab=AVSS}
C {lab_pin.sym} 120 320 0 1 {name=l36 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 320 0 0 {name=MF1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {SAFE strapped to AVDD (SAFEB to AVSS): QB pulled low, OUT high} 300 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 290 0 1 {name=l37 lab=QB}
C {lab_pin.sym} 340 320 0 0 {name=l38 lab=SAFE}
C {lab_pin.sym} 380 350 0 1 {name=l39 lab=F}
C {lab_pin.sym} 380 320 0 1 {name=l40 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 320 0 0 {name=MF2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {SAFEB strapped to AVDD (SAFE to AVSS): Q pulled low, OUT low} 560 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 290 0 1 {name=l41 lab=Q}
C {lab_pin.sym} 600 320 0 0 {name=l42 lab=SAFEB}
C {lab_pin.sym} 640 350 0 1 {name=l43 lab=F}
C {lab_pin.sym} 640 320 0 1 {name=l44 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 320 0 0 {name=MQP l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output inverter 3u/0.45u: the bias, carrier and comparator enables or two drivers' HOLD with their wire in a few ns} 820 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 290 0 1 {name=l45 lab=AVDD}
C {lab_pin.sym} 860 320 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 900 350 0 1 {name=l47 lab=OUT}
C {lab_pin.sym} 900 320 0 1 {name=l48 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 320 0 0 {name=MQN l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output inverter NMOS} 1080 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 290 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 1120 320 0 0 {name=l50 lab=QB}
C {lab_pin.sym} 1160 350 0 1 {name=l51 lab=AVSS}
C {lab_pin.sym} 1160 320 0 1 {name=l52 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 1400 320 0 0 {name=CQS model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
T {20 fF from Q to the SAFE strap and from QB to SAFEB: while AVDD ramps from 0 with DVDD absent the latch nodes} 1340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 290 0 0 {name=l53 lab=Q}
C {lab_pin.sym} 1400 350 0 0 {name=l54 lab=SAFE}
C {sg13g2_pr/cap_cmim.sym} 1660 320 0 0 {name=CQBS model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
T {... start on their safe sides (the strapped rail pulls them), before any device conducts, so OUT never leaves its safe level} 1600 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 290 0 0 {name=l55 lab=QB}
C {lab_pin.sym} 1660 350 0 0 {name=l56 lab=SAFEB}
C {sg13g2_pr/cap_cpara.sym} 1920 320 0 0 {name=CQ model=cparasitic C=2f spiceprefix=X}
T {2f: latch nodes, local} 1860 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 290 0 0 {name=l57 lab=Q}
C {lab_pin.sym} 1920 350 0 0 {name=l58 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 100 540 0 0 {name=CQB model=cparasitic C=2f spiceprefix=X}
T {2f} 40 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 510 0 0 {name=l59 lab=QB}
C {lab_pin.sym} 100 570 0 0 {name=l60 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 360 540 0 0 {name=COUT model=cparasitic C=10f spiceprefix=X}
T {10f: OUT runs to the next block} 300 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 510 0 0 {name=l61 lab=OUT}
C {lab_pin.sym} 360 570 0 0 {name=l62 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 620 540 0 0 {name=CINB model=cparasitic C=2f spiceprefix=X}
T {2f} 560 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 510 0 0 {name=l63 lab=INB}
C {lab_pin.sym} 620 570 0 0 {name=l64 lab=AVSS}
C {ipin.sym} 100 860 0 0 {name=p1 lab=IN}
C {ipin.sym} 220 860 0 0 {name=p2 lab=OK}
C {ipin.sym} 340 860 0 0 {name=p3 lab=SAFE}
C {ipin.sym} 460 860 0 0 {name=p4 lab=SAFEB}
C {opin.sym} 580 860 0 0 {name=p5 lab=OUT}
C {iopin.sym} 700 860 0 0 {name=p6 lab=DVDD}
C {iopin.sym} 820 860 0 0 {name=p7 lab=AVDD}
C {iopin.sym} 940 860 0 0 {name=p8 lab=AVSS}
T {lvlup: DVDD to AVDD latch shifter, no static current. OK low (DVDD absent): OUT = SAFE whatever IN does; OK high: OUT follows IN.} 100 920 0 0 0.25 0.25 {}
T {SAFE and SAFEB are straps to opposite rails (SAFE to AVDD: OUT forced high; SAFE to AVSS: OUT forced low).} 100 950 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 100 1350 0 0 {name=CWOKB model=cparasitic C=3f spiceprefix=X}
T {wire 3f: OK inverter to MF0 gate} 40 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 1320 0 0 {name=l65 lab=OKB}
C {lab_pin.sym} 100 1380 0 0 {name=l66 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 360 1350 0 0 {name=CWF model=cparasitic C=2f spiceprefix=X}
T {wire 2f: common source of the forcing devices} 300 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 1320 0 0 {name=l67 lab=F}
C {lab_pin.sym} 360 1380 0 0 {name=l68 lab=AVSS}
