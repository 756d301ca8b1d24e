# Estimated wire loads missing on internal nets; adding them stopped static under chgtol 1e-12

**Seen at the review reading of commit e86a5a3.** I listed each leaf netlist's internal nets with no `cparasitic`.
There are 34, in eight cells:
- bias: NR, VT, VB
- carrier: the ladder joints N1, N5, N6 and N7; also AT, DA, CZ and END
- decap: MID
- dvddok: N1
- lvlup: OKB, F
- ota: VBN, VBPL, VCMFB, ZA, ZB, TCM, CMB, HT, LT
- pwmcmp: HA, HS
- tnet: the joints between its rppd segments

Ports were not counted, since the level above loads them (`spice/analog.spice`). Wire loads had been added
net by net as each cell was sized. Bias lines, resistor joints and clamp tails were passed over.

**Attempt (commit 2758f50):** each of these nets got a `cparasitic` with its estimate beside it:
- 2 fF at a joint between two rppd segments, or between an rppd and its cap_cmim
- 3-5 fF on a short local net
- 10 fF on each of the OTA's two bias lines

**Block benches** (every corner and point, working tree of 2758f50) barely moved, compared with the test run of 6bf8f24:

| figure | with the loads | 6bf8f24 |
|---|---|---|
| ota_pm, worst | 82.633 deg | 82.630 deg |
| cmfb_pm, worst | 72.725 deg | 72.827 deg |
| carrier_freq | 0.79138-1.1815 MHz | 0.79137-1.1815 MHz |
| carrier_slope, worst | 1.3127 % | 1.3158 % |
| pwmcmp delay, worst | 17.868 ns | 17.869 ns |

**The test run of 2758f50** (`.ci/run`, fresh clone, empty HOME, 27.3 minutes) ended SIGNOFF FAIL. The `static`
deck stopped with 'timestep too small' in two runs:
- tt, 85 C, at 25.06 us
- ff_hot, 85 C, at 12.28 us

Both stopped at leg A's hard-switched falling edge. OUTA fell through -1.1 V while the NMOS body diode turned
on, and Newton failed at steps of 10-30 ps. Rerun to just past each stop (one thread each):

| setting | ff_hot 85 C | tt 85 C |
|---|---|---|
| chgtol 1e-12, 3 ns step | stops | stops |
| chgtol 1e-12, 2 ns | stops | stops |
| chgtol 1e-12, 1 ns | finishes | stops |
| chgtol 1e-13, 3 ns | finishes | finishes |
| chgtol 1e-14 (default), 3 ns | finishes | finishes |

The looser charge tolerance is what leaves the body-diode turn-on fragile, not the maximum step.
chgtol 1e-13 costs 4.35 s per us at tt (`cost` deck with 3 ns, netlists of 6bf8f24), against 3.55 with 1e-12.

**Second attempt (commit e05707f):** the same loads on the nets of bias, carrier, decap, dvddok, lvlup and tnet
(ota's and pwmcmp's nets are left to the drawn core, whose extraction replaces the estimates), with chgtol
1e-13 in `benches/board.spice`. The two runs that had stopped, `static` at tt, 85 C and at ff_hot, 85 C, both
finish: eff_pct 92.99 and 93.94 %, gain_err_pct 0.309 and 0.314 %, no unstable cycle (schematic, commit e05707f).
`make cost` at tt: 4.39 s of CPU per simulated us, 1506 points per carrier cycle, 0.944 ms per
iteration, 215 PSP (3.55 s, 1138 points with chgtol 1e-12 and no loads on these nets). The looser tolerance is
given up for runs that finish: 4.39 s per us is above the budget of 2.5 and near the 4 that a 45-minute CI
holds, so `signoff/pending` (whole_circuit_speed) carries the new figure.
