# CI's time with the loop model's benches and every corner's THD: 103.6 minutes and 670 CPU-minutes

**Seen:** `/usr/bin/time -v bash .ci/run` in a fresh clone with an empty HOME, on 8 cores:

| commit | wall | CPU (user + system) | what it ran |
|---|---|---|---|
| 7a06e24 | 45.4 min | 296 min | before the model's benches |
| 0b1a56d | 94 min | 642 min | the model, agree, the sequencer's flow; a machine loaded by other simulations |
| 5960640 | 66.5 min | 430 min | the same benches |
| 7944578 | 103.6 min | 670 min (40110 s + 117 s) | `tone` at ss_cold and ff_hot as well, the `driver` bench at six points, `lvl`'s new rows; the windows below cut |

The budget is 200 CPU-minutes and 45 minutes on 8 cores, so that a 2-core machine finishes inside CI's 120
minutes. Both runs ended green: 7944578 with `signoff/atimbre.toml` SIGNOFF OPEN (36 of 37 spec items,
carrier_slope missed; faults 3 of 3 caught) and `signoff/core.toml` SIGNOFF PASS.

**Where the CPU went** (commit 7944578, each run's wall time from its files, one thread a run; 696 minutes in
all, against 670 from `time`: a run's wall time includes its waits): offset 203 (30 samples, 6.8 minutes each),
static 130 (8 points), tone 118 (3 corners: 39, 33 and 46 minutes at tt, ss_cold and ff_hot), agree's
whole-circuit runs 83 (3 corners), carrier 41 (12 points), overload 40, the block benches inside `model` and
`agree` 37, wakeup 20, pwmcmp 9, idle 6, lvl 5, driver 4. `tone` at tt started 51 minutes in: signoff starts
runs in the order of the rows, and the locked rows put the 30 offset samples, the static points and `agree`
before `gain_6k`.

**The machine's speed is half the story.** The same offset deck at ss_cold took 207-227 s a sample in the
test run of 5960640 and 315-483 s in that of 7944578 (its run 41.3 us against 42: 2 % shorter), and the `carrier` bench, whose
circuit did not change, 107-202 s for 35 us then and 150-240 s for 27 us now. `make cost` at tt (10 us after
release, CPU s per simulated us): 5.14 on an idle machine (commit 2c7967f), 7.54 with the machine at a load of
2 (commit f578713), 12.5-13.9 with eleven runs on the eight cores (commit 88a2ae2: the same circuit with and
without the 20 ohm of substrate and with the leg's gate bus lumped or in two sections, within 10 % of each
other: neither change sets the cost). Points per carrier cycle stayed at 1498-1506 throughout; the time per
Newton iteration went from 1.11 to 2.7-3.0 ms. So the CPU time that CI reports on a busy 8-core machine
is some twice what the same runs cost one at a time.

**What was cut** (each in the commit range up to 7944578):
1. Simulated time that no figure reads: `static`, `idle`, `offset` and `overload` stop their run a set number
   of carrier periods after the window's start (the period read from CLK in the run after the release: 53,
   23, 13 and 53 periods), `wakeup` two periods after READY + 15 us, the `carrier` bench at 27 us (35 before:
   its figures and the model's triangle read up to CLK's 17th rise), the `driver` bench at 10.44 us (25.06
   before). At tt this ends `static` at 80.5 us (92 before) and `idle` at 49 us (53); the figures moved by
   less than their last printed digit (`static` at tt, 85 C: eff_pct 93.003 against 93.0028).
2. Scheduling: `tone_thd` is the first of the project's rows, so that `tone` at ss_cold and ff_hot start
   right after `tone` at tt rather than after the overload and input-range points.
3. Earlier, and kept: chgtol 1e-13 and a 3 ns step in the whole-circuit decks, the fingers merged in the
   core's extraction (`whole-circuit-speed.md`).

**Cause, and what is left:** the whole circuit costs 1500 points a carrier cycle (four bridge edges of some
190-235 points each, the 3 ns floor, the carrier's turnarounds) and 209 PSP instances evaluated at every
Newton iteration. The benches' simulated time is now set by their windows (release + 15 us and the cycles each
figure counts), and the rows, corners and samples are locked. The levers left are the cost per simulated us
(budget 2.5 s, `whole-circuit-speed.md`) and the order in which signoff starts the runs. Open in
`signoff/pending` (whole_circuit_speed).

**Since:** commit 7b1851b changed the `driver` bench (VOP and VON through 1.6 kohm) and a033b14 only an
attribute of hbleg's schematic (netlist unchanged); the commits after them up to 8bc07ad change documents and
one comment. The test run of 8bc07ad (`.ci/run` on a fresh clone, empty HOME, `/usr/bin/time -v`, 24-25
December 2026) was green: `signoff/atimbre.toml` SIGNOFF OPEN (spec 36 of 37 items in 5275 s, carrier_slope
missed; faults 3 of 3 in 238 s), `signoff/core.toml` SIGNOFF PASS, 95 pytest cases passed; 92.6 minutes wall
and 631 CPU-minutes (user 37739 s, system 99 s) on 8 cores, still over 45 minutes and 200 CPU-minutes. Its
table against the README's (from 7944578), compared line by line with diff: the same but for the driver rows in the fourth or
fifth digit (non-overlap 0.30718 against 0.30735 ns, dead time 1.3155 against 1.3154 ns, charge 0.070832
against 0.070581 pC), `thd_6k` at ss_cold 0.031283 against 0.031284 % and `model_agreement` 0.00077165
against 0.00077135, through the driver bench's figures that the model reads.
