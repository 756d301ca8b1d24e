# pwmcmp: A-B offset 7 mV (3 sigma) in the fast version

**What failed.** The 13-15 ns comparator (2 + 2 input units of 28u/2u, second-stage pair 8u/1u, loads
2u/1u) gave a trip-point sigma of 1.66 mV in 20 fixed-seed mismatch samples at ss_cold: 3 sigma of the A-B
difference about 7 mV against a 3 mV budget (the pop budget adds K x this offset).

**Why.** The second stage's small NMOS loads (2 um2, 7 mV um per device) refer about 1.3 mV to the input
through a preamp gain of 7; the pair alone is 0.6 mV.

**Fix.** 4 + 4 input units (224 um2 a side), second-stage pair 16u/2u, loads 6u/3u, second stage at 60 uA,
preamp load 27 k (gain about 10), cross ratio 1.08: sigma 0.31 mV, A-B 3 sigma 1.3 mV.

**Still unmet.** The larger devices slow the comparator: 22.7/23.4 ns (rise/fall) at ss_cold against
<= 20 ns, and the static hysteresis at ss_cold is only about 3 mV (DC sweep; 6.1 mV on a 10 kHz ramp). A
cascode between the input pair and its load, to hide the pair's drain capacitance, is the next step.

**Later:** the comparator was redesigned (resistor-loaded preamp with a switched tap for hysteresis, a second
stage, 2 x 100u/1u input devices a side; then a clamp in its first stage): delay 13.1-17.8 ns, hysteresis
6.2-7.4 mV, A-B offset 3 sigma 2.66 mV (`pwmcmp-offset-length-mismatch.md`,
`carrier-slope-comparator-triode.md`).

Runs: fixed-seed mismatch decks of the comparator (20 samples at ss_cold) and a 1 MHz triangle deck at
ss_cold, in the first cut's development, commit f29bd0f.
