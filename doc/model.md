# The loop model

`model/loop.sv` is a real-number SystemVerilog model of Atimbre's loop, run in Icarus Verilog. It carries
the THD row (`thd_6k`): a transistor transient cannot run 20 periods of 6 kHz at carrier resolution inside
CI, the model runs them in a few CPU-minutes. Its equations are in the header of `model/loop.sv`; this page
says where each of its numbers comes from, how it is run and checked, and what it leaves out.

## How it is run

`python3 -m atimbre.model model` (the `model` bench of `signoff/atimbre.toml`, every corner) and
`python3 -m atimbre.model agree` (the `agree` bench, every corner) first run the block benches below at the
corner, on the netlists that signoff supplies (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`: the core is the drawn
core's reduced extraction, the rest schematics), write the parameter file (`loop.params` in the run folder,
one `name value` line each, SI units), build the model with iverilog and run it. A failed simulation, a
figure a bench did not print, a parameter file short of a value or with an unknown name, and a garbled or
short record each end the bench with a non-zero exit; nothing takes a default.

- `model`: M = 0.7 at 6 kHz, 40 us to settle, then 20 periods; one record line a carrier cycle (its mean
  differential output and each leg's duty); THD from the carrier-averaged output, harmonics 2-7, by least
  squares on the cycles' mid-times (`atimbre/measure.py`, tested in `tests/test_measure.py` and
  `tests/test_model.py`). At tt it also runs the closed-form comparison below.
- `agree`: the transistors (the whole circuit at static M = 0.7, `benches/agree.sp`, released at 10 us) over
  100 carrier cycles from release + 15 us, and the model at the same corner over 100 cycles after its 40 us
  of settling: `duty_err` is the magnitude of the difference of the differential duty (dA - dB), with each
  leg's error beside it.

The model's step is at most 10 ns and never more than 1/(2 pi GBW) of the OTA, the fastest state (the
common-mode loop's 1/w_cm is some 70 ns; the output resistance adds no state: the current through C2 is
solved with it at each evaluation); the step is also split at every corner of the triangle table and at both
ends of every leg's edge. At tt, THD over 4 periods read 0.02682 %, 0.02680 % and 0.02675 % at steps of 2, 4
and 10 ns (model of commit 4723e8b on the tt parameters of its `model` bench): the step moves it by 0.3 %
(before the output resistance and the common mode: 0.07089 %, 0.07082 %, 0.07055 %, commit dfa9de8 before
the slope term, 0.5 %). The 20 periods take about 130 s of one core at tt on a 10 ns step (82 s before the
output resistance and the common mode), the twelve eq. 9 cases at tt about 4 minutes more (`model` bench at
tt, commits 4723e8b and ebc80a3).

## Its parameters and their benches

| parameter | meaning | bench: figure |
|---|---|---|
| r_in, r_fb, c1, c2, r_x | the T network per side (r_in with the source's 1 kohm) | passives: r_in_kohm, r_fb_kohm, c1_pf, c2_pf, r_x_kohm (AC, each node held) |
| a0, p1, p2 | OTA DC gain and poles | ota: a0_db, gbw_mhz, pm_deg (p2 fitted so that the model's loop, broken as the bench breaks it, has the bench's margin; 0 where that pole lies beyond what the step resolves) |
| vocm | OTA output common mode | ota: vocm, referred to the carrier's VCMO (carrier: vcmo_ratio) |
| r_o | each OTA output's resistance, through which the current the T network draws steps that output at once (the second stage, above the loops' reach) | ota: zo_ohm, the largest magnitude of each output's impedance to a common-mode current (1 A into each output, in phase, the T network on them) |
| w_cm | unity-gain frequency of the OTA's common-mode loop (CMFB), which pulls the outputs' common mode back | ota: cm_ugf_mhz |
| tri_t, tri_v, t_start | the triangle over one period, from its valley (41 points: the crossing times of 20 levels each way), and its start after EN | carrier: carrier.raw, osc_start_us |
| lvl0-4, dar/daf/dbr/dbf0-4 | each comparator's rise and fall delay at 10-90 % of the swing | pwmcmp: delay_atNN_rise_ns, delay_atNN_fall_ns, delay_b_at... |
| ds_r, ds_f | delay added when the slope at the comparator's input is 3/4 of the triangle's | pwmcmp: delay_slope75_rise_ns, delay_slope75_fall_ns against delay_at50_* |
| hyst, trip_a, trip_b | hysteresis and offset of each comparator | pwmcmp: hyst_mv, hyst_b_mv, trip_mv, trip_b_mv |
| d_r_hard, d_r_soft, d_r_idle, d_f_hard, d_f_soft, d_f_idle, i_ref | each leg edge's delay from the comparator's output, with the load current against it (dead time and the other FET's turn-on), with it (the current swings the node), and with none | driver: delay_rise_ns, delay_b_rise_ns, delay_idle_rise_ns, delay_b_fall_ns, delay_fall_ns, delay_idle_fall_ns, iload_ma |
| c_out | a leg's output node with both FETs off | passives: c_out_pf |
| t_edge, r_p, r_n | edge time, switch resistances (with the package's 50 mohm) | driver: rise_m7_ns, fall_m7_ns, rp_ohm, rn_ohm |
| r_load, l_load | the receiver | 32 ohm, 30 uH |

`tests/cases/loop_tt.params` is the file the `model` bench wrote at tt, copied for `seq_bench`.

## What it leaves out

- Rfb's distributed capacitance: the passives bench reads the lag of the current Rfb delivers into the
  summing node from its phase at 1 MHz, 1.0 ns at tt (0.4 degrees at the carrier). The model first carried
  it as a first-order lag; at a 4 ns step that state was beyond the explicit integrator's reach and the model
  ran away (NaN from 2.5 us; `doc/notes/model-rfb-lag-step.md`). It is printed (`tau_fb_ns`) and left out.
- The OTA's internal poles and zero beyond the step: the model's OTA has one pole wherever the second lies
  beyond 2/h; its loop then reads a margin some 3 degrees above the bench's (91.2 against 87.9 degrees at
  tt, with r_o in it). The wrong-way start of its outputs after a leg's edge, which the first cut of this page
  put down to the Miller zero, is the T network's current through the outputs' resistance, and the model
  carries it (r_o).
- Supply bounce between the legs, comparator kickback into TRI: each was measured on the transistors at
  under 0.02 ns or 1 mV of effect (`doc/notes/driver-cross-shift.md`,
  `doc/notes/tone-thd-zero-crossing-bursts.md`). The common-mode loop was on that list until commit 4723e8b;
  it is not small: each leg's edge steps the outputs' common mode by some 10 mV
  (`doc/notes/model-ota-output-steps.md`), and the model carries it.
- The OTA outputs' capacitance, which takes the output impedance down above some 30 MHz: the model's r_o
  holds to any frequency, so its first 2 ns after an edge are a little sharper than the transistors'.
- The driver's delay between its idle and soft values: the model's soft edge follows C_OUT (PVDD/2) / |i|
  up to the idle delay, a corner at 4-5 mA; the transistors' (the debug deck below) leave the idle delay
  gradually from zero current (at tt, a rise 0.07 ns earlier than idle at 2.9 mA, 0.46 ns at 9.9 mA, where the
  model's is 0 and 0.66 ns), and its rises come 0.4-0.5 ns and its falls 0.1-0.4 ns later than the driver bench's law gives
  at the same current, in both legs alike. In the model alone, the transistors' delays against current from
  that deck in place of the model's law (a what-if, 4 periods at tt, model of 4723e8b): 0.0281 % (H3 0.0140 %,
  H5 0.0228 %, H7 0.0087 %) against 0.0268 % (H3 0.0145 %, H5 0.0217 %, H7 0.0058 %).

## Against the closed form (eq. 9)

Eq. 9 of Shu and Chang ("THD of closed-loop analog PWM class-D amplifiers", IEEE TCAS-I 55(6), 2008, with
eq. 3b for the phase error and eq. 7-8 for the duty-cycle error) is evaluated from the same parameters in
`atimbre/eq9.py` and printed beside the model's THD for each listed case (M 0.3, 0.5, 0.7; 3 and 6 kHz; the
carrier at 1 and 0.3 MHz by scaling the measured triangle's time axis). A case more than 3 dB apart is a
listed miss that gates nothing. Eq. 9 describes the third harmonic that the fed-back carrier makes through
phase and duty error; the model's own third harmonic is near it at 1 MHz, but the model's THD also holds
the fifth and seventh harmonics of the zero-crossing bursts (below), which eq. 9 leaves out, so the cases
miss. The cases at tt (`model` bench at tt, commit 4723e8b; before it, commit 4151fdb):

| M | f_in | carrier | model THD (its H3) | eq. 9 | dB | | 4151fdb: model (H3), dB |
|---|---|---|---|---|---|---|---|
| 0.3 | 3 kHz | 1 MHz | 0.0065 % (0.0060 %) | 0.0014 % | +13.5 | miss | 0.0272 % (0.0129 %), +26.0 |
| 0.5 | 3 kHz | 1 MHz | 0.0072 % (0.0051 %) | 0.0036 % | +6.0 | miss | 0.0196 % (0.0085 %), +14.8 |
| 0.7 | 3 kHz | 1 MHz | 0.0108 % (0.0058 %) | 0.0066 % | +4.2 | miss | 0.0169 % (0.0042 %), +8.1 |
| 0.3 | 6 kHz | 1 MHz | 0.0140 % (0.0112 %) | 0.0038 % | +11.3 | miss | 0.1042 % (0.0423 %), +28.7 |
| 0.5 | 6 kHz | 1 MHz | 0.0176 % (0.0135 %) | 0.0093 % | +5.5 | miss | 0.0715 % (0.0264 %), +17.7 |
| 0.7 | 6 kHz | 1 MHz | 0.0240 % (0.0140 %) | 0.0157 % | +3.7 | miss | 0.0569 % (0.0131 %), +11.2 |
| 0.3 | 3 kHz | 0.3 MHz | 0.1178 % (0.1046 %) | 0.0143 % | +18.3 | miss | 0.1207 % (0.1043 %), +18.5 |
| 0.5 | 3 kHz | 0.3 MHz | 0.1190 % (0.0788 %) | 0.0373 % | +10.1 | miss | 0.1191 % (0.0774 %), +10.1 |
| 0.7 | 3 kHz | 0.3 MHz | 0.1257 % (0.0266 %) | 0.0700 % | +5.1 | miss | 0.1263 % (0.0280 %), +5.1 |
| 0.3 | 6 kHz | 0.3 MHz | 0.2715 % (0.2288 %) | 0.0371 % | +17.3 | miss | 0.3122 % (0.2309 %), +18.5 |
| 0.5 | 6 kHz | 0.3 MHz | 0.2787 % (0.1740 %) | 0.0871 % | +10.1 | miss | 0.2951 % (0.1742 %), +10.6 |
| 0.7 | 6 kHz | 0.3 MHz | 0.2893 % (0.0483 %) | 0.1490 % | +5.8 | miss | 0.2994 % (0.0550 %), +6.1 |

All twelve miss, each above eq. 9. At 1 MHz the model's bursts are a fraction of what they were before the
output resistance and the common mode, and its THD at M = 0.7 is 3.7-4.2 dB above eq. 9; its own third
harmonic is within 3 dB of eq. 9 in four of the six 1 MHz cases (0.0140 % against 0.0157 % at 6 kHz, M = 0.7;
0.0058 % against 0.0066 % at 3 kHz) and above it at M = 0.3, where eq. 9 grows with M and the bursts' share
is largest. At 0.3 MHz the carrier fed back is 3.3 times larger, eq. 9's small-ripple expansion is at the
edge of its range, and the model's figures barely moved.

## Against the transistors

THD at 6 kHz, M = 0.7, the model's 20 periods (`model` bench) against the transistors' one period (`tone`,
the drawn core's extraction):

| corner | model, commit 4723e8b | transistors | dB | model before, commit 4151fdb |
|---|---|---|---|---|
| tt | 0.0268 % (H3 0.0144 %, H5 0.0218 %, H7 0.0059 %) | 0.0368 % (H3 0.0153 %, H5 0.0300 %, H7 0.0148 %) | -2.8 | 0.0589 % (H3 0.0133 %, H5 0.0394 %, H7 0.0417 %), +4.1 |
| ss_cold | 0.0318 % (H3 0.0144 %, H5 0.0276 %, H7 0.0063 %) | 0.0397 % | -1.9 | 0.0642 % (H3 0.0130 %, H5 0.0448 %), +4.2 |
| ff_hot | 0.0212 % (H3 0.0143 %, H5 0.0153 %, H7 0.0034 %) | 0.0279 % | -2.4 | 0.0503 % (H3 0.0127 %, H5 0.0329 %), +5.1 |

The test run of commit 7944578 (`.ci/run` on a fresh clone; the leg's gate bus in two sections, each driver fed by
its comparator's own output stage in the driver bench, 20 ohm of substrate between die PGND and die AVSS):

| corner | model (`model`) | transistors (`tone`) | dB |
|---|---|---|---|
| tt | 0.0264 % (H3 0.0144 %, H5 0.0215 %) | 0.0361 % (H3 0.0149 %, H5 0.0295 %) | -2.7 |
| ss_cold | 0.0313 % (H3 0.0141 %, H5 0.0273 %) | 0.0389 % (H3 0.0183 %, H5 0.0320 %) | -1.9 |
| ff_hot | 0.0210 % (H3 0.0143 %, H5 0.0151 %) | 0.0274 % (H3 0.0113 %, H5 0.0221 %) | -2.3 |

Model: `model` bench at each corner (`signoff sim`); its H7 from the bench's record (`tone.rec`, the same
20 periods). Transistors: `tone` at each corner on commit dfa9de8 (the figures of the drawn core's review);
the harmonics at tt from the `tone` run of commit 5960640 at tt (the same circuit and THD); `make test`
prints the same comparison for its own run (`atimbre/compare.py`). The model's figure is 1.9-2.7 dB under the
transistors' at every corner (4-5 dB over it at commit 4151fdb), and the row `thd_6k` rests on the model's.
The model's and the transistors' THD are both read from carrier-cycle means, so neither bounds the other:
`atimbre/measure.py` fits harmonics 2-7 to one sample a carrier cycle, that cycle's mean, and the output's
sidebands near twice the carrier, which a one-cycle mean does not remove, fold onto the tone's harmonics
when sampled once a cycle. Neither figure is the output's own harmonic content, which no bench here
measures.

Both show the same mechanism: the carrier-averaged output against its fitted sine stays within a millivolt
or two over most of the period and bursts at each zero crossing. Near zero, BD's two legs cross the triangle
a few ns apart; a pulse narrower than the ripple path's delay (comparator 13.5 ns, driver 3 ns, the OTA's
response) ends before the ripple it starts reaches the second comparator, so it does not shorten itself
(`doc/notes/tone-thd-zero-crossing-bursts.md`). What the ripple is, the model had wrong until commit
4723e8b (`doc/notes/model-ota-output-steps.md`): each leg's edge steps its own side's OTA output by some
20 mV within 2 ns and the outputs' common mode by some 10 mV (the current through Rfb, C1 and C2 into the
second stage's output resistance), and the CMFB takes the common mode back over 50-100 ns; the model's OTA
was a voltage source whose outputs moved only as fast as it integrated. Cycle by cycle at tt, from eight
before a rising zero crossing (output minus its fitted sine, mV):
- transistors (`tone` at tt, commit 5960640, its one period): 0.8 1.3 1.9 2.5 2.6 0.8 -4.6 -2.2 7.6 -1.4
  -3.3 0.2 2.1 1.6 0.2 -1.0 -1.9: a one-cycle spike between cycles of the other sign;
- model, commit 4723e8b (its tt parameters, a rising crossing of its run): 0.4 0.7 1.0 1.3 1.3 0.8 -2.5 -8.7
  14.7 -1.0 -4.4 -2.1 1.0 1.8 1.2 0.2 -0.7: the same shape, its spike larger, the slower swing around it
  half the transistors';
- model, commit 4151fdb: -0.4 -0.3 -0.1 0.1 0.4 1.4 3.8 13.7 13.9 3.2 -7.4 -10.1 -8.3 -5.3 -2.6 -0.9 0.0: a
  swing of one sign over three cycles and of the other over five, as a step in the PWM gain that the loop
  then removes.
Split into its parts (the comparators' inputs crossing the triangle, the comparators' delays, the drivers'
delays; the transistors from a debug deck of the `tone` bench at tt, commit 5960640, its input's phase
moved so that a rising zero crossing falls 16 us after the release, run to 31 us), the comparators' part of
the differential width (A's high time minus B's) reads, cycle by cycle through the crossing:
- transistors: +1.1 +1.4 +2.2 +2.0 +0.1 -1.9 -1.9 ns (gaps between the legs' crossings on the falling ramp
  63, 49, 35, 21, 4, -14, -28 ns): it flips within one cycle, where the order of the legs' edges flips, and
  peaks where the first leg's step lands inside the second comparator's decision;
- model, 4723e8b: +1.3 +1.6 +2.4 +1.5 +0.2 -2.2 -1.6 ns (gaps 62, 47, 33, 19, 0, -17, -30 ns): the same;
- model, 4151fdb: +1.6 +1.6 +1.2 +0.0 +0.2 -0.2 -1.2 ns (gaps 63, 48, 32, 15, -2, -17, -31 ns): a flip
  over five cycles, falling towards zero below 40 ns.

What was tried on the model, each at tt (`model` bench, 20 periods unless named):
1. Delays and hysteresis set flat (no dependence on load current), then all path delays at 0.5 ns, then
   also an ideal triangle (4 periods each, commit 4151fdb's model): 0.081 %, 0.074 %, 0.054 %; the burst is
   the loop's, not any one delay's.
2. The OTA's gain-bandwidth halved and made ten times larger (4 periods, 4151fdb): 0.088 % and 0.050 %: a
   faster OTA shrinks the burst but does not remove it.
3. The comparator's delay against the slope at its input (the `pwmcmp` bench at 3/4 of the triangle's slope:
   +1.85 ns, the transistors' comparators slow down as the ripple runs with the triangle, which lengthens
   the second crossing of a wide pulse and so narrows the gain step): 0.0705 % before, 0.0589 % with it
   (commit 4151fdb). Kept: it is measured, and the transistors have it.
4. A design lever tried in the model alone: the ripple's share of the triangle's slope cut by a third (C1 and
   C2 each 1.5 times, Rx two thirds, so the zero stays at 76 kHz and the loop gain falls by a third at every
   frequency above it): 0.0528 % against 0.0590 % over the same 4 periods (4151fdb). The circuit is
   unchanged: the gain is too small for its cost (42 pF more MIM a side, a third less loop gain at 3 f_in).
5. Each OTA output's resistance and the common-mode loop (commit 4723e8b, the `ota` bench's `zo_ohm` and
   `cm_ugf_mhz`; `doc/notes/model-ota-output-steps.md`): 0.0589 % -> 0.0268 % at tt, 0.0642 % -> 0.0318 %
   at ss_cold, 0.0503 % -> 0.0212 % at ff_hot. Kept: measured, and it gives the transistors' burst.
What-ifs on the model of 4723e8b at tt, 4 periods (0.0268 % as it stands), none kept:
- the driver's delays flat at their idle values: 0.0345 % (H3 0.0170 %, H5 0.0271 %, H7 0.0128 %): the
  load current's hold on the edges takes a fifth off the model's THD;
- the transistors' driver delays against load current from the debug deck in place of the model's law:
  0.0281 % (H7 0.0087 %; "What it leaves out");
- 1 ns more on every driver delay, which stands for Rfb's distributed lag (the passives bench's 1.0 ns at
  tt): 0.0278 %;
- the comparator's slope term off: 0.0337 %;
- r_o at 1290 ohm (the largest differential output impedance the `ota` bench's circuit shows, which its
  differential loop and the outputs' capacitance hold down) and at 1810 ohm (+10 %): 0.0315 % and 0.0254 %;
  the CMFB's unity-gain frequency 0.8 and 1.25 times the bench's: 0.0243 % and 0.0313 %. The model's THD moves
  with these two figures: a tenth on either moves it by some 5-8 %. Against the `ota` bench's
  circuit with the 16.8 uA step (`doc/notes/model-ota-output-steps.md`), the model's common mode is within
  1 mV of the transistors' up to 50 ns and decays more slowly after it (2.4 mV against 0.8 mV at 100 ns): the
  transistors' CMFB is not one integrator; with 2.83 MHz in place of 2.27 MHz the model's is nearer at 50-100
  ns and further at 20-30 ns (a measurement of the model, not kept).
What is left between the two figures, 1.9-2.7 dB with the model's under the transistors', H5 and H7 the short
ones (both read from carrier-cycle means, so neither bounds the other): the
slower swing around each spike is half the transistors'; the driver's delay between idle and soft and Rfb's
lag each account for some 0.001 % of it in the what-ifs above, the CMFB's shape beyond one integrator
possibly more. Not yet tried: the comparators' delay when
the other leg's step lands inside their decision (the model reads it through its slope term, a straight line
through one measured point, held within 0.5-3 times the triangle's slope, where the transistors see a step
of 3-20 mV), which a `pwmcmp` figure with a step on the comparator's input during its decision would measure,
and which weighs most at small M (the datasheet's curve: 0.22-0.30 % at M = 0.1, where the legs' edges stay
within some 40 ns of each other over the whole period); the CMFB as the `ota` bench's step shows it, beyond
one integrator; the OTA outputs' capacitance above 30 MHz.
