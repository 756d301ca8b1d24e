v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {IB diode 2u/2u: the bias cell sinks 5 uA here; EN low lets it float to AVDD (off)} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 100 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1:1, 5 uA into the NMOS bias diode} 300 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=VBN}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 100 0 0 {name=MB2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS bias diode, 1.25 uA/sq like the stage-1 loads and the clamp tails} 560 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 70 0 1 {name=l9 lab=VBN}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 640 130 0 1 {name=l11 lab=AVSS}
C {lab_pin.sym} 640 100 0 1 {name=l12 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 100 0 0 {name=MB3 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {5 uA into the low-Vov PMOS diode} 820 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=VBPL}
C {lab_pin.sym} 860 100 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 900 130 0 1 {name=l15 lab=AVSS}
C {lab_pin.sym} 900 100 0 1 {name=l16 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 100 0 0 {name=MB4 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low-Vov PMOS line (0.6 uA/sq): tail headroom at 2.7 V with SUM at 1.35 V (hold at AVDD/2 + margin)} 1080 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 70 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 1120 100 0 0 {name=l18 lab=VBPL}
C {lab_pin.sym} 1160 130 0 1 {name=l19 lab=VBPL}
C {lab_pin.sym} 1160 100 0 1 {name=l20 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=MT l=2u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail 40 uA (8 x VBPL): Vsd 0.4 V left at ss_cold with SUM at 1.35 V} 1340 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 70 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 1380 100 0 0 {name=l22 lab=VBPL}
C {lab_pin.sym} 1420 130 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 1420 100 0 1 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 100 0 0 {name=MPA1 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {INP unit 1/4: 160 um2 a side for offset 3 sigma < 3 mV; gm/Id about 12 (weak inversion)} 1600 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 70 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 1640 100 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 1680 130 0 1 {name=l27 lab=D1A}
C {lab_pin.sym} 1680 100 0 1 {name=l28 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 100 0 0 {name=MPA2 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {INP unit 2/4 (ABBA/BAAB common centroid with MPB)} 1860 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 70 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 1900 100 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 1940 130 0 1 {name=l31 lab=D1A}
C {lab_pin.sym} 1940 100 0 1 {name=l32 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 320 0 0 {name=MPA3 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {INP unit 3/4} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 290 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 80 320 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 120 350 0 1 {name=l35 lab=D1A}
C {lab_pin.sym} 120 320 0 1 {name=l36 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 320 0 0 {name=MPA4 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {INP unit 4/4} 300 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 290 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 340 320 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 380 350 0 1 {name=l39 lab=D1A}
C {lab_pin.sym} 380 320 0 1 {name=l40 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 320 0 0 {name=MPB1 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {INN unit 1/4} 560 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 290 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 600 320 0 0 {name=l42 lab=INN}
C {lab_pin.sym} 640 350 0 1 {name=l43 lab=D1B}
C {lab_pin.sym} 640 320 0 1 {name=l44 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 320 0 0 {name=MPB2 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {INN unit 2/4} 820 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 290 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} 860 320 0 0 {name=l46 lab=INN}
C {lab_pin.sym} 900 350 0 1 {name=l47 lab=D1B}
C {lab_pin.sym} 900 320 0 1 {name=l48 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 320 0 0 {name=MPB3 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {INN unit 3/4} 1080 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 290 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} 1120 320 0 0 {name=l50 lab=INN}
C {lab_pin.sym} 1160 350 0 1 {name=l51 lab=D1B}
C {lab_pin.sym} 1160 320 0 1 {name=l52 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 320 0 0 {name=MPB4 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {INN unit 4/4} 1340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 290 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} 1380 320 0 0 {name=l54 lab=INN}
C {lab_pin.sym} 1420 350 0 1 {name=l55 lab=D1B}
C {lab_pin.sym} 1420 320 0 1 {name=l56 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 320 0 0 {name=MLFA l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fixed half of the stage-1 load, 10 uA, long L: low gm for offset} 1600 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 290 0 1 {name=l57 lab=D1A}
C {lab_pin.sym} 1640 320 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 1680 350 0 1 {name=l59 lab=AVSS}
C {lab_pin.sym} 1680 320 0 1 {name=l60 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 320 0 0 {name=MLFB l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fixed half of the stage-1 load, 10 uA} 1860 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 290 0 1 {name=l61 lab=D1B}
C {lab_pin.sym} 1900 320 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 1940 350 0 1 {name=l63 lab=AVSS}
C {lab_pin.sym} 1940 320 0 1 {name=l64 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 540 0 0 {name=MLCA l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {CMFB half of the stage-1 load, 10 uA} 40 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 510 0 1 {name=l65 lab=D1A}
C {lab_pin.sym} 80 540 0 0 {name=l66 lab=VCMFB}
C {lab_pin.sym} 120 570 0 1 {name=l67 lab=AVSS}
C {lab_pin.sym} 120 540 0 1 {name=l68 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 540 0 0 {name=MLCB l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {CMFB half of the stage-1 load, 10 uA} 300 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 510 0 1 {name=l69 lab=D1B}
C {lab_pin.sym} 340 540 0 0 {name=l70 lab=VCMFB}
C {lab_pin.sym} 380 570 0 1 {name=l71 lab=AVSS}
C {lab_pin.sym} 380 540 0 1 {name=l72 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 540 0 0 {name=MN2A l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stage 2, 80 uA, gm2 about 0.7 mS: second pole and RHP zero well above the 12 MHz GBW} 560 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 510 0 1 {name=l73 lab=OUTP}
C {lab_pin.sym} 600 540 0 0 {name=l74 lab=D1A}
C {lab_pin.sym} 640 570 0 1 {name=l75 lab=AVSS}
C {lab_pin.sym} 640 540 0 1 {name=l76 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 540 0 0 {name=MN2B l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stage 2, 80 uA} 820 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 510 0 1 {name=l77 lab=OUTN}
C {lab_pin.sym} 860 540 0 0 {name=l78 lab=D1B}
C {lab_pin.sym} 900 570 0 1 {name=l79 lab=AVSS}
C {lab_pin.sym} 900 540 0 1 {name=l80 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 540 0 0 {name=MP2A l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stage-2 source 16 x 5 uA = 80 uA: slew about 20 V/us into Cc and the load} 1080 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 510 0 1 {name=l81 lab=AVDD}
C {lab_pin.sym} 1120 540 0 0 {name=l82 lab=IB}
C {lab_pin.sym} 1160 570 0 1 {name=l83 lab=OUTP}
C {lab_pin.sym} 1160 540 0 1 {name=l84 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 540 0 0 {name=MP2B l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stage-2 source 80 uA} 1340 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 510 0 1 {name=l85 lab=AVDD}
C {lab_pin.sym} 1380 540 0 0 {name=l86 lab=IB}
C {lab_pin.sym} 1420 570 0 1 {name=l87 lab=OUTN}
C {lab_pin.sym} 1420 540 0 1 {name=l88 lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1660 540 0 0 {name=CCA model=cap_cmim w=37.4e-6 l=37.4e-6 m=1 spiceprefix=X}
T {Miller Cc 2.1 pF: GBW = gm1/(2 pi Cc) about 12 MHz} 1600 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 510 0 0 {name=l89 lab=OUTP}
C {lab_pin.sym} 1660 570 0 0 {name=l90 lab=ZA}
C {sg13g2_pr/rppd.sym} 1920 540 0 0 {name=RZA w=1e-6 l=10e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {nulling Rz 2.6 k (10 sq), about 1.8/gm2: LHP zero near the second pole} 1860 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 510 0 0 {name=l91 lab=ZA}
C {lab_pin.sym} 1920 570 0 0 {name=l92 lab=D1A}
C {sg13g2_pr/cap_cmim.sym} 100 760 0 0 {name=CCB model=cap_cmim w=37.4e-6 l=37.4e-6 m=1 spiceprefix=X}
T {Miller Cc 2.1 pF} 40 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 730 0 0 {name=l93 lab=OUTN}
C {lab_pin.sym} 100 790 0 0 {name=l94 lab=ZB}
C {sg13g2_pr/rppd.sym} 360 760 0 0 {name=RZB w=1e-6 l=10e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {nulling Rz 2.6 k} 300 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 730 0 0 {name=l95 lab=ZB}
C {lab_pin.sym} 360 790 0 0 {name=l96 lab=D1B}
C {sg13g2_pr/rppd.sym} 620 760 0 0 {name=RSA w=0.5e-6 l=385e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {CM sense 200 k: light DC load on stage 2} 560 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 730 0 0 {name=l97 lab=OUTP}
C {lab_pin.sym} 620 790 0 0 {name=l98 lab=VCMS}
C {sg13g2_pr/rppd.sym} 880 760 0 0 {name=RSB w=0.5e-6 l=385e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {CM sense 200 k} 820 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 730 0 0 {name=l99 lab=OUTN}
C {lab_pin.sym} 880 790 0 0 {name=l100 lab=VCMS}
C {sg13g2_pr/cap_cmim.sym} 1140 760 0 0 {name=CSA model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {sense bypass 0.5 pF: no pole from the 100 k sense node} 1080 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 730 0 0 {name=l101 lab=OUTP}
C {lab_pin.sym} 1140 790 0 0 {name=l102 lab=VCMS}
C {sg13g2_pr/cap_cmim.sym} 1400 760 0 0 {name=CSB model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {sense bypass 0.5 pF} 1340 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 730 0 0 {name=l103 lab=OUTN}
C {lab_pin.sym} 1400 790 0 0 {name=l104 lab=VCMS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 760 0 0 {name=MCT l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {CMFB tail 10 uA} 1600 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 730 0 1 {name=l105 lab=AVDD}
C {lab_pin.sym} 1640 760 0 0 {name=l106 lab=VBPL}
C {lab_pin.sym} 1680 790 0 1 {name=l107 lab=TCM}
C {lab_pin.sym} 1680 760 0 1 {name=l108 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 760 0 0 {name=MCA l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {CMFB pair: sensed CM} 1860 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 730 0 1 {name=l109 lab=TCM}
C {lab_pin.sym} 1900 760 0 0 {name=l110 lab=VCMS}
C {lab_pin.sym} 1940 790 0 1 {name=l111 lab=VCMFB}
C {lab_pin.sym} 1940 760 0 1 {name=l112 lab=TCM}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 980 0 0 {name=MCB l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {CMFB pair: the reference VCM (VCMO, 3/8 AVDD, the triangle's midpoint)} 40 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 950 0 1 {name=l113 lab=TCM}
C {lab_pin.sym} 80 980 0 0 {name=l114 lab=VCM}
C {lab_pin.sym} 120 1010 0 1 {name=l115 lab=CMB}
C {lab_pin.sym} 120 980 0 1 {name=l116 lab=TCM}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 980 0 0 {name=MCDA l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {5 uA diode, x2 into each CMFB load half} 300 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 950 0 1 {name=l117 lab=VCMFB}
C {lab_pin.sym} 340 980 0 0 {name=l118 lab=VCMFB}
C {lab_pin.sym} 380 1010 0 1 {name=l119 lab=AVSS}
C {lab_pin.sym} 380 980 0 1 {name=l120 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 980 0 0 {name=MCDB l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {balancing diode} 560 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 950 0 1 {name=l121 lab=CMB}
C {lab_pin.sym} 600 980 0 0 {name=l122 lab=CMB}
C {lab_pin.sym} 640 1010 0 1 {name=l123 lab=AVSS}
C {lab_pin.sym} 640 980 0 1 {name=l124 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 980 0 0 {name=MSA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reset switch OUTP-INN: about 5 k on at ss_cold, 2.7 V with the nodes at VCMO (1.0 V); NMOS alone, its charge common to both sides} 820 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 950 0 1 {name=l125 lab=OUTP}
C {lab_pin.sym} 860 980 0 0 {name=l126 lab=RST}
C {lab_pin.sym} 900 1010 0 1 {name=l127 lab=INN}
C {lab_pin.sym} 900 980 0 1 {name=l128 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 980 0 0 {name=MSB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reset switch OUTN-INP} 1080 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 950 0 1 {name=l129 lab=OUTN}
C {lab_pin.sym} 1120 980 0 0 {name=l130 lab=RST}
C {lab_pin.sym} 1160 1010 0 1 {name=l131 lab=INP}
C {lab_pin.sym} 1160 980 0 1 {name=l132 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 980 0 0 {name=MHT l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {high-clamp tail 10 uA, shared by both outputs} 1340 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 950 0 1 {name=l133 lab=HT}
C {lab_pin.sym} 1380 980 0 0 {name=l134 lab=VBN}
C {lab_pin.sym} 1420 1010 0 1 {name=l135 lab=AVSS}
C {lab_pin.sym} 1420 980 0 1 {name=l136 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 980 0 0 {name=MHR l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {high clamp, reference side at VTH: takes the tail while both outputs are below VTH} 1600 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 950 0 1 {name=l137 lab=AVDD}
C {lab_pin.sym} 1640 980 0 0 {name=l138 lab=VTH}
C {lab_pin.sym} 1680 1010 0 1 {name=l139 lab=HT}
C {lab_pin.sym} 1680 980 0 1 {name=l140 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 980 0 0 {name=MHOA l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {high clamp, OUTP side: 5 uA (half the tail) at OUTP = VTH, weak inversion} 1860 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 950 0 1 {name=l141 lab=NHA}
C {lab_pin.sym} 1900 980 0 0 {name=l142 lab=OUTP}
C {lab_pin.sym} 1940 1010 0 1 {name=l143 lab=HT}
C {lab_pin.sym} 1940 980 0 1 {name=l144 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1200 0 0 {name=MHOB l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {high clamp, OUTN side} 40 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1170 0 1 {name=l145 lab=NHB}
C {lab_pin.sym} 80 1200 0 0 {name=l146 lab=OUTN}
C {lab_pin.sym} 120 1230 0 1 {name=l147 lab=HT}
C {lab_pin.sym} 120 1200 0 1 {name=l148 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1200 0 0 {name=MHBA l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bleed 7.5 uA (0.75 of the tail): the diode takes only what MHOA draws beyond it, so at OUTP = VTH (5 uA) the clamp gives nothing; knee about 40 mV above VTH} 300 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1170 0 1 {name=l149 lab=AVDD}
C {lab_pin.sym} 340 1200 0 0 {name=l150 lab=VBPL}
C {lab_pin.sym} 380 1230 0 1 {name=l151 lab=NHA}
C {lab_pin.sym} 380 1200 0 1 {name=l152 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1200 0 0 {name=MHBB l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bleed 7.5 uA} 560 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1170 0 1 {name=l153 lab=AVDD}
C {lab_pin.sym} 600 1200 0 0 {name=l154 lab=VBPL}
C {lab_pin.sym} 640 1230 0 1 {name=l155 lab=NHB}
C {lab_pin.sym} 640 1200 0 1 {name=l156 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1200 0 0 {name=MHDA l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamp mirror diode: up to 2.5 uA (tail minus bleed)} 820 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1170 0 1 {name=l157 lab=AVDD}
C {lab_pin.sym} 860 1200 0 0 {name=l158 lab=NHA}
C {lab_pin.sym} 900 1230 0 1 {name=l159 lab=NHA}
C {lab_pin.sym} 900 1200 0 1 {name=l160 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1200 0 0 {name=MHDB l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamp mirror diode} 1080 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 1170 0 1 {name=l161 lab=AVDD}
C {lab_pin.sym} 1120 1200 0 0 {name=l162 lab=NHB}
C {lab_pin.sym} 1160 1230 0 1 {name=l163 lab=NHB}
C {lab_pin.sym} 1160 1200 0 1 {name=l164 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1200 0 0 {name=MHMA l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {x16: up to 40 uA into D1A, twice the 20 uA stage-1 imbalance} 1340 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1170 0 1 {name=l165 lab=AVDD}
C {lab_pin.sym} 1380 1200 0 0 {name=l166 lab=NHA}
C {lab_pin.sym} 1420 1230 0 1 {name=l167 lab=D1A}
C {lab_pin.sym} 1420 1200 0 1 {name=l168 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1200 0 0 {name=MHMB l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {x16 into D1B} 1600 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 1170 0 1 {name=l169 lab=AVDD}
C {lab_pin.sym} 1640 1200 0 0 {name=l170 lab=NHB}
C {lab_pin.sym} 1680 1230 0 1 {name=l171 lab=D1B}
C {lab_pin.sym} 1680 1200 0 1 {name=l172 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1200 0 0 {name=MLT l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low-clamp tail 10 uA, shared by both outputs} 1860 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 1170 0 1 {name=l173 lab=AVDD}
C {lab_pin.sym} 1900 1200 0 0 {name=l174 lab=VBPL}
C {lab_pin.sym} 1940 1230 0 1 {name=l175 lab=LT}
C {lab_pin.sym} 1940 1200 0 1 {name=l176 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1420 0 0 {name=MLR l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low clamp, reference side at VTL: takes the tail while both outputs are above VTL} 40 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1390 0 1 {name=l177 lab=LT}
C {lab_pin.sym} 80 1420 0 0 {name=l178 lab=VTL}
C {lab_pin.sym} 120 1450 0 1 {name=l179 lab=AVSS}
C {lab_pin.sym} 120 1420 0 1 {name=l180 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1420 0 0 {name=MLOA l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low clamp, OUTP side: 5 uA at OUTP = VTL} 300 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1390 0 1 {name=l181 lab=LT}
C {lab_pin.sym} 340 1420 0 0 {name=l182 lab=OUTP}
C {lab_pin.sym} 380 1450 0 1 {name=l183 lab=NLA}
C {lab_pin.sym} 380 1420 0 1 {name=l184 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1420 0 0 {name=MLOB l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low clamp, OUTN side} 560 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1390 0 1 {name=l185 lab=LT}
C {lab_pin.sym} 600 1420 0 0 {name=l186 lab=OUTN}
C {lab_pin.sym} 640 1450 0 1 {name=l187 lab=NLB}
C {lab_pin.sym} 640 1420 0 1 {name=l188 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1420 0 0 {name=MLBA l=4u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bleed 7.5 uA: dead zone as in the high clamp} 820 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1390 0 1 {name=l189 lab=NLA}
C {lab_pin.sym} 860 1420 0 0 {name=l190 lab=VBN}
C {lab_pin.sym} 900 1450 0 1 {name=l191 lab=AVSS}
C {lab_pin.sym} 900 1420 0 1 {name=l192 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1420 0 0 {name=MLBB l=4u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bleed 7.5 uA} 1080 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 1390 0 1 {name=l193 lab=NLB}
C {lab_pin.sym} 1120 1420 0 0 {name=l194 lab=VBN}
C {lab_pin.sym} 1160 1450 0 1 {name=l195 lab=AVSS}
C {lab_pin.sym} 1160 1420 0 1 {name=l196 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1420 0 0 {name=MLDA l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clamp mirror diode} 1340 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1390 0 1 {name=l197 lab=NLA}
C {lab_pin.sym} 1380 1420 0 0 {name=l198 lab=NLA}
C {lab_pin.sym} 1420 1450 0 1 {name=l199 lab=AVSS}
C {lab_pin.sym} 1420 1420 0 1 {name=l200 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1420 0 0 {name=MLDB l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clamp mirror diode} 1600 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 1390 0 1 {name=l201 lab=NLB}
C {lab_pin.sym} 1640 1420 0 0 {name=l202 lab=NLB}
C {lab_pin.sym} 1680 1450 0 1 {name=l203 lab=AVSS}
C {lab_pin.sym} 1680 1420 0 1 {name=l204 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1420 0 0 {name=MLMA l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {x16: up to 40 uA out of D1A} 1860 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 1390 0 1 {name=l205 lab=D1A}
C {lab_pin.sym} 1900 1420 0 0 {name=l206 lab=NLA}
C {lab_pin.sym} 1940 1450 0 1 {name=l207 lab=AVSS}
C {lab_pin.sym} 1940 1420 0 1 {name=l208 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1640 0 0 {name=MLMB l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {x16 out of D1B} 40 1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1610 0 1 {name=l209 lab=D1B}
C {lab_pin.sym} 80 1640 0 0 {name=l210 lab=NLB}
C {lab_pin.sym} 120 1670 0 1 {name=l211 lab=AVSS}
C {lab_pin.sym} 120 1640 0 1 {name=l212 lab=AVSS}
C {ipin.sym} 100 2180 0 0 {name=p1 lab=INP}
C {ipin.sym} 220 2180 0 0 {name=p2 lab=INN}
C {opin.sym} 340 2180 0 0 {name=p3 lab=OUTP}
C {opin.sym} 460 2180 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 580 2180 0 0 {name=p5 lab=VCM}
C {ipin.sym} 700 2180 0 0 {name=p6 lab=VTH}
C {ipin.sym} 820 2180 0 0 {name=p7 lab=VTL}
C {iopin.sym} 940 2180 0 0 {name=p8 lab=IB}
C {ipin.sym} 1060 2180 0 0 {name=p9 lab=RST}
C {iopin.sym} 1180 2180 0 0 {name=p10 lab=AVDD}
C {iopin.sym} 1300 2180 0 0 {name=p11 lab=AVSS}
T {ota: fully differential two-stage Miller OTA. PMOS input pair (4+4 units, ABBA/BAAB), NMOS stage-1 loads half fixed and half set by the CMFB,} 100 2240 0 0 0.25 0.25 {}
T {NMOS common-source stage 2, Cc + Rz per side. CMFB: rppd/cmim sense, PMOS pair against VCM (tied to VCMO, the triangle's midpoint). RST high: OUTP-INN and OUTN-INP closed (integrator reset, OTA as follower).} 100 2270 0 0 0.25 0.25 {}
T {Clamps: one 3-input pair per direction (OUTP, OUTN against VTH, or VTL), each output's side through a bled mirror (dead zone) into D1: nothing flows while the output is inside VTL..VTH,} 100 2300 0 0 0.25 0.25 {}
T {and up to 40 uA once it passes VTH (VTL) by about 50-150 mV, so that clipping cannot wind the integrators up.} 100 2330 0 0 0.25 0.25 {}
T {Polarity: OUTP - OUTN = +A (INP - INN).} 100 2360 0 0 0.25 0.25 {}
