# carrier: steering switches driven by an inverter; 14 of 15 points at 0.29-0.76 %, ff_hot 85 C 2.7 V at 1.31 %

**Seen.** The 48 pF carrier (`carrier-slope-comparator-triode.md`, `carrier-peak-turnaround.md`) read
slope_dev_pct 1.06-1.49 % over the 15 points of the `carrier` bench (tt, ss_cold, ff_hot, each at
vdd 2.7/3.6 and temp -20/85). The worst tenth was the one that touches the peak. There, SP1/SP2 took
3-4 ns to reverse the current because they sat on CLK, the second stage's own slow-starting output.

**Attempt (no device added, 30 PSP).**
- The comparator's inputs are swapped: MC1, on the output side, takes REF and MC2, on the diode side, takes TRI.
  The second stage (MC5/MC6) now drives Q, the REF divider's node, and pulls it down hard at the peak.
- MQP/MQN, which used to make Q from CLK, now make CLK = not Q. They were widened to 8u/4u for the
  switches and the port. SP1/SP2 therefore see an inverter's edge at both turnarounds.
- CSU moved to Q-CD.

Three consequences needed fixing:
- **Start.** Once EN rose, Q had no driver until the bias started MC6 (about 160 ns), and RR3 pulled Q down to
  REF. The result was a CLK runt of 30-60 ns at tt and ss_cold, 85 C, 2.7 V (5 ns at ff_hot), with
  osc_start_us of 0.17-0.2. MCR is now a PMOS pull-up on Q whose gate is END (EN through RMD 400 k into
  CMD 1 pF, tau 0.4 us). It holds Q high until about 0.6 us after EN, so the start is clean at every point.
- **Q's low level sets REF at the valley** (REF = (AVDD + Q) / 4). With MC5 at 2u/0.5u, Q sat at 96 mV at
  ff_hot, 85 C, 2.7 V. That put REF 24 mV high, cut the swing and gave f = 1.2086 MHz, outside
  0.7875-1.1875. A debug deck of that point gave these figures:

  | MC5 | Q low | REF low | TRI valley |
  |---|---|---|---|
  | 2u/0.5u | 96 mV | 0.700 V | 0.677 V |
  | 4u/0.45u | 38 mV | 0.685 V | 0.642 V |
  | 8u/0.45u | 19 mV | 0.680 V | 0.621 V |

  8u's gate slows the valley decision (the TRI valley falls furthest below REF), so 4u/0.45u is kept.
- **f moved down** with the longer valley decision: 0.7785 MHz at ss_cold, 85 C, 3.6 V with RSET
  1125u. RSET 1125u -> 1105u recentres it.

**Result** (`carrier` bench, schematic of commit 02c038d; tt, ss_cold, ff_hot with every
`at` point) (freq MHz, slope_dev_pct; the 48 pF carrier's slope in brackets):

| corner | nominal | -20 C, 2.7 V | -20 C, 3.6 V | 85 C, 2.7 V | 85 C, 3.6 V |
|---|---|---|---|---|---|
| tt | 0.9585, 0.54 (1.06) | 0.9641, 0.50 (1.29) | 0.9622, 0.68 (1.19) | 0.9586, 0.75 (1.12) | 0.9523, 0.51 (1.20) |
| ss_cold | = -20 C, 2.7 V | 0.8012, 0.49 (1.43) | 0.7998, 0.65 (1.28) | 0.7967, 0.29 (1.33) | 0.7914, 0.49 (1.06) |
| ff_hot | = 85 C, 3.6 V | 1.1815, 0.54 (1.16) | 1.1788, 0.71 (1.25) | 1.1737, **1.31** (1.49) | 1.1672, 0.41 (1.27) |

- Every point beats the 48 pF carrier. 14 of the 15 are at 0.29-0.76 %. ff_hot, 85 C, 2.7 V is 1.31 %,
  still over 1 %. The row itself reads each corner's nominal point only (0.54, 0.49, 0.41 %).
- f is 0.7914-1.1815 MHz, 0.49 % and 0.51 % inside 0.7875-1.1875 (0.14 % and 0.2 % before).
- CLK is clean: shortest pulse 321 ns, osc_start_us 1.41-2.02.
- Carrier AVDD current is 0.233 mA at tt, 0.173-0.284 mA over the points (0.227 and 0.17-0.28 before).
- PSP count is 30, unchanged. The driver is the former Q inverter, and MCR changed from an NMOS on CLK to a PMOS on Q.
  RMD and CMD are added, an rppd and a cap_cmim.

**What is left.** At ff_hot, 85 C, 2.7 V, per tenth (debug deck of that point, 14 us), the falling edge reads
+1.17, +0.2 ... -0.82, -1.23 % and the rising edge -0.95, -1.11 ... +0.63 %. The first tenth after the peak is fast
and the two tenths on either side of the valley are slow. This is not the turnaround itself: it lasts about 80 ns (two tenths).
VG follows it, about 2.4 mV p-p over a period. A cap from VG to AVSS (4 or 8 pF) did not reduce that
swing (2.6 and 2.2 mV), so it is not MSK's Cgd. MR/MSK/MCN twice as wide made it worse (fall +2.1 ..
-1.6 %, a tilt). Comparator B removed: the valley tenths -0.7/-0.9 %, so most of it is in the carrier. The
VTL kick from MUC at the turnaround (`carrier-slope-comparator-triode.md`, "Also"), which moves VCMO and so
the V-I loop's VG, is the next suspect; it has not been measured yet.
