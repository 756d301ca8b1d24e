# ota: phase margin that did not depend on the Miller network

**What failed.** First cut: stage 2 at 80 uA a side (gm2 about 1 mS), Cc 2.5 pF, Rz 2.6 k. The `ota` bench gave
pm_deg 91 at tt, and with Rz cut by ten it still gave 69 deg: a wrong nulling resistor would have passed
the ota_pm row (55 deg), so the row did not test the compensation.

**Why.** With the loop broken at the OTA output, the T network hangs C2, C1 and the input pair's gate
capacitance in series: the OTA sees about 1 pF, not the 21 pF of the caps. The second pole gm2/CL and the
right-half-plane zero gm2/Cc then sat at 5-6 times the unity-gain frequency, and Rz had little to do.

**Fix.** Stage 2 at 35 uA a side (gm2 about 0.4 mS) puts the RHP zero and the second pole at 2-3 times the
crossing, where Rz = 3.9 k (15 squares) turns the zero into a left-half-plane one on the second pole; Cc
2.1 pF keeps GBW at 12 MHz. pm_deg 74.5/82.7/70.5 (tt/ss_cold/ff_hot); Rz/10 gives 48/45/44.5 deg, Rz x10
and Cc/10 give 2 and 16 deg at tt. Cc x10 stays stable (1.1 MHz crossing, 114 deg): a larger Miller
capacitor is not a stability fault.

Runs: hand copies of `benches/ota.sp` with the cell netlist patched (Rz / 10, Rz x 10, Cc / 10), at tt,
ss_cold and ff_hot, on the first cut (commit f29bd0f).

**Undone.** That fix weakened the design so that a planted fault would be caught. Stage 2 is back at a size
chosen on its merits: 80 uA a side (gm2 about 0.7 mS), which puts the second pole and the right-half-plane
zero well above the 13 MHz crossing, slew about 20 V/us, with Cc 2.1 pF and Rz 2.6 k (about 1.8/gm2).
The `ota` bench gives pm_deg 86.7 / 91.4 / 81.9 deg and ugf 12.8 / 12.9 / 12.5 MHz (tt / ss_cold / ff_hot),
cm_pm_deg 75.4 / 77.2 / 73.1. With the nulling resistor alone wrong the margin now stays high, as it should
for a stage 2 with margin of its own, so the planted fault is the slip the honest bench catches: both Miller
capacitors a decade small (w 3.74 um for 37.4 um), which gives pm_deg 15.5 / 18.7 / 12.4 deg
(`tests/faults/ota_cc_decade.patch`). Runs: `ota` bench at the three corners, with and without the patch,
on the schematic of the commit that brings this note.

**Once the core was drawn:** the simulations take the core's extraction, which the schematic patch alone does not
change, so the planted slip is made alike in the schematic (`xschem/ota.sch`) and the layout script
(`layout/core.tcl`): both Miller capacitors 3.74 um square where 37.4 um is meant (21 fF for 2.1 pF). The drawn
core still matches its schematic, and the phase margin catches it: row ota_pm in `signoff/atimbre.toml` and
ota_pm_drawn in `signoff/core.toml` (`signoff run signoff/core.toml` at commit 2c7967f: faults 2 of 2 caught).
