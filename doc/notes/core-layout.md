# The core as drawn: floorplan, matching, extraction

`core` (the loop-filter `ota` and the two `pwmcmp`) is drawn by one Magic Tcl script, `layout/core.tcl`
(`make layout`: build/layout/core.mag with its cells, and build/layout/core.gds, which signoff judges). The
devices come from the kit's Magic generators (sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim); every placement
and every wire is drawn by the script. Picture: doc/core-layout.png (`make plot`). Configuration:
signoff/core.toml. Figures below are from commit 09ba75f unless said otherwise.

## Floorplan and why

- The OTA in the middle, about the core's vertical axis; comparator A to its left and comparator B to its
  right, 20 um clear of it. The comparator is drawn once as a cell (`cmp`) and placed twice, B flipped, so
  the two legs are mirror images to the last via: their extracted nets are equal to the 0.1 fF (DA 46.6,
  DB 46.7, Y 12.5, TAIL 111.5 fF in both), and PWMA/PWMB, IB_CMPA/IB_CMPB carry the same wire (27.5/27.6,
  77.8/77.9 fF). Their A-B delay and offset mismatch get nothing systematic from the drawing.
- Each block is a stack of device rows with a wiring channel below each row. Every device has its own guard
  ring (wells and substrate tied inside; the bulk tied through a stack at the ring's foot). Below the ring its
  drain and source fingers and its gate are strapped on Metal3, each strap only as long as its fingers and
  riser need; each terminal drops on a short Metal4 riser
  to a Metal3 track of its net in the channel. A net in several channels drops onto a Metal5 column set at the
  middle of its risers; the OTA's paired nets (D1A/D1B, OUTP/OUTN, INP/INN, NHA/NHB, NLA/NLB, ZA/ZB) get
  columns that are mirror images about the axis. The high-impedance and signal nets (Y, PA, DA, DB, OUT, D1A,
  D1B, OUTP, OUTN, INP, INN, ...) take the tracks nearest the row, where no other riser crosses them.
- The ports run on Metal4 trunks along the top, each only as long as its risers, labelled at its left end.
- The Miller and sense capacitors are the OTA's top row, 8 um apart; the port columns pass between them.
- Fingers stay within 10 um (12.5 um for the comparator's pair), so rows and risers stay short: the
  schematic's single-gate devices wider than that (MKC, M2A/B, MHR, MHOA/B, MHT, MLR, MLOA/B, the stage-1
  loads) are drawn as 2 or 4 fingers of the same total W and L, which LVS merges. With an even number of
  fingers the drains are the inner stripes (smaller junction on the high-impedance side).
- Long rppd are straight series segments of at most 37 um (RSA/RSB 11 x 35 um, RKC 20 x 31 um, RB 5 x 36.72 um).

## What is matched and how

- OTA input pair: ABBA over BAAB in two rows, each unit of the schematic (MPA1-4, MPB1-4) one device, a
  dummy at each row end; the B half of each row drawn as the mirror image of the A half.
- OTA stage-1 loads: FA CB FB CA between dummies, so that each side's sum (fixed half plus CMFB half, same
  size and current) has the same centroid; the B side mirrored. Tail MT (8 fingers) between two dummies.
- Comparator input pair: ABBA with a dummy at each end, the B half mirrored; tail MT between dummies; the
  second-stage pair M2A/M2B and the mirror MP2A/MP2B drawn as mirror pairs side by side.
- Dummies have drain, gate, source and bulk on the supply, and signoff drops them.

## Area and wiring

- core.area_um2 = 1.1496e+05 (412 x 279 um).
- core.wiring_fF = 2669 fF, most of it on AVSS and AVDD. Each net's total wiring capacitance (to the
  substrate and to every other net), against the wire loads the schematics carried before (deleted now):

| net | drawn, fF | was estimated, fF |
|---|---|---|
| OUTP / OUTN | 131.0 / 139.1 | 20 / 20 |
| INP / INN | 85.9 / 76.5 | 10 / 10 |
| ota D1A / D1B | 56.8 / 58.9 | 5 / 5 |
| ota TAIL | 96.0 | 10 |
| TRI | 139.1 | - |
| cmp DA / DB (each comparator) | 46.6 / 46.7 | 15 / 15 |
| cmp TAIL | 111.5 | 20 |
| cmp Y / PA / T2 | 12.5 / 10.1 / 23.0 | 5 / 3 / 3 |
| PWMA / PWMB | 27.5 / 27.6 | 10 |

