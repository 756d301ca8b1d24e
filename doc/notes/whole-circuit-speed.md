# Whole-circuit runs too slow for the CI budget

**Seen:** the static deck (the analog level, 360 sg13_hv MOS, about 3000 equations) at tt, first 25 us
(release at 18 us), one ngspice thread each, four or five runs sharing the machine:

| settings | package model | time for 25 us |
|---|---|---|
| gear, reltol 1e-4, trtol 1 | 50 mohm + 1 nH | 585 s |
| same | + 0.5 pF lead capacitance | 685 s |
| same | + 10 ohm across the 1 nH | 387 s |
| gear, reltol 3e-4, trtol 1 | + 10 ohm across the 1 nH | 263 s |
| gear, reltol 1e-4, trtol 1, KLU | + 10 ohm across the 1 nH | 311 s |
| gear, reltol 1e-4, trtol 2 | + 10 ohm across the 1 nH | 304 s |

Every setting with the default trtol (7) stopped early (`timestep-too-small-at-flips.md`). Each Newton
iteration costs about 1.5 ms (matrix load 80 %); the run spends its points in bursts of 150-300 at each
event: both carrier edges, the two PWM comparators' flips and, after release, each bridge edge.

**Cause:** the die rails, joined to the board only through the pins' 1 nH, ring at GHz after every edge
(the die's common mode against the board's ground has almost no capacitance), and the step control
follows the ringing; each comparator flip takes tens of ps steps.

**Fix so far:** the package model's inductor carries its loss at GHz as 10 ohm across the 1 nH (inductive
below 1.6 GHz; the bounce at the bridge edges changed from -1.40 V to -1.29 V on OUTA), and the runs use
reltol 3e-4 with trtol 1: about 10 s per simulated us at tt. reltol 3e-4 did not hold every run
(`timestep-too-small-at-flips.md`); with reltol 1e-4, trtol 1 and KLU a run takes about 15 s per us alone
and up to 20 s per us on a machine loaded with eight runs: in the CI runs of commits 7ccef82 and 98ed6ba a
static point (105 us) took over 30 minutes, wakeup (50 us) about 13 minutes, idle (65 us) about 15. The CI budget (about 45 whole-circuit runs
of up to 210 us in 45 minutes on 8 cores) needs about 4 s per us: `signoff/pending` lists the rows that
wait for it; static and tone stay out of the sign-off configuration until then (`make main` runs them). Open: fewer events per cycle and lighter cells (the carrier has 81 MOS), and the bridge
edges' bounce (below -1.2 V on OUTA at the falling edge, through the NMOS body diode and the PGND pin).
