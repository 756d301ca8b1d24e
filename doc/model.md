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
of commit dfa9de8 before the slope term below): the step sets it to 0.5 %.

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
phase and duty error; the model's own third harmonic tracks it (0.0170 % against 0.0157 % at M = 0.7,
6 kHz, 1 MHz), but the model's THD is led by the fifth and seventh harmonics of the zero-crossing bursts
(below), which eq. 9 leaves out, so most cases miss. RESULTS_EQ9

## Against the transistors

RESULTS_TONE