## Sign-off as printed

`signoff run signoff/core.toml` at commit 09ba75f:

    PASS  pex          1 of 1 items passed, 3 s
    PASS  lvs          1 of 1 items passed, 3 s
    PASS  drc          1 of 1 items passed, 7 s
    PASS  spec         2 of 2 items passed, 49 s
    PASS  faults       1 of 1 items passed, 7 s
    figures: core.area_um2=1.1496e+05
    SIGNOFF PASS core: 5 passed; not applicable: lock, lef, rebuilt, goals

The fault (tests/faults/core_quad_drain_swap.patch: one INN unit of the quad drains into D1A) is caught by lvs:
"sg13_hv_pmos: 44 in the layout, 43 in the schematic (parallel ones as one); in the layout, port INN also has
1 sg13_hv_pmos gate; ...".

## The OTA, extracted against schematic

Bench ota_core (benches/ota_core.sp: the `ota` bench's three AC runs without its clamp figures, which probe
devices by name). Extracted: `signoff sim signoff/core.toml ota_core --corner C` at commit 09ba75f; schematic:
the same with `--schematic` at commit 5b7b6f3 (the schematics have not changed since).

| corner | pm_deg ext / sch | ugf_mhz ext / sch | cm_pm_deg ext / sch | a0_db ext / sch |
|---|---|---|---|---|
| tt | 87.39 / 87.68 | 12.79 / 12.91 | 73.64 / 75.01 | 80.97 / 81.00 |
| ss_cold | 92.18 / 91.81 | 12.94 / 12.97 | 75.74 / 77.67 | 80.85 / 80.92 |
| ff_hot | 82.74 / 82.87 | 12.51 / 12.62 | 71.36 / 73.11 | 80.32 / 80.41 |

The row ota_pm_drawn (min 55) holds with 27 deg to spare. At tt the extracted operating point is found only by
ngspice's transient fallback (gmin and source stepping fail at a singular PSP node of MLR); with the bench's
1 F capacitors it is not settled: VCM reads 1.35 V against 1.65 V and the summing nodes 1.33 V against 1.15 V.
The schematic's operating point has both comparators at their balance point, so its supply current is 762 uA
against 537 uA with the comparators resolved. The AC figures agree within 0.5 deg all the same.

## The comparator's delay with its drawn wiring

The comparator's Y node (second-stage output into the output inverter) slews at about 20 uA: each fF on it
costs about 0.18 ns. Drawn, it carries 12.5 fF of wire against the 5 fF estimated. The `pwmcmp` bench of
signoff/atimbre.toml run on the comparator cell alone, extracted by Magic from layout/core.tcl at commit
09ba75f (debug decks, not signoff; the cell's capacitors to the resistors' floating body pieces left out),
against the schematic:

| corner, AVDD | delay_ns drawn / schematic | delay_span_ns | hyst_mv |
|---|---|---|---|
| tt, 2.7 V | 17.39 / 14.64 | 0.16 | 6.93 |
| tt, 3.6 V | 16.40 / 13.75 | 0.14 | 6.78 |
| ss_cold, 2.7 V | 15.47 / 13.08 | 0.18 | 6.38 |
| ss_cold, 3.6 V | 14.58 / 12.27 | 0.12 | 6.40 |
| ff_hot, 2.7 V | 20.13 / 16.88 | 0.18 | 7.52 |
| ff_hot, 3.6 V | 19.02 / 15.87 | 0.24 | 7.07 |

