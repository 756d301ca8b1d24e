v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {carrier: relaxation oscillator, 0.958 MHz at tt. TRI (CT1-CT6, 48 pF, and the PWM comparators' gates) rises with I_P - I_N = I and falls with I_N = I between VTL = AVDD/4 and VTH = AVDD/2.} 100 -160 0 0 0.3 0.3 {}
T {I = 12 Iref with Iref = (5/8) AVDD / RSET, so each half period is C (AVDD/4) / I = RSET C / 30 and f = 1 / (RSET C / 15 + delays): RSET and C set f, AVDD cancels.} 100 -130 0 0 0.3 0.3 {}
T {One comparator; its reference REF is a divider (R1, R2, R3 from Q, the second stage's output) that sits at VTH while TRI rises and at VTL while it falls: the hysteresis acts as soon as Q moves, before the current reverses. CLK = not Q, from an inverter, drives the steering switches and the port with sharp edges.} 100 -100 0 0 0.3 0.3 {}
T {EN low: ladder and divider open (VTH, VTL, VCMO float up to AVDD, no current), every mirror off, TRI = 0, CLK = 0 (the charging state). CLK is high while TRI falls: its rising edge is the peak.} 100 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 120 70 0 1 {name=l2 lab=AVDD}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=AVDD}
T {EN inverter: ENB drives the power-down pull-downs of VG and TRI (CLK is held low through Q by MCR)} 150 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 100 0 0 {name=MI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 100 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 640 70 0 1 {name=l6 lab=ENB}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=AVSS}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=AVSS}
T {EN inverter, pull-down} 670 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 100 0 0 {name=MB0 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 100 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 1160 70 0 1 {name=l10 lab=AVDD}
C {lab_pin.sym} 1160 130 0 1 {name=l11 lab=IB}
C {lab_pin.sym} 1160 100 0 1 {name=l12 lab=AVDD}
T {IB diode, 5 uA from the bias cell (0 when EN is low); W/L 4 keeps Vsg near 1.1 V so the tails keep 0.35 V at 2.7 V, ss, -20 C} 1190 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 100 0 0 {name=CIB model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 70 0 0 {name=l13 lab=AVDD}
C {lab_pin.sym} 1660 130 0 0 {name=l14 lab=IB}
T {0.5 pF (cap_cmim 18u x 18u): holds IB, and so every tail, against the kick of Q through MC6} 1710 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 100 0 0 {name=MLS l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 100 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 2200 70 0 1 {name=l16 lab=LB}
C {lab_pin.sym} 2200 130 0 1 {name=l17 lab=AVSS}
C {lab_pin.sym} 2200 100 0 1 {name=l18 lab=AVSS}
T {ladder and divider switch at the bottom: about 100 ohm, 1.6 mV at 16 uA, against 400 k; open, the taps float to AVDD with no current} 2230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 100 0 0 {name=RL8 w=1e-6 l=194e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 70 0 0 {name=l19 lab=AVDD}
C {lab_pin.sym} 2700 130 0 0 {name=l20 lab=N7}
T {ladder: 8 equal rppd units of 50 k (194u x 1u), 8 uA at 3.3 V; ratios only, so the taps track AVDD} 2750 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3220 100 0 0 {name=RL7 w=1e-6 l=194e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3220 70 0 0 {name=l21 lab=N7}
C {lab_pin.sym} 3220 130 0 0 {name=l22 lab=N6}
T {ladder unit} 3270 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 420 0 0 {name=RL6 w=1e-6 l=194e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 390 0 0 {name=l23 lab=N6}
C {lab_pin.sym} 100 450 0 0 {name=l24 lab=N5}
T {ladder unit} 150 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 420 0 0 {name=RL5 w=1e-6 l=194e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 390 0 0 {name=l25 lab=N5}
C {lab_pin.sym} 620 450 0 0 {name=l26 lab=VTH}
T {ladder unit} 670 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 420 0 0 {name=RL4 w=1e-6 l=194e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 390 0 0 {name=l27 lab=VTH}
C {lab_pin.sym} 1140 450 0 0 {name=l28 lab=VCMO}
T {ladder unit: VTH = 4/8 AVDD above it} 1190 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 420 0 0 {name=RL3 w=1e-6 l=194e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 390 0 0 {name=l29 lab=VCMO}
C {lab_pin.sym} 1660 450 0 0 {name=l30 lab=VTL}
T {ladder unit: VCMO = 3/8 AVDD, the triangle's midpoint, above it} 1710 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2180 420 0 0 {name=RL2 w=1e-6 l=194e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2180 390 0 0 {name=l31 lab=VTL}
C {lab_pin.sym} 2180 450 0 0 {name=l32 lab=N1}
T {ladder unit: VTL = 2/8 AVDD above it} 2230 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 420 0 0 {name=RL1 w=1e-6 l=194e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 390 0 0 {name=l33 lab=N1}
C {lab_pin.sym} 2700 450 0 0 {name=l34 lab=LB}
T {ladder unit} 2750 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3220 420 0 0 {name=CTH model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3220 390 0 0 {name=l35 lab=VTH}
C {lab_pin.sym} 3220 450 0 0 {name=l36 lab=AVSS}
T {0.25 pF: VTH only feeds the OTA clamp's gates} 3270 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 740 0 0 {name=CTL model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 710 0 0 {name=l37 lab=VTL}
C {lab_pin.sym} 100 770 0 0 {name=l38 lab=AVSS}
T {2 pF: VTL is also MUC's gate; MUC (54u, 3 x the first cut) kicks it 15 mV p-p at the turnarounds, settling in 150 ns; 6 pF held it to 5 mV but its 450 ns recovery tilted I_P across each edge (slope error 1.40 -> 1.58 % at ss_cold)} 150 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 740 0 0 {name=CCM model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 710 0 0 {name=l39 lab=VCMO}
C {lab_pin.sym} 620 770 0 0 {name=l40 lab=AVSS}
T {1 pF: VCMO is the OTA's CMFB reference and the V-I reference} 670 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 740 0 0 {name=RSET w=1e-6 l=1105e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 710 0 0 {name=l41 lab=AVDD}
C {lab_pin.sym} 1140 770 0 0 {name=l42 lab=VS}
T {RSET, rppd 1105u x 1u, 285 k at tt: Iref = (5/8) AVDD / RSET = 7.2 uA at 3.3 V; its length sets f (0.958 MHz at tt, centred between the ss_cold and ff_hot ends; 1125u with the CLK driver and its longer valley decision left ss_cold at 0.7785 MHz)} 1190 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 740 0 0 {name=MAT l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 740 0 0 {name=l43 lab=IB}
C {lab_pin.sym} 1680 710 0 1 {name=l44 lab=AVDD}
C {lab_pin.sym} 1680 770 0 1 {name=l45 lab=AT}
C {lab_pin.sym} 1680 740 0 1 {name=l46 lab=AVDD}
T {V-I amplifier tail, 5 uA (1:1 with MB0)} 1710 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 740 0 0 {name=MA1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 740 0 0 {name=l47 lab=VCMO}
C {lab_pin.sym} 2200 710 0 1 {name=l48 lab=AT}
C {lab_pin.sym} 2200 770 0 1 {name=l49 lab=VG}
C {lab_pin.sym} 2200 740 0 1 {name=l50 lab=AT}
T {V-I pair, VCMO input: PMOS because 3/8 AVDD is 1.01 V at 2.7 V; 10 um2 gives 1.4 mV sigma, 0.07 % of Iref} 2230 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 740 0 0 {name=MA2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 740 0 0 {name=l51 lab=VS}
C {lab_pin.sym} 2720 710 0 1 {name=l52 lab=AT}
C {lab_pin.sym} 2720 770 0 1 {name=l53 lab=DA}
C {lab_pin.sym} 2720 740 0 1 {name=l54 lab=AT}
T {V-I pair, VS input: VS rising gives VG rising, more MR current, VS falling: negative feedback} 2750 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 740 0 0 {name=MA3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 740 0 0 {name=l55 lab=DA}
C {lab_pin.sym} 3240 710 0 1 {name=l56 lab=DA}
C {lab_pin.sym} 3240 770 0 1 {name=l57 lab=AVSS}
C {lab_pin.sym} 3240 740 0 1 {name=l58 lab=AVSS}
T {V-I load mirror diode} 3270 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1060 0 0 {name=MA4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1060 0 0 {name=l59 lab=DA}
C {lab_pin.sym} 120 1030 0 1 {name=l60 lab=VG}
C {lab_pin.sym} 120 1090 0 1 {name=l61 lab=AVSS}
C {lab_pin.sym} 120 1060 0 1 {name=l62 lab=AVSS}
T {V-I load mirror output, drives VG} 150 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1060 0 0 {name=MR l=12u w=13u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1060 0 0 {name=l63 lab=VG}
C {lab_pin.sym} 640 1030 0 1 {name=l64 lab=VS}
C {lab_pin.sym} 640 1090 0 1 {name=l65 lab=AVSS}
C {lab_pin.sym} 640 1060 0 1 {name=l66 lab=AVSS}
T {reference device: carries Iref at Vds = 3/8 AVDD, the mean Vds of MSK; L = 12u for about 0.5 %/V} 670 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 1060 0 0 {name=RZ w=1e-6 l=156e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1030 0 0 {name=l67 lab=VG}
C {lab_pin.sym} 1140 1090 0 0 {name=l68 lab=CZ}
T {40 k: Miller zero moved into the left half plane; with CC, 67-74 deg of phase margin at 1.2 MHz over the corners} 1190 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 1060 0 0 {name=CC model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 1030 0 0 {name=l69 lab=CZ}
C {lab_pin.sym} 1660 1090 0 0 {name=l70 lab=VS}
T {3 pF Miller compensation: VG carries about 6 pF of mirror gates (MSK now 12 fingers), so the VS pole only splits off with a large CC} 1710 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1060 0 0 {name=MGD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 1060 0 0 {name=l71 lab=ENB}
C {lab_pin.sym} 2200 1030 0 1 {name=l72 lab=VG}
C {lab_pin.sym} 2200 1090 0 1 {name=l73 lab=AVSS}
C {lab_pin.sym} 2200 1060 0 1 {name=l74 lab=AVSS}
T {EN low: VG to AVSS, every NMOS mirror off} 2230 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1060 0 0 {name=MSK l=12u w=156u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1060 0 0 {name=l75 lab=VG}
C {lab_pin.sym} 2720 1030 0 1 {name=l76 lab=TRI}
C {lab_pin.sym} 2720 1090 0 1 {name=l77 lab=AVSS}
C {lab_pin.sym} 2720 1060 0 1 {name=l78 lab=AVSS}
T {sink I_N = 12 Iref = 85 uA at 3.3 V, always on TRI; 12 fingers of MR's 13u x 12u (3 x the first cut, with CT); Vov about 0.35 V leaves 0.3 V at TRI = VTL, 2.7 V} 2750 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 1060 0 0 {name=MCN l=12u w=13u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 1060 0 0 {name=l79 lab=VG}
C {lab_pin.sym} 3240 1030 0 1 {name=l80 lab=PD}
C {lab_pin.sym} 3240 1090 0 1 {name=l81 lab=AVSS}
C {lab_pin.sym} 3240 1060 0 1 {name=l82 lab=AVSS}
T {Iref copy feeding the PMOS diode} 3270 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1380 0 0 {name=MPD l=4u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1380 0 0 {name=l83 lab=PD}
C {lab_pin.sym} 120 1350 0 1 {name=l84 lab=AVDD}
C {lab_pin.sym} 120 1410 0 1 {name=l85 lab=PD}
C {lab_pin.sym} 120 1380 0 1 {name=l86 lab=AVDD}
T {PMOS diode, Iref} 150 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1380 0 0 {name=MUP l=4u w=168u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1380 0 0 {name=l87 lab=PD}
C {lab_pin.sym} 640 1350 0 1 {name=l88 lab=AVDD}
C {lab_pin.sym} 640 1410 0 1 {name=l89 lab=DM}
C {lab_pin.sym} 640 1380 0 1 {name=l90 lab=AVDD}
T {source I_P = 24 Iref = 2 I_N = 170 uA, 24 fingers of MPD; its Vsd held by MUC, so it neither sees TRI nor kicks PD} 670 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1380 0 0 {name=MUC l=0.45u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1380 0 0 {name=l91 lab=VTL}
C {lab_pin.sym} 1160 1350 0 1 {name=l92 lab=DM}
C {lab_pin.sym} 1160 1410 0 1 {name=l93 lab=DP}
C {lab_pin.sym} 1160 1380 0 1 {name=l94 lab=AVDD}
T {cascode on VTL: DM = VTL + 1.3 V leaves MUP 0.77 V at 2.7 V, ss, -20 C; takes DP's swing at each turnaround off MUP's gate} 1190 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1380 0 0 {name=SP1 l=0.45u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 1380 0 0 {name=l95 lab=CLK}
C {lab_pin.sym} 1680 1350 0 1 {name=l96 lab=DP}
C {lab_pin.sym} 1680 1410 0 1 {name=l97 lab=TRI}
C {lab_pin.sym} 1680 1380 0 1 {name=l98 lab=DM}
T {steers I_P into TRI while CLK is low; bulk on DM (not AVDD) lowers its |Vt|. CLK comes from the MQP/MQN driver, so SP1 and SP2 change over within about 1 ns at the peak (3-4 ns when they sat on the second stage's slow start). 24u (3 x, with I_P): its overlap to TRI lifts TRI as CLK rises, which offsets part of the turnaround} 1710 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1380 0 0 {name=SP2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 1380 0 0 {name=l99 lab=CLK}
C {lab_pin.sym} 2200 1350 0 1 {name=l100 lab=DP}
C {lab_pin.sym} 2200 1410 0 1 {name=l101 lab=AVSS}
C {lab_pin.sym} 2200 1380 0 1 {name=l102 lab=AVSS}
T {dumps I_P to AVSS while CLK is high (6u: a weaker dump, 2u, spread the steering over more of CLK's edge and rounded the peak more); DP is then near 0 and must rise to about 1.4 V before SP1 conducts, so no charge from DP reaches TRI after the valley} 2230 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1380 0 0 {name=MTR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1380 0 0 {name=l103 lab=ENB}
C {lab_pin.sym} 2720 1350 0 1 {name=l104 lab=TRI}
C {lab_pin.sym} 2720 1410 0 1 {name=l105 lab=AVSS}
C {lab_pin.sym} 2720 1380 0 1 {name=l106 lab=AVSS}
T {EN low: TRI to AVSS, consistent with the charging state CLK = 0} 2750 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3220 1380 0 0 {name=CT1 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3220 1350 0 0 {name=l107 lab=TRI}
C {lab_pin.sym} 3220 1410 0 0 {name=l108 lab=AVSS}
T {timing capacitor, 1 of 6: 73u x 73u, 8 pF (under the 75u x 75u limit of one MIM)} 3270 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1700 0 0 {name=CT2 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1670 0 0 {name=l109 lab=TRI}
C {lab_pin.sym} 100 1730 0 0 {name=l110 lab=AVSS}
T {timing capacitor, 2 of 6: 48 pF in all, 130 x the 0.36 pF step of each PWM comparator's TRI input at its crossing (on, saturated: 40 fF; off: 0.4 pF), so the slope moves under 0.8 %} 150 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1700 0 0 {name=MCT l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1700 0 0 {name=l111 lab=IB}
C {lab_pin.sym} 640 1670 0 1 {name=l112 lab=AVDD}
C {lab_pin.sym} 640 1730 0 1 {name=l113 lab=CT}
C {lab_pin.sym} 640 1700 0 1 {name=l114 lab=AVDD}
T {comparator tail, 2.5 uA: its decision delay, longer in proportion at the fast corners, narrows the frequency spread} 670 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1700 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1700 0 0 {name=l115 lab=REF}
C {lab_pin.sym} 1160 1670 0 1 {name=l116 lab=CT}
C {lab_pin.sym} 1160 1730 0 1 {name=l117 lab=CO1}
C {lab_pin.sym} 1160 1700 0 1 {name=l118 lab=CT}
T {comparator input on REF, on the output side: CO1 rises when TRI passes REF, so the second stage pulls Q down hard at the peak} 1190 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1700 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 1700 0 0 {name=l119 lab=TRI}
C {lab_pin.sym} 1680 1670 0 1 {name=l120 lab=CT}
C {lab_pin.sym} 1680 1730 0 1 {name=l121 lab=CD}
C {lab_pin.sym} 1680 1700 0 1 {name=l122 lab=CT}
T {comparator input on TRI, on the diode side: its drain sits at CD (one Vgs), so it stays saturated at any TRI; small (4 um2, 10 fF) since its gate charge moves with CT; offset cancels in the swing} 1710 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1700 0 0 {name=MC3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 1700 0 0 {name=l123 lab=CD}
C {lab_pin.sym} 2200 1670 0 1 {name=l124 lab=CD}
C {lab_pin.sym} 2200 1730 0 1 {name=l125 lab=AVSS}
C {lab_pin.sym} 2200 1700 0 1 {name=l126 lab=AVSS}
T {comparator load diode} 2230 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1700 0 0 {name=MC4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1700 0 0 {name=l127 lab=CD}
C {lab_pin.sym} 2720 1670 0 1 {name=l128 lab=CO1}
C {lab_pin.sym} 2720 1730 0 1 {name=l129 lab=AVSS}
C {lab_pin.sym} 2720 1700 0 1 {name=l130 lab=AVSS}
T {comparator load mirror: CO1 low while TRI is above REF} 2750 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 1700 0 0 {name=MCL l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 1700 0 0 {name=l131 lab=AVSS}
C {lab_pin.sym} 3240 1670 0 1 {name=l132 lab=CO1}
C {lab_pin.sym} 3240 1730 0 1 {name=l133 lab=AVSS}
C {lab_pin.sym} 3240 1700 0 1 {name=l134 lab=AVDD}
T {clamps CO1 at about 1.5 V: MC1 stays saturated, so CT moves little and recovers fast after each decision} 3270 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2020 0 0 {name=MC5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 2020 0 0 {name=l135 lab=CO1}
C {lab_pin.sym} 120 1990 0 1 {name=l136 lab=Q}
C {lab_pin.sym} 120 2050 0 1 {name=l137 lab=AVSS}
C {lab_pin.sym} 120 2020 0 1 {name=l138 lab=AVSS}
T {second stage: pulls Q down at the peak; Q's low level sets REF = (AVDD + Q) / 4 at the valley, so 4u/0.45u (2u/0.5u left Q at 96 mV at ff_hot, 85 C, 2.7 V, REF 24 mV high, f +3.8 %; 8u held 19 mV but its gate slowed the valley decision by 16 mV of TRI)} 150 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2020 0 0 {name=MC6 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 2020 0 0 {name=l139 lab=IB}
C {lab_pin.sym} 640 1990 0 1 {name=l140 lab=AVDD}
C {lab_pin.sym} 640 2050 0 1 {name=l141 lab=Q}
C {lab_pin.sym} 640 2020 0 1 {name=l142 lab=AVDD}
T {second-stage load, 20 uA: raises Q after the valley into about 40 fF (the CLK driver's gates, RR3, CSU); held at AVDD - 10 mV in triode against RR3's 2 uA} 670 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 2020 0 0 {name=CSU model=cap_cmim w=1.83e-6 l=1.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 1990 0 0 {name=l143 lab=Q}
C {lab_pin.sym} 1140 2050 0 0 {name=l144 lab=CD}
T {5 fF speed-up: Q's first movement pushes CD the same way (Q down, CD down, MC4 off, CO1 up), sharpening the decision} 1190 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 2020 0 0 {name=MCR l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 2020 0 0 {name=l145 lab=END}
C {lab_pin.sym} 1680 1990 0 1 {name=l146 lab=AVDD}
C {lab_pin.sym} 1680 2050 0 1 {name=l147 lab=Q}
C {lab_pin.sym} 1680 2020 0 1 {name=l148 lab=AVDD}
T {EN low and for about 0.5 us after EN rises (END, EN through RMD/CMD): Q to AVDD, so CLK = 0 (charging state) until the bias has started MC6; released, RR3 alone would pull Q down to REF and start a 30-60 ns CLK runt (tt and ss_cold, 85 C, 2.7 V). Off (Vsg under 0.1 V) before TRI first reaches VTH, 1.6 us after EN} 1710 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2180 2020 0 0 {name=RR1 w=1e-6 l=1556e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2180 1990 0 0 {name=l149 lab=AVDD}
C {lab_pin.sym} 2180 2050 0 0 {name=l150 lab=REF}
T {REF divider, R1 = 4R = 400 k to AVDD} 2230 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 2020 0 0 {name=RR2 w=1e-6 l=778e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 1990 0 0 {name=l151 lab=REF}
C {lab_pin.sym} 2700 2050 0 0 {name=l152 lab=LB}
T {REF divider, R2 = 2R = 200 k to the switched ladder bottom: REF = AVDD/4 with Q low} 2750 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3220 2020 0 0 {name=RR3 w=1e-6 l=1556e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3220 1990 0 0 {name=l153 lab=Q}
C {lab_pin.sym} 3220 2050 0 0 {name=l154 lab=REF}
T {REF divider, R3 = 4R = 400 k from Q: REF = AVDD/2 with Q high; 2 uA from Q drops 5 mV on MQP, 1.2 mV on REF} 3270 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2340 0 0 {name=MQP l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 2340 0 0 {name=l155 lab=Q}
C {lab_pin.sym} 120 2310 0 1 {name=l156 lab=AVDD}
C {lab_pin.sym} 120 2370 0 1 {name=l157 lab=CLK}
C {lab_pin.sym} 120 2340 0 1 {name=l158 lab=AVDD}
T {CLK driver: CLK = not Q switches at Q's midpoint with the inverter's gain, so SP1/SP2 see a fast edge at both turnarounds (the steering no longer follows the slow start of the second stage); 8u for about 150 fF (SP1, SP2, port)} 150 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2340 0 0 {name=MQN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 2340 0 0 {name=l159 lab=Q}
C {lab_pin.sym} 640 2310 0 1 {name=l160 lab=CLK}
C {lab_pin.sym} 640 2370 0 1 {name=l161 lab=AVSS}
C {lab_pin.sym} 640 2340 0 1 {name=l162 lab=AVSS}
T {CLK driver, pull-down} 670 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 2340 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1140 2310 0 0 {name=l163 lab=TRI}
C {lab_pin.sym} 1140 2370 0 0 {name=l164 lab=AVSS}
T {250 um: CT1-CT6, MSK, SP1, MC1} 1190 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1660 2340 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1660 2310 0 0 {name=l165 lab=CLK}
C {lab_pin.sym} 1660 2370 0 0 {name=l166 lab=AVSS}
T {50 um: MQP/MQN, SP1, SP2, to the port} 1710 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2180 2340 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2180 2310 0 0 {name=l167 lab=DP}
C {lab_pin.sym} 2180 2370 0 0 {name=l168 lab=AVSS}
T {15 um} 2230 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 2340 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 2310 0 0 {name=l169 lab=DM}
C {lab_pin.sym} 2700 2370 0 0 {name=l170 lab=AVSS}
T {15 um} 2750 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3220 2340 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3220 2310 0 0 {name=l171 lab=CO1}
C {lab_pin.sym} 3220 2370 0 0 {name=l172 lab=AVSS}
T {15 um} 3270 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 2660 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 2630 0 0 {name=l173 lab=CD}
C {lab_pin.sym} 100 2690 0 0 {name=l174 lab=AVSS}
T {15 um} 150 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 2660 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 2630 0 0 {name=l175 lab=REF}
C {lab_pin.sym} 620 2690 0 0 {name=l176 lab=AVSS}
T {25 um} 670 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 2660 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1140 2630 0 0 {name=l177 lab=Q}
C {lab_pin.sym} 1140 2690 0 0 {name=l178 lab=AVSS}
T {25 um} 1190 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1660 2660 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1660 2630 0 0 {name=l179 lab=VG}
C {lab_pin.sym} 1660 2690 0 0 {name=l180 lab=AVSS}
T {50 um: MR, MSK, MCN} 1710 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2180 2660 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2180 2630 0 0 {name=l181 lab=VS}
C {lab_pin.sym} 2180 2690 0 0 {name=l182 lab=AVSS}
T {25 um} 2230 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 2660 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 2630 0 0 {name=l183 lab=PD}
C {lab_pin.sym} 2700 2690 0 0 {name=l184 lab=AVSS}
T {25 um} 2750 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3220 2660 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3220 2630 0 0 {name=l185 lab=IB}
C {lab_pin.sym} 3220 2690 0 0 {name=l186 lab=AVSS}
T {25 um: four PMOS gates} 3270 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 2980 0 0 {name=CW13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 2950 0 0 {name=l187 lab=ENB}
C {lab_pin.sym} 100 3010 0 0 {name=l188 lab=AVSS}
T {50 um: two pull-downs and the inverter} 150 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 2980 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 620 2950 0 0 {name=l189 lab=CT}
C {lab_pin.sym} 620 3010 0 0 {name=l190 lab=AVSS}
T {15 um} 670 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 2980 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1140 2950 0 0 {name=l191 lab=LB}
C {lab_pin.sym} 1140 3010 0 0 {name=l192 lab=AVSS}
T {25 um} 1190 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 2980 0 0 {name=CT3 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 2950 0 0 {name=l306 lab=TRI}
C {lab_pin.sym} 1660 3010 0 0 {name=l307 lab=AVSS}
T {timing capacitor, 3 of 6} 1710 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2180 2980 0 0 {name=CT4 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2180 2950 0 0 {name=l308 lab=TRI}
C {lab_pin.sym} 2180 3010 0 0 {name=l309 lab=AVSS}
T {timing capacitor, 4 of 6} 2230 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 2980 0 0 {name=CT5 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 2950 0 0 {name=l310 lab=TRI}
C {lab_pin.sym} 2700 3010 0 0 {name=l311 lab=AVSS}
T {timing capacitor, 5 of 6} 2750 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3220 2980 0 0 {name=CT6 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3220 2950 0 0 {name=l312 lab=TRI}
C {lab_pin.sym} 3220 3010 0 0 {name=l313 lab=AVSS}
T {timing capacitor, 6 of 6} 3270 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 3300 0 0 {name=RMD w=1e-6 l=1556e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 3270 0 0 {name=l314 lab=EN}
C {lab_pin.sym} 1660 3330 0 0 {name=l315 lab=END}
T {EN delay for MCR: 400 k (rppd 1556u x 1u) into CMD} 1710 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2180 3300 0 0 {name=CMD model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2180 3270 0 0 {name=l316 lab=END}
C {lab_pin.sym} 2180 3330 0 0 {name=l317 lab=AVSS}
T {1 pF: tau = 0.4 us, MCR off 0.55-0.65 us after EN (1.35-1.6 tau to AVDD - |Vt|)} 2230 3240 0 0 0.2 0.2 {}
C {ipin.sym} 100 3500 0 0 {name=p1 lab=EN}
C {iopin.sym} 250 3500 0 0 {name=p2 lab=IB}
C {opin.sym} 400 3500 0 0 {name=p3 lab=TRI}
C {opin.sym} 550 3500 0 0 {name=p4 lab=CLK}
C {opin.sym} 700 3500 0 0 {name=p5 lab=VTH}
C {opin.sym} 850 3500 0 0 {name=p6 lab=VTL}
C {opin.sym} 1000 3500 0 0 {name=p7 lab=VCMO}
C {iopin.sym} 1150 3500 0 0 {name=p8 lab=AVDD}
C {iopin.sym} 1300 3500 0 0 {name=p9 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 140 3900 0 0 {name=CWN1 model=cparasitic C=2f spiceprefix=X}
T {wire 2f: ladder joint between two rppd segments} 80 3820 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 3870 0 0 {name=l318 lab=N1}
C {lab_pin.sym} 140 3930 0 0 {name=l319 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 400 3900 0 0 {name=CWN5 model=cparasitic C=2f spiceprefix=X}
T {wire 2f: ladder joint} 340 3820 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 3870 0 0 {name=l320 lab=N5}
C {lab_pin.sym} 400 3930 0 0 {name=l321 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 660 3900 0 0 {name=CWN6 model=cparasitic C=2f spiceprefix=X}
T {wire 2f: ladder joint} 600 3820 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 3870 0 0 {name=l322 lab=N6}
C {lab_pin.sym} 660 3930 0 0 {name=l323 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 920 3900 0 0 {name=CWN7 model=cparasitic C=2f spiceprefix=X}
T {wire 2f: ladder joint} 860 3820 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3870 0 0 {name=l324 lab=N7}
C {lab_pin.sym} 920 3930 0 0 {name=l325 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1180 3900 0 0 {name=CWAT model=cparasitic C=3f spiceprefix=X}
T {wire 3f: V-I amplifier tail, short} 1120 3820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 3870 0 0 {name=l326 lab=AT}
C {lab_pin.sym} 1180 3930 0 0 {name=l327 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1440 3900 0 0 {name=CWDA model=cparasitic C=3f spiceprefix=X}
T {wire 3f: V-I amplifier mirror node, short} 1380 3820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 3870 0 0 {name=l328 lab=DA}
C {lab_pin.sym} 1440 3930 0 0 {name=l329 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1700 3900 0 0 {name=CWCZ model=cparasitic C=2f spiceprefix=X}
T {wire 2f: RZ-CC joint} 1640 3820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 3870 0 0 {name=l330 lab=CZ}
C {lab_pin.sym} 1700 3930 0 0 {name=l331 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1960 3900 0 0 {name=CWEND model=cparasitic C=3f spiceprefix=X}
T {wire 3f: EN delay node to MCR gate} 1900 3820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 3870 0 0 {name=l332 lab=END}
C {lab_pin.sym} 1960 3930 0 0 {name=l333 lab=AVSS}
