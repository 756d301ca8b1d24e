# ota: output clamp that bit inside the signal range

**What failed.** First clamp: per output a pair against VTH (VTL), output device 1u/1u against 8u/1u, 2.5 uA
tail, x12 mirror into the stage-1 output D1. In an open-loop sweep of the input (+-10 mV) the outputs
stopped 60-90 mV *below* VTH and above VTL at ss_cold and ff_hot: the clamp acted inside the normal swing.

**Why.** The 1u/1u device at up to 2.5 uA is in moderate inversion, so the knee is soft; its 1:8 offset
(about 70 mV) did not cover the current it leaks at VTH - 60 mV, and a weak input drive (+-10 mV) is
balanced by a leak of a fraction of a microamp.

**Fix.** Output side 2u/1u against 32u/1u (1:16, reference in weak inversion), x16 mirror (40 uA, twice the
20 uA stage-1 imbalance). At full drive (+-100 mV in) the output stops 78 mV above VTH and 120 (ff_hot) to
140 mV (ss_cold) below VTL, inside the comparators' +-0.15 V range.

**Still weak.** The knee is soft: with 2 mV of open-loop input the output sits 73 mV below VTH, so near
VTH - 70 mV the clamp leaks about 0.4 uA into D1, about 2 mV at the OTA input. At M = 0.7 the output stays
about 100 mV inside VTH; the `static` and `agree` benches must show whether the leak matters.

Runs: open-loop sweeps of the OTA cell at ss_cold and ff_hot in the development folder of the first cut
(commit f29bd0f), not kept.

**Replaced.** The review of the first cut measured this clamp pushing 0.13 uA into D1 at VOP = 1.60 V and
2.6 uA at VTH (ss_cold): an input-referred error at the signal's peaks. The OTA's clamps are now a dead-zone
design (`ota-clamp-dead-zone.md`).
