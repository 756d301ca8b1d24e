# 'Timestep too small' at the comparators' regenerative flips

**Seen:** with ngspice's default trtol (7), whole-circuit runs stopped at 2.8-9.7 us with 'Timestep too
small' whatever the solver (SPARSE or KLU), integration (gear 1 or 2, trap), reltol (1e-3 or 1e-4),
maximum step (1-20 ns), gmin, itl4 or rshunt; with the package inductors replaced by resistors they
stopped too. The carrier bench alone stopped the same way at two of its four supply and temperature ends.
In each case the last accepted step (up to 20 ns) took a comparator's latch (the carrier's upper or lower
comparator, or a PWM comparator's hysteresis pair) through most of its flip; Newton then failed at every
smaller step. The node the message names is stale (the first package node), not the cause.

**Cause:** the truncation-error control lets a step of several ns run into the regenerative flip of a
latch whose nodes carry a few fF; the flip happens within the step and the next step starts from a state
from which Newton cannot converge with the sg13_hv PSP models.

**Fix (simulator settings, not the circuit):** trtol = 1 (gear) with reltol = 1e-4, and the KLU solver:
the step shrinks ahead of each flip. Runs with these settings have finished wherever tried: the static
deck's first 25-40 us at tt (-20 and 27 C) and ss_cold (-20 C) with several package models, and the carrier
bench at its 12 corner, supply and temperature ends. reltol = 3e-4 with trtol = 1 was faster but stopped
in four of the runs tried (the static deck at tt, -20 C, and twice at ss_cold, -20 C; the carrier bench at
ss_cold, -20 C, 2.7 V), so it was not kept. trtol = 1 is also the setting ngspice imposes on every run with an XSPICE device.

**Also:** the carrier's two comparator outputs (H2, L2: current-mode nodes that drive the latch's
inverters) carried 2 fF; they now carry the 20 fF of their route to the latch. With it the ss_cold static
run that had stopped at 10 us at reltol 3e-4 passed that point, but the same setting stopped elsewhere, so
the simulator settings above are what holds the runs.

**Tried again with the redesigned blocks** (a working state between commits db17dae and 02c038d: 48 pF carrier before `carrier-clk-driver.md`,
clamped comparator first stage, 12-MOS driver): trtol 7 with `set xtrtol=7` (so that the d_cosim decks take it
too) stopped the `tone` deck at tt at 14.0 us, the `cost` deck at tt at 10.9 us (both after release) and
`wakeup` at ss_cold at 21.0 us, each with 'trouble with node xpk_avdd.mid' (the AVDD package node) or no node
named, after 'singular matrix' warnings at an internal node of the carrier's REF divider resistor (RR3) and,
in the earlier try with the 16 pF carrier, of the OTA's bias device MB4; trtol 1 with chgtol = 1e-12 (which
halved the driver bench's points, `driver-points-per-edge.md`) stopped `tone` at tt at 10.4 us the same way.
The block benches (carrier, driver) finish at trtol 7; the whole circuit does not, so trtol 1 stays.

**At trtol 1 too, with mismatch:** the 30-sample `offset` run at ss_cold (the 48 pF carrier before `carrier-clk-driver.md`, a working state between commits db17dae and 02c038d,
20 ns maximum step) lost 12 of its 30 samples to 'timestep too small' at 10.3-36.9 us, the AVDD package node
named; 'singular matrix' warnings at the carrier's REF divider resistor came before some of them, and
rshunt = 1e12 removed the warnings but not the stops (7 of 8 samples still stopped). Every stop came 600-615 ns
after a CLK edge, at the carrier comparator's decision at a turnaround, after steps that had grown to 4-8 ns as
TRI crept towards REF. With the carrier of `carrier-clk-driver.md`, five of eight of those samples still
stopped the same way; with a maximum step of 5 ns (or 2 ns) instead of 20 ns all five finished. The
whole-circuit decks therefore took a 5 ns maximum step (3 ns since the section below).

