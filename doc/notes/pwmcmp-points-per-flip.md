# pwmcmp: about 80 accepted timepoints per flip, against an aim of 40

**Seen.** `pwmcmp` bench at tt, INP at 37.5 % of AVDD, three triangle periods, gear, reltol 1e-4, trtol 1,
KLU; points counted from 10 ns before the crossing to 40 ns after the OUT edge, less the 2 ns steps the
ramps take: 80-88 per flip for the cell alone (ideal supplies, 50 fF on OUT), 138-153 with the driver's
input inverter on PVDD/PGND and every pin through the package, 71-78 with trtol 7. Each flip costs about
147 points, 680 Newton iterations and 0.06-0.11 s of CPU in this bench (3.125 us without a crossing: 1600
points, 4743 iterations; with six flips: 2481 points, 8841 iterations). The smallest step is 18 ps alone
and 7 ps loaded; the first cut in the same bench takes 108-114 points alone and 166-188 loaded, with
steps down to 5.8 and 2.9 ps. The bench finishes with trtol 7 at tt, ss_cold and ff_hot with the same
figures.

**Cause.** At reltol 1e-4 and trtol 1 the step control holds the predicted error of each capacitor's
current to 1e-4 of that current, so every node that changes state costs some 20-30 points whatever its
speed: a lone hv inverter driven by a slow sine takes 21 per edge. The flip is three such transitions in
turn: Y leaving its rail, OUT's edge (with the hysteresis switch and the preamp loads), Y settling at the
other rail. The load inverter's sub-ns edge and the package's answer to it add about 60 more, which in the
whole circuit belong to the driver's edge.

**Tried.** Output inverter 2u/1u and 6u/1.5u, second-stage current 20 and 40 uA, 1-50 fF on Y, hysteresis
switch held, on the first sizing: 71-78 points alone in every case.

**Open.** A flip in fewer sequential transitions (Y's swing kept near the inverter threshold, or one stage
fewer) within the 18 MOS.

Runs: `pwmcmp` bench, tt (one crossing level, with and without the load and package), on this note's
commit.
