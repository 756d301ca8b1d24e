# pwmcmp: A-B offset 3.6 mV (3 sigma) with one input device a side

**What failed.** The 18-MOS comparator's first sizing (one 120u/1u PMOS a side, 1 um wide rppd loads,
second-stage pair 8u/1u, hysteresis by a 1.6 uA current steered into either load) gave a trip-point sigma
of 0.86 mV in 20 fixed-seed mismatch samples at ss_cold: 3.6 mV for the A-B difference (3 sigma) against
3 mV.

**Why.** Sensitivities at ss_cold (1 mV in series with each gate, then L + 3 nm on each device, in turn)
weighted with the kit's mismatch: the kit draws L with 3 nm sigma per instance, not scaled by area, and at
I/gm of about 0.1 V this moves the trip point 0.33 mV per input device, as much as its threshold term
(0.41 mV). The 1 um wide loads gave 0.24 mV (a run with only the resistors mismatched), the second-stage
pair 0.27 mV. A longer pair (76u/2u a side) did not help, since I/gm grows with L in strong inversion, and
it cost 18.7 ns of delay and 11.6 mV of hysteresis at ss_cold.

**Fix.** Two units of 100u/1u a side (each its own L draw, as the units of the ABBA layout are), loads
2 um wide, second-stage pair 16u/1.5u. To stay at 18 MOS the hysteresis became a switched resistor: OUT
puts RH across the bottom 30 % of RA (one NMOS and one rppd in place of a current source and two switches),
so the hysteresis is a resistor ratio times I/gm, 6.3-7.7 mV over the corners. Trip-point sigma 0.63 mV
(20 samples at ss_cold), A-B 3 sigma 2.66 mV; the mean delay (rise + fall)/2 varies by 0.05 ns sigma.

**Also.** The first cut's netlist in the same mismatch run gives a sigma of 0.62 mV (40 samples), not the
0.31 mV that `pwmcmp-offset-vs-delay.md` reports.

Runs: `pwmcmp` bench (its slow-triangle section for the sensitivities), ss_cold, fixed seeds 1-20 and 1-60,
on this note's commit.
