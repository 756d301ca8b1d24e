# CI's time with the loop model's benches: 66.5 minutes and 430 CPU-minutes

**Seen:** `/usr/bin/time -v bash .ci/run` in a fresh clone of commit 5960640 with an empty HOME, on 8 cores:
66 min 27 s wall, 25744 s user + 65 s system = 430 CPU-minutes; it ended green (`signoff/atimbre.toml`
SIGNOFF OPEN, `signoff/core.toml` SIGNOFF PASS). The test run of commit 0b1a56d, on a machine loaded by
other simulations, took 94 min and 642 CPU-minutes. Before the model's benches (commit 7a06e24) CI took
45.4 min and 296 CPU-minutes. The budget is 200 CPU-minutes, so that a 2-core machine finishes inside
CI's 120 minutes: at 430 it would not (about 215 minutes on 2 cores).

**Cause:** the benches this commit range adds at every corner: `agree` runs the whole circuit at static
M = 0.7 over 100 carrier cycles after release + 15 us (132 us at tt, about 155 us at ss_cold; some 30 CPU-
minutes each at the whole circuit's 5.14 s per us), and `model` and `agree` each run the block benches
(carrier, pwmcmp, driver, ota, passives) again at their corner. `tone` then starts 32-52 minutes in: signoff
starts runs in the order of the locked rows, after the 30 offset samples, the static points and `agree`.

**Fix:** none yet; the cost row stays in `signoff/pending` (whole_circuit_speed). The levers are the whole
circuit's cost per simulated us (budget 2.5 s, now 5.14) and simulated time that no figure reads; `model`
and `agree` could share one set of block runs per corner.
