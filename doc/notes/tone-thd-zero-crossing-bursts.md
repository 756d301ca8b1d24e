# THD at 6 kHz on the transistors: bursts at the output's zero crossings (0.075 % -> 0.040 % at tt)

**Seen:** `tone` bench at tt on the schematic of commit db17dae: thd_pct 0.074 % (H3 0.020 %, H5 0.052 %)
against 0.05 %; 0.0752 % (H3 0.023 %, H5 0.051 %, H7 0.050 %) on commit 8ff0e85 (test run). The
carrier-averaged differential output minus its fitted sine is within +-1.2 mV over most of the period, but
in the few cycles around each zero crossing it swings -2.4, -10.6, -13.7, -5.7, +4.3, +9.0, +8.1, +5.8 mV
(and the mirror image at the other crossing). Taken alone, the 12 cycles with |output| < 0.3 V give
0.054 % of THD; the rest of the period gives the remainder with opposite phase.

**Cause (measured):** the burst is the loop's own small-pulse gain near zero in BD modulation, not any
one transistor. On each ramp of the triangle the leg that crosses second sees VOP - VON moving at the slope
the first leg's edge gives it (about 0.28 mV/ns against the triangle's 1.8 mV/ns), but only after the whole
ripple path has responded: comparator (13.5 ns), driver (3 ns), bridge edge, Rfb, and the OTA's response
through the T network (the differential slope at the OTA output turns over in about 35 ns after an output
edge, with a wrong-way start in the first 10 ns). Pulses narrower than that delay do not shorten themselves,
so within that narrow band around zero the PWM gain is some 15 % higher than outside it: a step in the
output of ten-odd mV at each zero crossing, which the loop then removes over several cycles.
How it was found (debug decks of the closed loop started near a zero crossing, tt, schematic of 8ff0e85;
per cycle: TRI's crossings of VOP/VON, comparator, gate and output edges, carrier-averaged output):
- The burst is already in the crossings of TRI with VOP/VON: the timing from crossing to output edge
  does not jump there. The output-stage timing error does step with the sign of the load current (each
  soft edge about 0.9 ns early, so -2.3 ns of differential width for |iL| > 10 mA, and the comparator's
  delay moves by about 0.7 ns with the ripple's slope at its input, -1.3 ns of differential width), but
  these steps spread over 4-8 cycles: driver turn-on devices made stronger (MNGP 48u, MPGN 80u) cut the
  output-stage step by a third and left THD unchanged (0.086 % against 0.080 % over the same half period).
- Comparator kickback into TRI is not it: the comparators replaced by ideal ones without input current,
  with 5.5 ns and 22.7 ns delay, leave the burst as it is (wider at 22.7 ns). In an open-loop deck (VOP,
  VON ideal ramps through zero) the comparators' interaction is 0.3 ns of differential width, 1 mV.
- Supply bounce is not it: the drivers' cross-shift is at most 0.016 ns (driver-cross-shift.md), and the
  burst stays with ideal comparators and ideal legs (sources of PVDD through 0.9 ohm).
- An ideal OTA (GBW 10 MHz), ideal comparators and ideal legs still give the burst (larger): it belongs to
  the loop, its delays and the T network.
- Rfb without its distributed capacitance to the substrate (about 54 fF a 100 k unit, RC/2 of the string
  about 30 ns) takes the THD over the same half period from 0.080 % to 0.058 %.
THD here is from half a period (the window with one zero crossing, odd harmonics 3-7 fitted with the
fundamental; the `tone` run of 8ff0e85 reads 0.074 % this way against 0.075 % over its full period).

**Fix:** the T networks at half the impedance and the same time constants: Rin 100 k (one unit),
Rfb 200 k (two units), C1 = C2 = 42 pF, Rx 25 k. Rfb's string is half as long, so its RC delay is a quarter,
and the feedback capacitance seen by the OTA (C1 and C2 in series, 21 pF against its input capacitance)
doubles its feedback factor, so the OTA's response to the ripple is faster. Half-period THD: 0.052 % with the
1 um x 387 um units, 0.050 % with 0.5 um x 193.1 um units (less capacitance a unit), against 0.080 %.
The 0.5 um units are in the schematic (commit 4230a7e); `ota` at tt on it: pm_deg 87.3, cm_pm_deg 74.1
(87.4 and 74.7 before); `cost` at tt: 3.63 s of CPU per us, 1134 points per carrier cycle (3.55 and 1138
before: the same within the machine's spread). Costs: twice the T network's MIM area (84 pF more), and the resistor units at a
quarter of the area, so their mismatch is about twice (Rfb A - B now about 2.6 mV of output offset, 1 sigma,
against 0.9), which the `offset` run at ss_cold has yet to show.
Tried and dropped: a capacitor across each Rfb (40 and 80 fF) to cancel the string's delay: the edges it
couples into the summing nodes slowed the whole-circuit run some 2.5-fold.

**Result:** `tone` at tt on the schematic of commit 4230a7e: thd_pct 0.0399 % (H3 0.0146 %, H5 0.0320 %),
gain_err_db 0.0062, vout_pk 2.288 V (against 0.0752 %, 0.0066 dB and 2.300 V on 8ff0e85). Left: the comparator
and OTA delays (the larger part of what is left); THD at the other corners is the `model` bench's row.
