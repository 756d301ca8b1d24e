# Estimated wire loads missing on internal nets

**Seen** at the review reading of commit e86a5a3. A listing of each leaf netlist's internal nets that carry no
`cparasitic` found 34 of them in eight cells:
- bias: NR, VT, VB
- carrier: the ladder joints N1, N5, N6, N7; AT, DA, CZ, END
- decap: MID
- dvddok: N1
- lvlup: OKB, F
- ota: VBN, VBPL, VCMFB, ZA, ZB, TCM, CMB, HT, LT
- pwmcmp: HA, HS, and before commit 6bf8f24 also VCL, VCS
- tnet: the joints between its rppd segments

The schematics were therefore simulated without the wire loads that every undrawn schematic must carry.
Ports were not counted, since their wires are loaded at the level above (`spice/analog.spice`).

**Cause:** wire loads were added net by net as each cell was sized. Bias lines, resistor joints and clamp
tails, where a few fF move nothing visible, were passed over.

**Fix:** each of those nets now carries a `cparasitic` with its estimate beside it:
- 2 fF: a joint between two rppd segments, or between an rppd and its cap_cmim
- 3-5 fF: a short local net
- 10 fF: the OTA's two bias lines, which run to both clamps

**Check:** the block benches (ota, carrier, pwmcmp, bias, lvl) at every corner and point on the working tree
with this change moved by these amounts against the test run of 6bf8f24:
- ota_pm worst: 82.633 deg (82.630)
- cmfb_pm worst: 72.725 deg (72.827)
- carrier_freq: 0.79138-1.1815 MHz (0.79137-1.1815)
- carrier_slope worst: 1.3127 % (1.3158)
- pwmcmp delay worst: 17.868 ns (17.869), span 0.103 ns (0.103), hysteresis 6.164-7.377 mV (6.165-7.378)

The whole-circuit figures are in the README's table, from the test run that follows this change.
