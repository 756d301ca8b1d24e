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

The model's step is at most 10 ns and never more than 1/(2 pi GBW) of the OTA, the fastest state; the
step is also split at every corner of the triangle table and at both ends of every leg's edge. At tt, THD
over 4 periods read 0.07089 %, 0.07082 % and 0.07055 % at steps of 2, 4 and 10 ns (model of the working tree
of commit dfa9de8 before the slope term below): the step moves it by 0.5 %.

## Its parameters and their benches

| parameter | meaning | bench: figure |
|---|---|---|
| r_in, r_fb, c1, c2, r_x | the T network per side (r_in with the source's 1 kohm) | passives: r_in_kohm, r_fb_kohm, c1_pf, c2_pf, r_x_kohm (AC, each node held) |
| a0, p1, p2 | OTA DC gain and poles | ota: a0_db, gbw_mhz, pm_deg (p2 fitted so that the model's loop, broken as the bench breaks it, has the bench's margin; 0 where that pole lies beyond what the step resolves) |
| vocm | OTA output common mode | ota: vocm, referred to the carrier's VCMO (carrier: vcmo_ratio) |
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
- The OTA's internal poles and zero beyond the step (its Miller zero's wrong-way start): the model's OTA has
  one pole wherever the second lies beyond 2/h; its loop then reads a margin some 3 degrees above the
  bench's (91.1 against 87.9 degrees at tt).
- The common-mode loop, supply bounce between the legs, comparator kickback into TRI: each was measured on
  the transistors at under 0.02 ns or 1 mV of effect (`doc/notes/driver-cross-shift.md`,
  `doc/notes/tone-thd-zero-crossing-bursts.md`).

## Against the closed form (eq. 9)

Eq. 9 of Shu and Chang ("THD of closed-loop analog PWM class-D amplifiers", IEEE TCAS-I 55(6), 2008, with
eq. 3b for the phase error and eq. 7-8 for the duty-cycle error) is evaluated from the same parameters in
`atimbre/eq9.py` and printed beside the model's THD for each listed case (M 0.3, 0.5, 0.7; 3 and 6 kHz; the
carrier at 1 and 0.3 MHz by scaling the measured triangle's time axis). A case more than 3 dB apart is a
listed miss that gates nothing. Eq. 9 describes the third harmonic that the fed-back carrier makes through
phase and duty error; the model's own third harmonic is near it at M = 0.7 and 1 MHz, but the model's THD is led by the fifth and seventh harmonics of the zero-crossing bursts
(below), which eq. 9 leaves out, so most cases miss. The cases at tt (`model` bench at tt, commit 4151fdb below):

| M | f_in | carrier | model THD (its H3) | eq. 9 | dB | |
|---|---|---|---|---|---|---|
| 0.3 | 3 kHz | 1 MHz | 0.0272 % (0.0129 %) | 0.0014 % | +26.0 | miss |
| 0.5 | 3 kHz | 1 MHz | 0.0196 % (0.0085 %) | 0.0036 % | +14.8 | miss |
| 0.7 | 3 kHz | 1 MHz | 0.0169 % (0.0042 %) | 0.0066 % | +8.1 | miss |
| 0.3 | 6 kHz | 1 MHz | 0.1042 % (0.0423 %) | 0.0038 % | +28.7 | miss |
| 0.5 | 6 kHz | 1 MHz | 0.0715 % (0.0264 %) | 0.0093 % | +17.7 | miss |
| 0.7 | 6 kHz | 1 MHz | 0.0569 % (0.0131 %) | 0.0157 % | +11.2 | miss |
| 0.3 | 3 kHz | 0.3 MHz | 0.1207 % (0.1043 %) | 0.0143 % | +18.5 | miss |
| 0.5 | 3 kHz | 0.3 MHz | 0.1191 % (0.0774 %) | 0.0373 % | +10.1 | miss |
| 0.7 | 3 kHz | 0.3 MHz | 0.1263 % (0.0280 %) | 0.0700 % | +5.1 | miss |
| 0.3 | 6 kHz | 0.3 MHz | 0.3122 % (0.2309 %) | 0.0371 % | +18.5 | miss |
| 0.5 | 6 kHz | 0.3 MHz | 0.2951 % (0.1742 %) | 0.0871 % | +10.6 | miss |
| 0.7 | 6 kHz | 0.3 MHz | 0.2994 % (0.0550 %) | 0.1490 % | +6.1 | miss |

