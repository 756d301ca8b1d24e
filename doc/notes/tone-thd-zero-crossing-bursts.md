# THD at 6 kHz on the transistors: 0.074 %, from bursts at the output's zero crossings

**Seen:** `tone` bench at tt on the schematic of commit db17dae (the redesigned OTA, comparators, driver and
`hbleg`, the first cut's carrier with 16 pF): gain_err_db 0.010 dB, thd_pct 0.074 % (H3 0.020 %, H5 0.052 %)
against 0.05 %; the first cut read 0.17 %. The carrier-averaged differential output minus its fitted sine
(157 cycles of one period) is within +-1.2 mV over most of the period, but in the ten or so cycles around each
zero crossing it swings -6.5, -13.7, -11.4, -1.2, +7.3, +9.5, +7.5 mV (and the mirror image at the other
crossing): a kick when the two legs' edges pass each other, which the loop then removes over some 8 cycles.
The kick starts when the edges come within about 20 ns of each other.

**Cause (measured in part):** each PWM comparator's flip pushes charge into TRI. A debug deck (one `pwmcmp`,
its INN at 1.526 V, TRI driven by an ideal ramp, C = i / (dV/dt)) shows the comparator's TRI input at 0.04-0.85 pF
with a spike at the flip of some 30 fC. The leg that flips second on an edge is then late by Q / I_charge,
about 1 ns with 28 uA into 16 pF, and which leg that is changes sign with the differential signal: a step of
about 2 ns in the differential timing at zero, some 13 mV open-loop at 3.3 V, the size of the bursts. The
step-like input capacitance of the comparators (0.36 pF between the on and off states of the TRI device)
alone cancels in the differential to first order; the kick does not.

**Fix:** a stiffer TRI: a larger timing capacitor with its currents scaled (the time shift is Q / I), or a
buffer (carrier and comparator input stage, in progress); the comparator's kickback itself (its first stage
load). Open until the tone bench reads at most 0.05 % (`signoff/pending`, tone_thd).
