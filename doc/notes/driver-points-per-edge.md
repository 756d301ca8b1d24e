# Driver and leg: about 440 time points per bridge edge, against an aim of 150

**Seen:** `driver` bench at tt on the schematic of this change (after commit 501b19a): 407-486 accepted points
(mean 438) from 0.5 ns before each IN crossing to 20 ns after it; the mean is 390-438 over tt, ss_cold, ff_hot
and ss at 85 C. The first cut in an earlier form of the bench (same window): 489-639 (mean 572). With trtol 7
(a development copy) the bench finishes at tt, ss_cold and ff_hot with the same figures and 221-235 points per
edge (259 at most). The bench costs 1.31 s of CPU per simulated us at tt (36 PSP instances, 57169 points,
180639 iterations for 25.06 us).

**Cause:** at reltol 1e-4 and trtol 1 each node that changes state costs some 20-30 points whatever its speed
(a two-inverter hv chain with a smooth input takes 140-160 per edge here), and gate sensing makes the edge a
sequence: IN, NOFF or PON, the outgoing gate, the sense, the other predriver, the incoming gate and OUT, then
the tail of the die rails on the package (50-100 points; 20-26 with the supply pins' 1 nH shorted, a measure
only). Halving the first stage's devices or doubling the PMOS turn-on device moved the mean by 3 % at most.

**Open:** fewer sequential transitions per edge. The driver's share of the whole-circuit cost also falls with
its device count: 13 PSP per driver against 26.