All twelve miss, each above eq. 9: the model's THD falls as 1/M and grows with f_in, as a fixed error at each
zero crossing of the output does, where eq. 9 grows with M. At M = 0.7 the model's own third harmonic is
within 3 dB of eq. 9 at 1 MHz (0.0131 % against 0.0157 % at 6 kHz; 0.0042 % against 0.0066 % at 3 kHz is
3.9 dB below) and not at 0.3 MHz, where the carrier fed back is 3.3 times larger and eq. 9's small-ripple
expansion is at the edge of its range.

## Against the transistors

THD at 6 kHz, M = 0.7, the model's 20 periods (`model` bench) against the transistors' one period (`tone`,
the drawn core's extraction):

| corner | model | transistors | dB |
|---|---|---|---|
| tt | 0.0589 % (H3 0.0133 %, H5 0.0394 %) | 0.0368 % | +4.1, miss |
| ss_cold | 0.0642 % (H3 0.0130 %, H5 0.0448 %) | 0.0397 % | +4.2, miss |
| ff_hot | 0.0503 % (H3 0.0127 %, H5 0.0329 %) | 0.0279 % | +5.1, miss |

Model: `model` bench at each corner on commit 4151fdb (`signoff sim`). Transistors: `tone` at each corner on
commit dfa9de8 (the figures of the drawn core's review); `make test` prints the same comparison for its own
run (`atimbre/compare.py`).

Both show the same mechanism: the carrier-averaged output against its fitted sine stays within a fraction of
a millivolt over most of the period and swings in a burst of a few cycles at each zero crossing, H5 the
largest harmonic. Near zero, BD's two legs cross the triangle a few ns apart; a pulse narrower than the
ripple path's delay (comparator 13.5 ns, driver 3 ns, the OTA's response) ends before the ripple it starts
reaches the second comparator, so it does not shorten itself, and the PWM gain steps by the ripple's share
of the triangle's slope (`doc/notes/tone-thd-zero-crossing-bursts.md`). The two differ in the burst's shape. At tt, cycle by cycle from
eight before a rising zero crossing (output minus its fitted sine, mV):
- transistors (`tone` at tt, commit dfa9de8, its one period): 0.8 1.3 1.9 2.5 2.6 0.8 -4.6 -2.2 7.7 -1.4 -3.3
  0.2 2.1 1.6 0.2 -1.0 -1.9: one cycle of 8 mV between cycles of the other sign, the error's sum over the
  burst small; H3 0.0153 %, H5 0.0300 %, H7 0.0148 %;
- model (`model` at tt, commit 4151fdb): -0.4 -0.3 -0.1 0.1 0.4 1.4 3.8 13.7 13.9 3.2 -7.4 -10.1 -8.3 -5.3
  -2.6 -0.9 0.0: a swing of one sign over three cycles and of the other over five, as a step in the PWM gain
  that the loop then removes; H3 0.0133 %, H5 0.0394 %, H7 0.0417 %.
So the transistors' narrow pulses disturb single cycles and the next cycles undo them, where the model's
keep one sign: the model overstates the burst's low harmonics, the transistors' own mechanism at the
crossing (the legs disturbing each other at coincident edges) is not in it.

What was tried on the model, each at tt (`model` bench, 20 periods unless named):
1. Delays and hysteresis set flat (no dependence on load current), then all path delays at 0.5 ns, then
   also an ideal triangle (4 periods each): 0.081 %, 0.074 %, 0.054 %; the burst is the loop's, not any one
   delay's.
2. The OTA's gain-bandwidth halved and made ten times larger (4 periods): 0.088 % and 0.050 %: a faster
   OTA shrinks the burst but does not remove it.
3. The comparator's delay against the slope at its input (the `pwmcmp` bench at 3/4 of the triangle's slope:
   +1.85 ns, the transistors' comparators slow down as the ripple runs with the triangle, which lengthens
   the second crossing of a wide pulse and so narrows the gain step): 0.0705 % before, 0.0589 % with it.
   Kept: it is measured, and the transistors have it.
4. A design lever tried in the model alone: the ripple's share of the triangle's slope cut by a third (C1 and
   C2 each 1.5 times, Rx two thirds, so the zero stays at 76 kHz and the loop gain falls by a third at every
   frequency above it): 0.0528 % against 0.0590 % over the same 4 periods. The circuit is unchanged: the
   gain is too small for its cost (42 pF more MIM a side, a third less loop gain at 3 f_in).
What is left between the two is open: the OTA's internal poles and zero beyond the step, and Rfb's
distributed lag, both left out, would widen the band rather than narrow it; the next candidates are the
comparators' delay against slope beyond the one measured point and the driver's delay against the
comparator's output edge rate.