At ff_hot, 2.7 V the drawn comparator misses pwmcmp_delay (max 20 ns) by 0.13 ns; every decision stays right
(wrong_levels 0) and the span and hysteresis rows hold. Cause: the Y node's wiring
and the device overhead of five separately ringed devices on it (M2B, MP2B, MENY, MOP, MON, 2-5 fF each).
What was tried, in layout (Y from the first cut's 42.7 fF): fingers within 10 um (34.4), the second stage and
the output in one row, so that Y stays in one channel (27.6), via1 only at each finger's foot (26.0), the
channels below the rows with the straps next to them (21.5), Y on the track nearest the row (16.7), no gate
contact at the top and inner drains (14.1), straps only as long as needed (12.5). A 2 um track pitch and a
larger gap between channel and row made it worse; devices 2.2 um apart instead of 3 broke NW.f1 and shorted a
bulk tab. Open: a hand-drawn output stage (the five devices in one ring, Y in Metal1), or
more current or a smaller inverter in the comparator's second stage.

## Failures met on the way, and their fixes

- Magic's IHP output style writes no EXTBlock (111/0) over rppd, and without it an rppd extracts as bare poly:
  every sense resistor shorted OUTP to OUTN. Fix: layout/extblock.py adds EXTBlock 0.18 um around each rppd's
  poly in the GDS Magic writes (build/layout/core.gds, the view signoff reads).
- The generator's own via1/Metal2 on fingers and gates stand 0.15 um apart (M2.b, 390 errors): fingers and
  gate are taken out by the script, Metal2 only below the device.
- With no contact at a gate's end the generator puts the ring 0.22 um from it (pSD.i1, pSD.j1 ask 0.4): the
  ring is held 0.62 um off (set_y_to_guard).
- The cap_cmim cells are written in 10 nm units, the MOS cells in 5 nm: the script reads each cell's scale.
- rppd segments of 38.5 um extract as 38 um: segments stay under 37 um.
- `box values` works in microns after the kit's rc file: the script sets internal units before each use
  (the first GDS was 1.6 GB).

## The extraction in the whole-circuit runs: fingers merged (layout/reduce.py)

**Seen:** with the core listed with its layout in `signoff/atimbre.toml`, `make cost` at tt (commit 6029532 with the
T network of 1d09762) read 9.62 s of CPU per simulated us against 4.39 on the schematic: 382 PSP instances,
2.06 ms per Newton iteration, the same 1511 points per carrier cycle. Magic extracts each finger of a
multi-finger transistor, and each dummy, as a device: the core's 91 transistors became 258 PSP instances, and
a PSP instance costs the same at every iteration whatever its width.

**Fix:** `make reduced` takes Magic's extraction (`signoff extract layout/extract.toml core`) and merges each
transistor's fingers back into one device (same model, length, gate and bulk, the same drain-source pair in
either order: widths summed, ng the finger count, each side's junction areas and perimeters summed on that
side), and drops the 22 dummies whose four terminals are one net. Every capacitor (1210) and resistor segment
stays as Magic extracted it. signoff judges it as the core's extraction (`extracted` in both configurations):
it matched the schematic, and `signoff run signoff/core.toml` ended SIGNOFF PASS with both faults caught
(the quad's drain slip by LVS, the Miller capacitors a decade small by ota_pm_drawn). 258 transistors became
81: parallel schematic devices with the same nets (the OTA's four input units a side, the comparator's two)
merge too, into one device of their total area, whose mismatch draw then has the sigma of that area; the
gradients that the common-centroid quad cancels are in no model either way. `make cost` at tt: 5.14 s per us,
205 PSP, 1.11 ms per iteration, 1505 points per cycle; the rest of the rise over 4.39 is the extracted
capacitors and the resistors' 80 segments.

**Benches on the drawn core:** `ota` (its three AC runs; the circuit around it is `benches/ota_fixture.spice`,
shared with `clamp`), `pwmcmp` and `carrier` instantiate `core` (the comparators' bench with the OTA unbiased
and its outputs driven), so they simulate the extraction. `clamp` reads the clamp mirrors' device currents and
so runs the schematic OTA; the extraction adds capacitance only, so at DC the drawn core is that circuit.
Extracted (Magic's full extraction, before the reduction; signoff sim, commit 6029532): ota_pm 87.49 deg at tt, 82.74 at ff_hot, 91.79
at ss_cold; pwmcmp delay at most 17.42 ns (ff_hot, 2.7 V; both comparators, driven stiffly: the figure of
20.13 ns above drove the comparator through 1 kohm from a lone extracted comparator), span at most 0.20 ns,
hysteresis 6.13-7.38 mV, no wrong decision; carrier_slope at ss_cold 0.60 % at worst.
