# Driver bench: how much one leg's edge moves the other leg's delay

**Seen:** FC12 (THD bursts where the two legs' edges coincide) asked what leg A's edge does to leg B's timing.
The first reference for leg B's delay, the mean of two cycles with B's edges 40 ns after and 40 ns before A's,
put every offset 0.45-0.53 ns away from it, even at 5 ns.

**Cause:** in those reference cycles 40 ns of differential voltage drives 4.4 mA through the 30 uH before B's
edge: one cycle's edge is then soft and the other hard, and the two do not average out.

**Fix:** B's reference edge comes 40 ns ahead of A's, after an in-phase cycle, so that no load current flows
at it and A's edge is far away. Leg B's delay then moves by at most 0.016 ns (tt), 0.021 ns (ss_cold), 0.017
ns (ff_hot) and 0.033 ns (ss, 85 C) for A's edge 0, 1, 2 or 5 ns before or after it (cross_shift_ns); the
first cut reads 0.039 ns at tt in an earlier form of the bench. At about 0.0041 % of THD per ns this is below
0.0002 %: the coincident edges do not disturb each other through the drivers, the bridge and the rails (now
82-127 mV of bounce at M = 0.7, 0.19-0.31 V in the first cut), so FC12's bursts are to be looked for
elsewhere. Runs: `driver` bench at the four points above on the schematic of commit db17dae; the first cut at tt in the earlier form of the bench.
