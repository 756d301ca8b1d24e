# Whole-circuit runs: 6.1 s of CPU per simulated us at tt, against a budget of 2.5

**How it is read:** `make cost` runs `benches/cost.sp` (the idle deck's circuit, released at 8 us) and reads
ngspice's `rusage` at release + 5 us and release + 15 us; `atimbre/cost.py` prints the segment's figures.

**Seen:**

| circuit | PSP | CPU s per us | points per carrier cycle | iterations per point | ms per iteration |
|---|---|---|---|---|---|
| first cut (profile of the `idle` deck) | 364 | 16.8 | 2270 | | 1.76 |
| blocks redesigned, 16 pF carrier (`cost` at tt, machine loaded) | 211 | 9.1 | 1975 | 3.15 | 1.55 |
| working state before 02c038d: 48 pF carrier, 12-MOS driver, clamped comparators (`cost` at tt, two other runs on the machine) | 215 | 6.1 | 1901 | 3.12 | 1.07 |

The last row is `make cost` on a working state between commits db17dae and 02c038d (the 48 pF carrier before `carrier-clk-driver.md`, 20 ns maximum step); the same runs take 30-50 % more
CPU per us with all eight cores busy (the `static` deck, 92 us, took about 21 minutes a point at tt and at
ss_cold with six to eight runs on the machine).

The test run of commit 02c038d (every whole-circuit bench in the sign-off configuration: 8 static points, tone,
3 wakeup, idle, powerdown, 30 offset samples, with a 5 ns maximum step) took 49.9 minutes on 8 cores, 286 CPU
minutes, against 45; the `tone` run alone (195 us at tt) took about 35 minutes of it.

**Where the points go** (`static` deck at tt, 85 C, accepted points per carrier cycle, from its raw file):
about 410 at each of the four bridge edges per cycle (the PWM comparator's flip, the driver's gate-sensing
sequence, the leg's edge and the die rails ringing on the package; `driver-points-per-edge.md`), about 140 at
each of the carrier's two turnarounds, and some 200 elsewhere.

**Cause:** at reltol 1e-4 and trtol 1 every node that changes state costs 20-30 points, and the edge
sequences are long; ngspice's charge tolerance (chgtol 1e-14 C) holds the near-zero charges of pins and
junctions to an absolute floor, so the ringing after each edge is followed down to microvolts. trtol 7 and
chgtol 1e-12 each halve the driver bench's points, but the whole circuit stops with 'timestep too small' under
either (`timestep-too-small-at-flips.md`).

**Fix so far:** 364 -> 215 PSP (the static blocks and the carrier lighter, the bridge as two `hbleg` cells),
which took the iteration from 1.76 to about 1.1 ms. **Open:** the budget of 2.5 s per us (4 at most) needs the
points per cycle roughly halved: flips that the default step control (trtol 7) follows in the carrier and
the comparators, or fewer sequential transitions per bridge edge (`signoff/pending`, whole_circuit_speed).