Cost: `whole-circuit-speed.md`. Still open: a comparator and latch design whose flips the default step
control follows.

## With a looser charge tolerance (the change after commit 03a5a0f)

**Why every stop is final.** In ngspice's source (`src/osdi/osdiload.c`, and the transient loop in
`src/spicelib/analysis/dctran.c`) a Verilog-A device such as PSP is evaluated at the last Newton iterate
(CKTrhsOld); it does not take the predicted terminal voltages that ngspice's built-in models use at the start
of a time point (MODEINITPRED). When Newton fails, the step is cut by 8 and retried from that failed iterate,
which may lie far outside the rails. This fits every stop seen: one failed Newton at a long step, then
failures at every shorter step down to 1e-20 s, often with 'singular matrix' at a node far from the event
(an rppd's inner node). So the rule for these runs is that Newton must never fail: no step may be long enough
to cross the onset of a fast event from the last accepted point.

**Seen.** A screen of the whole-circuit benches with trtol 7, chgtol 1e-12 and a 2 ns maximum step
(`signoff sim` of static, offset with its 30 samples, wakeup, idle, powerdown; working tree on commit 03a5a0f)
stopped in 3 of 41 runs: offset at ss_cold, samples 14 and 30, at 6.58 and 11.0 us (the carrier comparator's
flip at a valley: Q 0.26 -> 1.18 V in steps of 1.3-1.8 ns), and static at ff_hot, -20 C, at 13.05 us (leg A's
body diode turning on in the dead time, OUTA at -1.35 V with steps of 20 ps). The three stopped cases, rerun
to just past their stop (working tree on 03a5a0f, one thread each, four to six runs on the machine):

| trtol | chgtol | maximum step | sample 14 | sample 30 | static ff_hot -20 C | cost at tt, s per us |
|---|---|---|---|---|---|---|
| 7 | 1e-12 | 2 ns | stops | stops | stops | 2.69 |
| 7 | 1e-12 | 1.5 ns | finishes | finishes | stops at 9.24 us | |
| 7 | 1e-12 | 1 ns | finishes | finishes | stops at 13.89 us | 4.79 |
| 3 | 1e-12 | 2 ns | finishes | finishes | stops at 12.18 us | |
| 1 | 1e-12 | 5 ns | finishes | finishes | stops at 11.33 us | |
| 1 | 1e-12 | 3 ns | finishes | finishes | finishes | 3.31 |
| 1 | 1e-12 | 2 ns | finishes | finishes | finishes | 3.76 |

The cost column is the `cost` deck's segment (`atimbre/cost.py`) under the same load.

**Kept:** trtol 1 (the sign-off configuration) with chgtol 1e-12 and a 3 ns maximum step in every whole-circuit
deck (`benches/board.spice` sets the charge tolerance). A screen of every bench with these settings (all
whole-circuit benches with the 30 offset samples, and the block benches) finished every whole-circuit run.
The carrier bench alone stopped at ff_hot, -20 C, 3.6 V at 5.68 us (the comparator's first-stage output CO1
rising through MC5's threshold in 5 ns steps at a peak; chgtol 1e-13 stopped it at 22.6 us, a 3 ns step let it
finish), and it read slope_dev_pct 0.1 % high (`whole-circuit-speed.md`), so the block benches keep ngspice's
default charge tolerance; only the whole-circuit decks, which include `board.spice`, take the looser one.

Still open: comparator, latch and leg designs whose flips Newton follows at any step the truncation-error
control allows, so that trtol 7 could be used.

**Margin.** Every run of the test run of commit 6bf8f24 finished with chgtol 1e-12 and 3 ns. Then 34 wire loads
of 2-10 fF were added (commit 2758f50, later reverted), and two `static` runs stopped at a leg's body-diode
turn-on, even with 1 or 2 ns steps. chgtol 1e-13 finished both (`wire-loads-internal-nets.md`). So
the 1e-12 setting holds on these netlists but with little margin; 1e-13 is the setting to take with the next
netlist change.
