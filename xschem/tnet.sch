v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=RINP1 w=1e-6 l=387e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {Rin 200 k = 2 x 100 k units (1u x 387u, 0.08 % sigma each): ratio to Rfb by unit count} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=RINP_1}
C {sg13g2_pr/rppd.sym} 360 100 0 0 {name=RINP2 w=1e-6 l=387e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {RINP unit 2/2} 300 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 70 0 0 {name=l3 lab=RINP_1}
C {lab_pin.sym} 360 130 0 0 {name=l4 lab=SUMP}
C {sg13g2_pr/rppd.sym} 620 100 0 0 {name=RINN1 w=1e-6 l=387e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {Rin 200 k, INN side} 560 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 620 130 0 0 {name=l6 lab=RINN_1}
C {sg13g2_pr/rppd.sym} 880 100 0 0 {name=RINN2 w=1e-6 l=387e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {RINN unit 2/2} 820 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 70 0 0 {name=l7 lab=RINN_1}
C {lab_pin.sym} 880 130 0 0 {name=l8 lab=SUMN}
C {sg13g2_pr/rppd.sym} 1140 100 0 0 {name=RFBA1 w=1e-6 l=387e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {Rfb 400 k = 4 units: bridge A returns to SUMN, gain Rfb/Rin = 2} 1080 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 70 0 0 {name=l9 lab=FBA}
C {lab_pin.sym} 1140 130 0 0 {name=l10 lab=RFBA_1}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=RFBA2 w=1e-6 l=387e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {RFBA unit 2/4} 1340 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 70 0 0 {name=l11 lab=RFBA_1}
C {lab_pin.sym} 1400 130 0 0 {name=l12 lab=RFBA_2}
C {sg13g2_pr/rppd.sym} 1660 100 0 0 {name=RFBA3 w=1e-6 l=387e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {RFBA unit 3/4} 1600 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 70 0 0 {name=l13 lab=RFBA_2}
C {lab_pin.sym} 1660 130 0 0 {name=l14 lab=RFBA_3}
C {sg13g2_pr/rppd.sym} 1920 100 0 0 {name=RFBA4 w=1e-6 l=387e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {RFBA unit 4/4} 1860 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 70 0 0 {name=l15 lab=RFBA_3}
C {lab_pin.sym} 1920 130 0 0 {name=l16 lab=SUMN}
C {sg13g2_pr/rppd.sym} 100 320 0 0 {name=RFBB1 w=1e-6 l=387e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {Rfb 400 k, bridge B returns to SUMP} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 290 0 0 {name=l17 lab=FBB}
C {lab_pin.sym} 100 350 0 0 {name=l18 lab=RFBB_1}
C {sg13g2_pr/rppd.sym} 360 320 0 0 {name=RFBB2 w=1e-6 l=387e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {RFBB unit 2/4} 300 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 290 0 0 {name=l19 lab=RFBB_1}
C {lab_pin.sym} 360 350 0 0 {name=l20 lab=RFBB_2}
C {sg13g2_pr/rppd.sym} 620 320 0 0 {name=RFBB3 w=1e-6 l=387e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {RFBB unit 3/4} 560 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 290 0 0 {name=l21 lab=RFBB_2}
C {lab_pin.sym} 620 350 0 0 {name=l22 lab=RFBB_3}
C {sg13g2_pr/rppd.sym} 880 320 0 0 {name=RFBB4 w=1e-6 l=387e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {RFBB unit 4/4} 820 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 290 0 0 {name=l23 lab=RFBB_3}
C {lab_pin.sym} 880 350 0 0 {name=l24 lab=SUMP}
C {sg13g2_pr/cap_cmim.sym} 1140 320 0 0 {name=C1N1 model=cap_cmim w=59.2e-6 l=59.2e-6 m=1 spiceprefix=X}
T {C1 21 pF = 4 x 5.26 pF (SUMN to XN): tau_a = Rfb C1 C2/(C1+C2) = 4.2 us, fu = K/(2 pi tau_a) = 150 kHz} 1080 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 290 0 0 {name=l25 lab=SUMN}
C {lab_pin.sym} 1140 350 0 0 {name=l26 lab=XN}
C {sg13g2_pr/cap_cmim.sym} 1400 320 0 0 {name=C1N2 model=cap_cmim w=59.2e-6 l=59.2e-6 m=1 spiceprefix=X}
T {C1N unit 2/4} 1340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 290 0 0 {name=l27 lab=SUMN}
C {lab_pin.sym} 1400 350 0 0 {name=l28 lab=XN}
C {sg13g2_pr/cap_cmim.sym} 1660 320 0 0 {name=C1N3 model=cap_cmim w=59.2e-6 l=59.2e-6 m=1 spiceprefix=X}
T {C1N unit 3/4} 1600 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 290 0 0 {name=l29 lab=SUMN}
C {lab_pin.sym} 1660 350 0 0 {name=l30 lab=XN}
C {sg13g2_pr/cap_cmim.sym} 1920 320 0 0 {name=C1N4 model=cap_cmim w=59.2e-6 l=59.2e-6 m=1 spiceprefix=X}
T {C1N unit 4/4} 1860 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 290 0 0 {name=l31 lab=SUMN}
C {lab_pin.sym} 1920 350 0 0 {name=l32 lab=XN}
C {sg13g2_pr/cap_cmim.sym} 100 540 0 0 {name=C2N1 model=cap_cmim w=59.2e-6 l=59.2e-6 m=1 spiceprefix=X}
T {C2 21 pF = 4 x 5.26 pF (XN to OUTP, the output of opposite sign)} 40 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 510 0 0 {name=l33 lab=XN}
C {lab_pin.sym} 100 570 0 0 {name=l34 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 360 540 0 0 {name=C2N2 model=cap_cmim w=59.2e-6 l=59.2e-6 m=1 spiceprefix=X}
T {C2N unit 2/4} 300 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 510 0 0 {name=l35 lab=XN}
C {lab_pin.sym} 360 570 0 0 {name=l36 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 620 540 0 0 {name=C2N3 model=cap_cmim w=59.2e-6 l=59.2e-6 m=1 spiceprefix=X}
T {C2N unit 3/4} 560 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 510 0 0 {name=l37 lab=XN}
C {lab_pin.sym} 620 570 0 0 {name=l38 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 880 540 0 0 {name=C2N4 model=cap_cmim w=59.2e-6 l=59.2e-6 m=1 spiceprefix=X}
T {C2N unit 4/4} 820 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 510 0 0 {name=l39 lab=XN}
C {lab_pin.sym} 880 570 0 0 {name=l40 lab=OUTP}
C {sg13g2_pr/rppd.sym} 1140 540 0 0 {name=RXN w=1e-6 l=193e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {Rx 50 k: tau_b = Rx (C1+C2) = 2.1 us, fz = 76 kHz; X never floats} 1080 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 510 0 0 {name=l41 lab=XN}
C {lab_pin.sym} 1140 570 0 0 {name=l42 lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 1400 540 0 0 {name=C1P1 model=cap_cmim w=59.2e-6 l=59.2e-6 m=1 spiceprefix=X}
T {C1 21 pF = 4 x 5.26 pF (SUMP to XP): tau_a = Rfb C1 C2/(C1+C2) = 4.2 us, fu = K/(2 pi tau_a) = 150 kHz} 1340 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 510 0 0 {name=l43 lab=SUMP}
C {lab_pin.sym} 1400 570 0 0 {name=l44 lab=XP}
C {sg13g2_pr/cap_cmim.sym} 1660 540 0 0 {name=C1P2 model=cap_cmim w=59.2e-6 l=59.2e-6 m=1 spiceprefix=X}
T {C1P unit 2/4} 1600 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 510 0 0 {name=l45 lab=SUMP}
C {lab_pin.sym} 1660 570 0 0 {name=l46 lab=XP}
C {sg13g2_pr/cap_cmim.sym} 1920 540 0 0 {name=C1P3 model=cap_cmim w=59.2e-6 l=59.2e-6 m=1 spiceprefix=X}
T {C1P unit 3/4} 1860 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 510 0 0 {name=l47 lab=SUMP}
C {lab_pin.sym} 1920 570 0 0 {name=l48 lab=XP}
C {sg13g2_pr/cap_cmim.sym} 100 760 0 0 {name=C1P4 model=cap_cmim w=59.2e-6 l=59.2e-6 m=1 spiceprefix=X}
T {C1P unit 4/4} 40 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 730 0 0 {name=l49 lab=SUMP}
C {lab_pin.sym} 100 790 0 0 {name=l50 lab=XP}
C {sg13g2_pr/cap_cmim.sym} 360 760 0 0 {name=C2P1 model=cap_cmim w=59.2e-6 l=59.2e-6 m=1 spiceprefix=X}
T {C2 21 pF = 4 x 5.26 pF (XP to OUTN, the output of opposite sign)} 300 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 730 0 0 {name=l51 lab=XP}
C {lab_pin.sym} 360 790 0 0 {name=l52 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 620 760 0 0 {name=C2P2 model=cap_cmim w=59.2e-6 l=59.2e-6 m=1 spiceprefix=X}
T {C2P unit 2/4} 560 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 730 0 0 {name=l53 lab=XP}
C {lab_pin.sym} 620 790 0 0 {name=l54 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 880 760 0 0 {name=C2P3 model=cap_cmim w=59.2e-6 l=59.2e-6 m=1 spiceprefix=X}
T {C2P unit 3/4} 820 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 730 0 0 {name=l55 lab=XP}
C {lab_pin.sym} 880 790 0 0 {name=l56 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1140 760 0 0 {name=C2P4 model=cap_cmim w=59.2e-6 l=59.2e-6 m=1 spiceprefix=X}
T {C2P unit 4/4} 1080 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 730 0 0 {name=l57 lab=XP}
C {lab_pin.sym} 1140 790 0 0 {name=l58 lab=OUTN}
C {sg13g2_pr/rppd.sym} 1400 760 0 0 {name=RXP w=1e-6 l=193e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {Rx 50 k: tau_b = Rx (C1+C2) = 2.1 us, fz = 76 kHz; X never floats} 1340 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 730 0 0 {name=l59 lab=XP}
C {lab_pin.sym} 1400 790 0 0 {name=l60 lab=VCM}
C {sg13g2_pr/cap_cpara.sym} 1660 760 0 0 {name=CWSUMP model=cparasitic C=10f spiceprefix=X}
T {wire 10f: to the OTA input} 1600 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 730 0 0 {name=l61 lab=SUMP}
C {lab_pin.sym} 1660 790 0 0 {name=l62 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1920 760 0 0 {name=CWSUMN model=cparasitic C=10f spiceprefix=X}
T {wire 10f: to the OTA input} 1860 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 730 0 0 {name=l63 lab=SUMN}
C {lab_pin.sym} 1920 790 0 0 {name=l64 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 100 980 0 0 {name=CWXP model=cparasitic C=5f spiceprefix=X}
T {wire 5f: short} 40 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 950 0 0 {name=l65 lab=XP}
C {lab_pin.sym} 100 1010 0 0 {name=l66 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 360 980 0 0 {name=CWXN model=cparasitic C=5f spiceprefix=X}
T {wire 5f: short} 300 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 950 0 0 {name=l67 lab=XN}
C {lab_pin.sym} 360 1010 0 0 {name=l68 lab=AVSS}
C {ipin.sym} 100 1260 0 0 {name=p1 lab=INP}
C {ipin.sym} 220 1260 0 0 {name=p2 lab=INN}
C {iopin.sym} 340 1260 0 0 {name=p3 lab=SUMP}
C {iopin.sym} 460 1260 0 0 {name=p4 lab=SUMN}
C {iopin.sym} 580 1260 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 700 1260 0 0 {name=p6 lab=OUTN}
C {ipin.sym} 820 1260 0 0 {name=p7 lab=FBA}
C {ipin.sym} 940 1260 0 0 {name=p8 lab=FBB}
C {iopin.sym} 1060 1260 0 0 {name=p9 lab=VCM}
C {iopin.sym} 1180 1260 0 0 {name=p10 lab=AVSS}
T {tnet: Rin INP-SUMP and INN-SUMN; Rfb FBA-SUMN and FBB-SUMP; per side C1 (SUM-X), C2 (X-OTA output of opposite sign), Rx X-VCM.} 100 1320 0 0 0.25 0.25 {}
T {L(s) = K (1 + s tau_b)/(s^2 tau_a tau_b), K = 4. Rin and Rfb are series strings of one 100 k unit, so their ratio follows the unit count.} 100 1350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 100 1750 0 0 {name=CWRINP1 model=cparasitic C=2f spiceprefix=X}
T {wire 2f: joint between two rppd segments} 40 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 1720 0 0 {name=l69 lab=RINP_1}
C {lab_pin.sym} 100 1780 0 0 {name=l70 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 360 1750 0 0 {name=CWRINN1 model=cparasitic C=2f spiceprefix=X}
T {wire 2f: joint between two rppd segments} 300 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 1720 0 0 {name=l71 lab=RINN_1}
C {lab_pin.sym} 360 1780 0 0 {name=l72 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 620 1750 0 0 {name=CWRFBA1 model=cparasitic C=2f spiceprefix=X}
T {wire 2f: joint between two rppd segments} 560 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1720 0 0 {name=l73 lab=RFBA_1}
C {lab_pin.sym} 620 1780 0 0 {name=l74 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 880 1750 0 0 {name=CWRFBA2 model=cparasitic C=2f spiceprefix=X}
T {wire 2f: joint between two rppd segments} 820 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 1720 0 0 {name=l75 lab=RFBA_2}
C {lab_pin.sym} 880 1780 0 0 {name=l76 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1140 1750 0 0 {name=CWRFBA3 model=cparasitic C=2f spiceprefix=X}
T {wire 2f: joint between two rppd segments} 1080 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 1720 0 0 {name=l77 lab=RFBA_3}
C {lab_pin.sym} 1140 1780 0 0 {name=l78 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1400 1750 0 0 {name=CWRFBB1 model=cparasitic C=2f spiceprefix=X}
T {wire 2f: joint between two rppd segments} 1340 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 1720 0 0 {name=l79 lab=RFBB_1}
C {lab_pin.sym} 1400 1780 0 0 {name=l80 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1660 1750 0 0 {name=CWRFBB2 model=cparasitic C=2f spiceprefix=X}
T {wire 2f: joint between two rppd segments} 1600 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 1720 0 0 {name=l81 lab=RFBB_2}
C {lab_pin.sym} 1660 1780 0 0 {name=l82 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1920 1750 0 0 {name=CWRFBB3 model=cparasitic C=2f spiceprefix=X}
T {wire 2f: joint between two rppd segments} 1860 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 1720 0 0 {name=l83 lab=RFBB_3}
C {lab_pin.sym} 1920 1780 0 0 {name=l84 lab=AVSS}
