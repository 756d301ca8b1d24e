# carrier: triangle slope 3.9 % off its mean, from the PWM comparators' TRI inputs

**Seen.** `carrier` bench at tt (all five points), on db17dae: freq 0.940-0.971 MHz, clean starts, but
slope_dev_pct 3.92 % against 1 %. Per tenth of the swing the slope ran 2-4 % low at the valley end of the
falling edge and 1-2 % low near the bottom of the rising edge, 2.5-3 % high in the middle.

**Cause.** Each `pwmcmp`'s TRI input (the INP pair, 2 x 100u/1u a side, 80 uA tail) presented 0.85 pF
while TRI was below its other input, 0.2 pF some 0.2 V below it and 0.4-0.5 pF above it: the rppd loads
take DA to 1.97 V (ss_cold, 2.7 V) and 1.84 V (ff_hot, 3.6 V) when the pair is fully steered, while the
on device's source sits only 1.0-1.4 V above its gate, so it was in triode (Vsd about 10 mV) over most of
the swing and its whole gate capacitance moved with TRI. Against 16 pF that is 0.4-1.74 pF of
comparator load across the swing. Measured with a one-comparator deck (INN fixed at 0.85 of the swing, INP
an ideal 1.7 V/us ramp from VTL - 0.15 V to VTH + 0.15 V, C = i / (dV/dt)) at ss_cold 2.7 V and ff_hot
3.6 V.

**Fix, part 1 (pwmcmp first-stage load).** A DA-DB clamp MKC, gated from a replica (MKB 5 uA into MKR and
RKC, VCS = 0.8 of the DA/DB common mode, a ratio of rppd and IB copies): the higher of DA/DB now stays at
1.24 V (ss_cold, 2.7 V) and 1.02 V (ff_hot, 3.6 V). The TRI device stays saturated down to about VTL - 0.1 V
at ss_cold (its gate 35-50 fF while on; 120 fF at VTL - 0.15 V) and at every level at ff_hot. A first
try with the knee at 0.88 of the common mode (MKC 16u) held DA lower, but its channel conductance at balance
(weak inversion, 0.12 x CM below its knee) took about 40 % of the preamp gain: delay 14.7 -> 17.5 ns at tt,
19.1 ns at ff_hot 2.7 V, trip point shifted 1.4 mV. With the knee at 0.8 CM and MKC 32u: `pwmcmp` bench at
tt, ss_cold, ff_hot: delay 13.1-17.8 ns (worst ff_hot 2.7 V, 15.4 ns before), delay_span <= 0.10 ns,
hysteresis 6.2-7.4 mV, wrong_levels 0. Input devices unchanged.

**What remains of the load.** Saturated, the TRI device still steps from about 40 fF (on, bootstrapped by
the tail) to 0.4 pF (off, gate to its well and the fixed tail) over the 0.3 V below its crossing: 0.36 pF
per comparator, intrinsic to the pair.

**Fix, part 2 (carrier).** CT 16 -> 48 pF (six 73u x 73u cap_cmim) with every charging current tripled
(MSK 12 fingers, MUP 24, MUC 54u, SP1 24u, SP2 6u), so f is unchanged by the ratio; RSET 1085u -> 1125u
recentres f after the lighter comparator load. `carrier` bench with both changes (db17dae with this carrier and clamp, a state not committed: commit 02c038d carries the clamp and the carrier of `carrier-clk-driver.md`), tt, ss_cold,
ff_hot at every supply and temperature end: freq 0.7886-1.1851 MHz (inside 0.7875-1.1875 at all 12
points, by 0.14 % and 0.2 %; tt 0.950-0.966), slope_dev_pct 1.06 % (tt), 1.43 % (ss_cold), 1.27 % (ff_hot),
1.06-1.49 % over all 15 points, against 3.92 % before; osc_start_us 1.4-2.0 (1.1 before: the V-I loop
slews 2.4 x more gate on VG); clean CLK (shortest pulse 314 ns); carrier AVDD current 0.227 mA at tt,
0.17-0.28 mA over the points (0.115 mA before). What is left sits in the two tenths at the peak:
`carrier-peak-turnaround.md`. PSP count unchanged at 30; `pwmcmp` 18 -> 21 (its AVDD current 115 -> 132 uA
at tt, 2.7 V, of which 5 uA is the clamp bias).

**Also.** MUC, three times wider, kicks VTL (its gate) 15 mV p-p at the turnarounds (5 mV before). CTL at
6 pF held it to 5 mV, but the kick then recovers over 450 ns, across most of an edge, and tilts I_P: slope
error 1.40 -> 1.58 % at ss_cold (debug runs of the `carrier` bench, ss_cold, 22 us), so CTL stays at 2 pF.

**At trtol 7.** A debug copy of the `carrier` bench at tt with "method=gear reltol=1e-4 trtol=7 klu"
finishes, with the bench's 5 ns step limit and with 20 ns: 17596 points and 83431 iterations over 35 us,
freq 0.959 MHz, slope_dev_pct 1.27 % (1.06 % at trtol 1: the tenths are read between coarser points).
The first cut (db17dae) also finished there, so this bench alone does not reproduce the whole circuit's stop
at the carrier comparator's flip; the whole-circuit decks still have to show it.
