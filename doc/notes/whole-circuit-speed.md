# Whole-circuit runs: 3.6 s of CPU per simulated us at tt, against a budget of 2.5 (4 at most)

**How it is read:** `make cost` runs `benches/cost.sp` (the idle deck's circuit, released at 8 us) and reads
ngspice's `rusage` at release + 5 us and release + 15 us; `atimbre/cost.py` prints the segment's figures.

**Seen:**

| circuit | PSP | CPU s per us | points per carrier cycle | iterations per point | ms per iteration |
|---|---|---|---|---|---|
| first cut (profile of the `idle` deck) | 364 | 16.8 | 2270 | | 1.76 |
| blocks redesigned, 16 pF carrier (`cost` at tt, machine loaded) | 211 | 9.1 | 1975 | 3.15 | 1.55 |
| working state before 02c038d: 48 pF carrier, 12-MOS driver, clamped comparators (`cost` at tt, two other runs on the machine) | 215 | 6.1 | 1901 | 3.12 | 1.07 |
| commit 03a5a0f (5 ns maximum step; `make cost`, one other run on the machine) | 215 | 6.17 | 2012 | 3.11 | 1.03 |
| commit 6bf8f24: chgtol 1e-12 in the whole-circuit decks, 3 ns maximum step (`make cost`, machine otherwise idle) | 215 | 3.55 | 1138 | 3.31 | 0.99 |

The last row is `make cost` on a working state between commits db17dae and 02c038d (the 48 pF carrier before `carrier-clk-driver.md`, 20 ns maximum step); the same runs take 30-50 % more
CPU per us with all eight cores busy (the `static` deck, 92 us, took about 21 minutes a point at tt and at
ss_cold with six to eight runs on the machine).

The test run of commit 02c038d (every whole-circuit bench in the sign-off configuration: 8 static points, tone,
3 wakeup, idle, powerdown, 30 offset samples, with a 5 ns maximum step) took 49.9 minutes on 8 cores, 286 CPU
minutes, against 45; the `tone` run alone (195 us at tt) took about 35 minutes of it.

With commit 6bf8f24 the same benches (and the block benches), run as one `signoff sim` with 8 cores, took 31.0
minutes and 176 CPU minutes; `tone` (about 18 minutes of it) is scheduled after the offset samples and the
static points, so it ends the run. The test run of commit 6bf8f24 (`.ci/run` in a fresh clone with an empty HOME) took
28.0 minutes on 8 cores, 164 CPU minutes.

**Accuracy of the looser charge tolerance** (the same runs against the test run of commit 02c038d, which had the
default 1e-14 C): offset 3 sigma -8.418 / +6.862 mV (against -8.419 / +6.862), offset_pop at most 9.71 mV (9.65),
efficiency at least 91.02 % (91.02), dc_gain at most 0.324 % (0.325), tone thd_pct 0.0752 % (0.0753); each
offset sample's offset_mv within 0.002 mV and its pop_mv within 0.1 mV. The block benches are more sensitive: the `carrier` bench at ff_hot, 85 C,
2.7 V reads slope_dev_pct 1.419 % with chgtol 1e-12 (1.445 % with a 1 ns step) against 1.316-1.326 % with the
default at 1, 3 or 5 ns, and the `pwmcmp` bench at ff_hot, 2.7 V reads delay_ns 17.828 against 17.869; so the
block benches keep the default (`benches/board.spice` sets chgtol for the whole-circuit decks only).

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
which took the iteration from 1.76 to about 1.0 ms; then chgtol = 1e-12 C with a 3 ns maximum step in the
whole-circuit decks, which takes the points per cycle from about 2000 to 1140 (a third of them now the 3 ns
floor) and the cost from 6.2 to 3.6 s per us (`timestep-too-small-at-flips.md` for why trtol 7 and longer steps
were not kept). **Open:** the budget of 2.5 s per us needs about a third fewer points or PSP evaluations:
flips that Newton follows at longer steps (then trtol 7, 2.7 s per us in the screen, would hold), or fewer
sequential transitions per bridge edge (`signoff/pending`, whole_circuit_speed).

**Then the wire loads:** with estimated wire loads on the internal nets that had none, chgtol 1e-12 stopped two
`static` runs at a leg's body-diode turn-on (`wire-loads-internal-nets.md`), so the whole-circuit decks now use
chgtol 1e-13: `make cost` at tt reads 4.39 s per us, 1506 points per carrier cycle, 0.944 ms per iteration,
215 PSP (commit e05707f, schematic).

**Then the drawn core:** Magic's extraction of the core made a run cost 9.62 s per us (382 PSP: every finger and
dummy a device); with the fingers merged and the dummies dropped (`layout/reduce.py`, `core-layout.md`) 5.14 s
per us at tt, 205 PSP, 1.11 ms per iteration, 1505 points per cycle (commit 2c7967f). The test run of commit
4266aea (`.ci/run`, fresh clone, empty HOME) took 47.0 minutes on 8 cores and 308 CPU minutes, over the 45 that
CI may take: `tone` (about 25 minutes alone at tt) is scheduled after the 30 offset samples and the 12 static
points, so it started some 21 minutes in and ended the run. Open in `signoff/pending` (whole_circuit_speed).
