# ota: a clamp that leaked into the signal range (FC3), and its dead-zone repair

**Seen (review of the first cut):** the OTA's output clamp, meant to act beyond VTH, pushed 0.13 uA into the
first stage's output D1 at VOP = 1.60 V and 2.6 uA at VOP = VTH at ss_cold. VOP sits near VTH at the peaks of
a full-scale signal, so that current is an input-referred error at the peaks only: it compresses them and
makes odd harmonics that the loop does not remove.

**Cause:** each clamp was a differential pair comparing the output with VTH (VTL), with a 1:16 size ratio for
offset, mirrored x16 into D1. A pair in weak inversion splits its tail as 1 / (1 + exp(-dV / n Ut)): with the
output at VTH, the 1:16 offset still leaves 1/17 of the tail in the output side, and the mirror multiplies
it. No size ratio gives both 10 nA at VTH and tens of uA 0.1-0.2 V beyond it.

**Fix:** a dead zone in current. Per direction one three-input pair (OUTP, OUTN against VTH; PMOS against VTL
for the low side) shares a 10 uA tail; each output's side feeds a node that a bleed source supplies with
7.5 uA (0.75 of the tail) before the mirror diode takes anything. At VOP = VTH that side draws half the tail,
5 uA, which the bleed covers in full: the mirror diode sits at about 0.1 V and its x16 mirror gives pA. Only
when the output passes VTH by about 40 mV does the side draw more than the bleed, and beyond about 150 mV
the whole 2.5 uA excess (x16: 40 uA, twice the stage-1 imbalance) pushes into D1. The reference and bleed
currents come from the OTA's own bias lines (VBN and VBPL), so their ratio holds over corners.

**Result (`ota` bench, schematic, this commit):** clamp_leak_na (the largest current of the four clamp
mirrors into D1A/D1B, with VOP at VTH and VON at VTL, then the reverse) 0.003 / 0.00001 / 0.50 nA at
tt / ss_cold / ff_hot against at most 10 nA. With an input asking for twice the full-scale output the clamps
hold VOP 85-102 mV above VTH and VON 138-147 mV below VTL, inside the comparators' range (VTL - 0.15 V ..
VTH + 0.15 V). The overload bench (recovery within 20 us) is not built yet.
