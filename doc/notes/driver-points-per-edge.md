# Driver and leg: about 220-230 time points per bridge edge at trtol 7, against an aim of 100

**Seen:** `driver` bench, accepted points from 0.5 ns before each IN crossing to 20 ns after it (pts_edge_mean),
on commit db17dae: 438 (tt), 418 (ss_cold), 438 (ff_hot) at trtol 1; 231.5, 221.2 and 234.5 with trtol 7 (a
development copy of the bench). The 12-MOS driver of commit 02c038d: 437.5, 419.2 and
436.7 at trtol 1; 231.7, 222.0 and 233.5 at trtol 7. Of these, pts_edge_head_mean (up to 6 ns after the
crossing) is 356 / 336 / 357 at trtol 1 and 183 / 174 / 186 at trtol 7; the rest, pts_edge_tail_mean, is 72-83
and 48. The floor set by the bench's 1 ns maximum step is 21 per window.

Earlier: the first cut read 489-639 (mean 572) at trtol 1 in an earlier form of the bench; commit db17dae's
bench costs 1.31 s of CPU per simulated us at tt (36 PSP instances, 57169 points for 25.06 us). At trtol 1 a
two-inverter hv chain with a smooth input takes 140-160 points per edge here.

**What the points do not depend on** (development copies of the bench at tt, trtol 7, commit db17dae):

| change | pts_edge_mean |
|---|---|
| none | 231.5 |
| the drivers replaced by ideal smooth gate sources (tanh edges, 0.17-0.34 ns bridge edges, 1-3 ns of non-overlap) | 215-272 |
| turn-on devices 10u (idle edges 0.71 / 1.05 ns) | 220 |
| first stage (MPH, MPB, MPA) doubled; or MPGP 240u with MNGN 64u | 229; stopped |
| the leg's PSP gate, bulk and junction resistances set to zero (a model copy, a measure only) | 219 |
| fewer, wider fingers in the leg (ng 32/64, ng 8/16) | 215, 207 |
| the legs replaced by behavioural switches with linear capacitances and body diodes | 246 |
| drivers and legs both replaced (ideal gates, behavioural legs) | 226 |
| both outputs driven by ideal 2.2 ns edges that draw nothing from the die rails | 137 |

So no driver or leg design reaches 100 in this bench: an ideal output edge that does not touch the rails
already costs 137, and every realisation that draws its charge from the die rails costs 205-250.

**Cause:** ngspice's truncation-error tolerance for each charge (and each inductor's flux) is reltol times the
larger of its own magnitude and chgtol (1e-14 C by default). States whose charge is near zero (a package pin
with no DC current, a junction or gate at zero bias, a capacitance to a rail the node rests on) are held to
that absolute floor, so the small ringing after each edge (the die rails on the pins, ringing down by about
16 times per 3 ns period) is followed until it is microvolts. The cost goes as the logarithm of the
excitation: halving the charge drawn per edge saves about a quarter of a period (7 points). Measures only,
each on commit db17dae at tt, trtol 7: 100 mA of DC through the supply pins (a current source across the
die rails) brings the last 10 ns of the window to the 1 ns-step floor (213.7); every pin's 1 nH shorted, 173; the option
chgtol = 1e-13, 172.8; chgtol = 1e-12, 115.0 (211.8 with trtol 1, against 438), while dead time (within
0.01 ns), efficiency (0.01 %), bounce (0.7 mV), cross_shift (1 ps) and the delay difference (0.01 ns) stay
put. This is for the whole circuit to weigh (every block's small charges), not a cell's figure.

**Open:** the aim is a matter of the simulator's charge tolerance and of the bench (input stage, package
pins), not of this cell. This change takes the driver from 13 to 12 PSP instances (`driver-shared-chain-drag.md`)
at the same points per edge.
