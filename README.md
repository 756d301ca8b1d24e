# Atimbre

Atimbre is a filterless, closed-loop, naturally sampled PWM class-D earpiece driver on IHP SG13G2, delivered
as a hard macro for the audio path of a battery-powered chip. Its core is sg13_hv MOS on one 2.7-3.6 V
battery supply (AVDD and PVDD), -20 to 85 C, driving a 32 ohm receiver in series with 30 uH, bridge-tied,
with no output filter. A wake-up sequencer in sg13g2_stdcell logic on the chip's 1.2 V domain (DVDD)
starts it without a pop.

The design aims at THD at 6 kHz under 0.05 % by the double-Fourier analysis of natural sampling (Shu and
Chang, "THD of closed-loop analog PWM class-D amplifiers", IEEE TCAS-I, 2008, eq. 3b, 8 and 9): a 1 MHz
carrier, one OTA with a C-R-C T network (two integrations and a zero near 76 kHz: high loop gain at 3 f_in,
low at fc) and BD modulation, both legs switching in phase at idle.

Every block exists as transistors and every transistor row runs at its corners: the OTA and both PWM
comparators are drawn as one core in Magic (DRC clean, LVS matched) and every bench that holds them
simulates its extraction; the other blocks (bias, carrier, T network, drivers, bridge legs with their gate
buses, level shifters, `dvddok`, decoupling) are xschem schematics, not yet drawn. A real-number model of the
loop (`model/loop.sv`, `doc/model.md`) carries the THD row from block benches at each corner, and is held
against the transistors' THD, read the same way, at each corner; the sequencer has a self-checking bench
around that model and goes through the kit's stock OpenROAD flow. What you get as a user is in the
datasheet, `doc/datasheet.md`. `signoff/pending` lists every row and part that is not met or not built,
with its reason.

## Block diagram

```
            AVDD/AVSS                                              PVDD/PGND
 INP ---+                                                      +--------------+
        |  tnet: Rin 100k, Rfb 200k,       core                |  driver A    |   bridge   OUTA
 INN ---+  C1 - X - C2 (42 pF), Rx 25k  +-----------+   PWMA   |  (dead time, |  one       ---+
        |  SUMP/SUMN -----------------> | ota       | -------> |  HOLD)       |  hbleg        |  32 ohm
        |          ^                    | (CMFB,RST,|   PWMB   |  driver B    |  per leg      |  + 30 uH
        |          | OUTA/OUTB (Rfb)    |  clamp)   | -------> |              |            ---+
        |          +--------------------| pwmcmp x2 |          +--------------+            OUTB
        |                               +-----------+
        |     bias (beta multiplier, VCM)     ^ TRI (AVDD/4..AVDD/2), VTH/VTL, VCMO (3/8 AVDD, the OTA's CM)
        |     carrier (0.96 MHz triangle) ----+---- CLK -> lvldn -> CLKD
        |
 EN, RSTN (DVDD) -> wakeseq (RTL, d_cosim) -> BIAS_EN, INT_RST, HOLD -> lvlup x3 (safe while DVDD is absent:
                                    ^                                   dvddok) -> bias EN, OTA RST, drivers' HOLD
                                    +-- CLKD                  READY <- wakeseq
```

Leaf cells are xschem schematics in `xschem/` (bias, carrier, ota, tnet, pwmcmp, driver, hbleg, dvddok,
lvlup, lvldn, decap), each device's size with its reason beside it. The levels above are hand-written SPICE
in `spice/` (`core` = ota + two pwmcmp, `bridge`, `analog`, `atimbre` = `analog` + the sequencer through
ngspice's d_cosim). The sequencer is `rtl/wakeseq.sv`. Benches are plain ngspice decks in `benches/`;
measurements that ngspice cannot make are the Python package `atimbre/`, tested in `tests/`. `core` is drawn
in Magic by `layout/core.tcl` (`make layout`, picture `doc/core-layout.png` by `make plot`), signed off by
`signoff/core.toml` (DRC, LVS, extraction, the OTA's phase margin on the extracted core and two planted
faults; `doc/notes/core-layout.md`). Every bench that instantiates `core` simulates its extraction (capacitance
only), with each transistor's fingers merged back into one device by `layout/reduce.py` (`make reduced`).

**Port requirement:** the inputs INP and INN sit at a common mode of 0.9 V +- 0.1 V (the OTA's input range with
the carrier ripple on SUM; rows `input_cm_gain` and `input_cm_stable` at ss_cold).

## Results

From `signoff run signoff/atimbre.toml` in the run of the test command (`.ci/run`, which calls `make test`) on
commit 7944578 in a fresh clone with an empty HOME, 24 December 2026, copied from its
`build/signoff/atimbre/spec/table.md`. That run ended SIGNOFF OPEN for `signoff/atimbre.toml` (spec 36 of 37
items, carrier_slope missed and in `signoff/pending`; the three planted faults caught) and SIGNOFF PASS for
`signoff/core.toml`. The whole test command took 103.6 minutes on 8 cores and 670 CPU minutes (user and
system), against CI's 45 minutes and 200 CPU minutes: `signoff/pending` whole_circuit_speed and
`doc/notes/ci-time-with-the-model.md`.

Where the figures come from: every bench that instantiates the core (the OTA and both PWM comparators) ran
its extraction from the drawn layout (capacitance only, fingers merged: `layout/reduce.py`), whatever the
Status column's wording ("on the schematic" there means that some cell of the run is a schematic): `ota`,
`carrier`, `pwmcmp`, the block benches inside `model` and `agree`, and every whole-circuit bench (`wakeup`,
`static`, `tone`, `idle`, `powerdown`, `offset`, `overload`, the transistor half of `agree`); the offset and
pop rows are the 30-sample mismatch run on that extraction. The other blocks (bias, carrier, T network,
drivers, bridge legs, level shifters, `dvddok`, decoupling) are schematics, and `bias`, `lvl`, `clamp` and
`driver` are schematic figures. Every whole-circuit bench joins die PGND and die AVSS through 20 ohm of
substrate (`doc/notes/substrate-pgnd-avss.md`). `thd_6k` comes from the real-number loop model
(`doc/model.md`), its parameters from those block benches at each corner; `model_agreement` compares the
model with the transistors. The sequencer's rows are from Icarus (`seq_bench`, `seq_reset`) and the OpenROAD
flow (`seq_flow`). Rows that are missed stand in `signoff/pending` with their reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 6 kHz, M = 0.7, into 32 ohm + 30 uH (real-number model, block parameters from the same corner) | at most 0.05 | 0.031284 | % | ss_cold | 0.021013 | 0.031284 | met on the schematic |
| carrier frequency, transistors, at each corner at both supply and temperature ends | at least 0.75, at most 1.25 | 0.79159 | MHz | ss_cold temp=85 vdd=3.6 | 0.79159 | 1.1822 | met on the schematic |
| loop-filter OTA differential phase margin with its feedback network and comparator loads | at least 55 | 83.261 | deg | ff_hot | 83.261 | 92.246 | met on the schematic |
| enable to regulated switching, transistors with the sequencer in the run | at most 50 | 23.35 | us | ss_cold | 16.018 | 23.35 | met on the schematic |
| largest carrier-averaged differential output during wake-up | at most 30 | 0.13234 | mV | ss_cold | 0.10409 | 0.13234 | met on the schematic |
| differential output offset, untrimmed, mean +- 3 sigma of a fixed-seed mismatch run | at least -15, at most 15 | -9.1093 | mV | ss_cold, 3sigma of 30 samples | -9.1093 | 8.2368 | met on the schematic |
| bridge efficiency P(load)/P(PVDD) at static M = 0.7 into 32 ohm + 30 uH, each corner at both temperature ends | at least 80 | 91.071 | % | ss_cold temp=85 | 91.071 | 95.053 | met on the schematic |
| AVDD + PVDD current with no signal, switching at idle | at most 3 | 0.92515 | mA | tt | 0.92515 | 0.92515 | met on the schematic |
| AVDD + PVDD current with EN low | at most 1 | 0.31054 | uA | ff_hot | 0.31054 | 0.31054 | met on the schematic (stretch) |
| model against extracted transistors: differential duty cycle (leg A minus leg B) at static M = 0.7, over 100 carrier cycles | at most 0.005 | 0.00077135 |  | ss_cold | 0.00041224 | 0.00077135 | met on the schematic |
| closed-loop gain error at 6 kHz, M = 0.7, against 20 log(Rfb/Rin) | at most 0.5 | 0.0068026 | dB | tt | 0.0068026 | 0.0068026 | met on the schematic |
| carrier-averaged output against (Rfb/Rin) x input at static M = 0.7 | at most 2 | 0.32522 | % | ss_cold temp=85 | 0.30878 | 0.32522 | met on the schematic |
| OTA common-mode feedback loop phase margin | at least 45 | 69.917 | deg | ff_hot | 69.917 | 74.398 | met on the schematic |
| carrier cycles, of 50 at static M = 0.7, with an extra edge or a differential duty cycle off the mean by more than 0.01 | at most 0 | 0 |  | tt temp=-20 | 0 | 0 | met on the schematic |
| beta multiplier: EN to 90 % of its final current, from all nodes at 0 V | at most 10 | 0.13122 | us | ss_cold | 0.091976 | 0.13122 | met on the schematic |
| self-checking bench of the sequencer around the loop model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs that are x or z after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed sequencer over the slow and fast corners | at least 0 | 78.932 | ns | tt | 78.932 | 78.932 | met |
| worst hold slack of the routed sequencer over the slow and fast corners | at least 0 | 0.126 | ns | tt | 0.126 | 0.126 | met |
| detailed-route DRC violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| THD at 6 kHz, M = 0.7, transistors: carrier-averaged output over one period, harmonics 2-7, at every corner; the model's thd_6k at the same corner is printed beside it (make test) | at most 0.05 | 0.03886 | % | ss_cold | 0.0274 | 0.03886 | met on the schematic |
| largest carrier-averaged differential output from EN through release, each mismatch sample | at most 30 | 10.616 | mV | ss_cold sample 25 | 0.97016 | 10.616 | met on the schematic |
| dc_gain at the ends of the input common-mode range | at most 2 | 0.3205 | % | ss_cold vcm_in=1.0 | 0.32049 | 0.3205 | met on the schematic |
| pwm_stable at the ends of the input common-mode range | at most 0 | 0 |  | ss_cold vcm_in=0.8 | 0 | 0 | met on the schematic |
| M = 1.3 for 40 us, then M = 0.7: input's return to the first of the regulated cycles that last to the end (DR10) | at most 20 | 11.804 | us | ss_cold | 8.5036 | 11.804 | met on the schematic |
| unstable cycles (as pwm_stable) over the last 50 cycles after an overload of 40 us at M = 1.3 (DR10) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| OTA output clamp current into the first stage with VOP at VTH and VON at VTL (and the reverse) | at most 10 | 0.4673 | nA | ff_hot | 9.419e-06 | 0.4673 | met on the schematic |
| triangle slope over each tenth of its swing against its mean, both comparators on TRI at the M = 0.7 levels, at both supply and temperature ends | at most 1 | 1.1785 | % | ff_hot temp=85 vdd=2.7 | 0.23271 | 1.1785 | missed on the schematic |
| PWM comparator delay, worst of rise and fall over the triangle's span | at most 20 | 17.417 | ns | ff_hot vdd=2.7 | 12.591 | 17.417 | met on the schematic |
| PWM comparator delay variation over VTL - 0.15 V .. VTH + 0.15 V | at most 1 | 0.205 | ns | ff_hot vdd=3.6 | 0.072 | 0.205 | met on the schematic |
| PWM comparator hysteresis | at least 5, at most 10 | 6.1285 | mV | ss_cold vdd=2.7 | 6.1285 | 7.3786 | met on the schematic |
| input levels, from the clamp below VTL to the clamp above VTH, at which the comparator decides wrongly | at most 0 | 0 |  | tt vdd=2.7 | 0 | 0 | met on the schematic |
| least gate non-overlap of each leg at its far fingers (outgoing FET's far fingers off to incoming FET's near end on), both legs and edges, idle and M = 0.7, each driver fed by the pwmcmp cell's own output stage (DC2; margin: doc/notes/driver-far-fingers.md) | at least 0.2 | 0.30735 | ns | ff_hot vdd=3.6 | 0.30735 | 0.88552 | met on the schematic |
| largest gate handover across the bus (outgoing FET's near end off to incoming FET's far fingers on), both legs and edges, idle and M = 0.7: the THD budget's 2 ns | at most 2 | 1.3154 | ns | ss_cold vdd=2.7 | 0.52088 | 1.3154 | met on the schematic |
| charge through both FETs of a leg at an edge: integral of the smaller forward current, largest of eight edges (DC2) | at most 0.5 | 0.070581 | pC | ff_hot vdd=3.6 | 1.1911e-07 | 0.070581 | met on the schematic |
| level shifters and dvddok: unsafe outputs while DVDD is absent, and shifter edges slower than 50 ns | at most 0 | 0 |  | tt vdd=2.7 | 0 | 0 | met on the schematic |
| the corner's DVDD less the DVDD at which dvddok's OK rises, DVDD swept at DC, at both supply ends (DC5) | at least 100 | 138.49 | mV | ss_cold vdd=3.6 | 138.49 | 667.24 | met on the schematic |
| dvddok's AVDD current, the larger of DVDD absent (0 V) and DVDD at the corner's level, at both supply ends (DC5) | at most 200 | 112.73 | nA | ss_cold vdd=3.6 | 17.067 | 112.73 | met on the schematic |

Beside it, printed by `make test` after `signoff run` (`atimbre/compare.py`): THD at 6 kHz, M = 0.7, model
against transistors: tt 0.0264 % against 0.0361 % (-2.7 dB), ss_cold 0.0313 % against 0.0389 % (-1.9 dB),
ff_hot 0.0210 % against 0.0274 % (-2.3 dB), each within 3 dB (`doc/model.md`). The eq. 9 cases are printed by
the `model` bench at tt (its command log): all twelve miss, each listed in `doc/model.md`.
`wakeup` runs without mismatch, so its pop comes only from the drawn core's small asymmetries of wiring; the
pop from offsets is `offset_pop`. The `driver` bench runs at every corner and supply end for its rows (non-overlap at the far fingers,
dead time, shoot-through charge); `model` and `agree` run it again at each corner for the model's parameters.

## Commands

On a fresh machine with the tools below:

    make main     # the whole circuit at tt: wake-up, static M = 0.7, the 6 kHz tone, idle; prints each figure
                  # (signoff sim on the sign-off configuration, one bench after another)
    make test     # builds everything from source, runs pytest and signoff run on each configuration in
                  # signoff/, and prints signoff/pending

`.ci/run` installs what the tests use and calls `make test`; after `signoff run`, `make test` prints the
model's THD against the transistors' at each corner where both were measured (`atimbre/compare.py`; a
difference over 3 dB is a listed miss, which gates nothing). `make cost` prints what a whole-circuit run
costs at tt (CPU s per simulated us, points per carrier cycle, PSP count; `doc/notes/whole-circuit-speed.md`).
`make crossings` (outside CI) runs each block's shortest bench and `idle` at five crossed corners
(`benches/crossings.toml`; results in `doc/notes/crossings.md`). `make layout` draws the core, `make reduced`
writes its reduced extraction, `make plot` its picture, `make curves` (outside CI) the datasheet's curves.

The loop model runs under signoff as two command benches at each corner: `model` (`python3 -m
atimbre.model model`: the block benches, then 20 periods of 6 kHz at M = 0.7, THD; at tt also the eq. 9
cases) and `agree` (the whole circuit at static M = 0.7 against the model over 100 carrier cycles).
`seq_bench` runs the sequencer around the model in Icarus (`benches/seq_bench_tb.sv`); `seq_flow` runs
`flow/seq_flow.sh`, the kit's stock OpenROAD flow on `rtl/wakeseq.sv` at the slow and fast Liberty corners
with a 5 % derate.

## Tools

The project needs `signoff`, the sign-off command of this workplace, on PATH. `signoff run
signoff/atimbre.toml` judges every row of the locked limits (`signoff/atimbre.limits.toml`, an unchanged
copy of the specification's lock) with the benches, cells and faults of `signoff/atimbre.toml`. Its last
line is SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR; only SIGNOFF PASS is signed off. OPEN means that all
that failed stands in `signoff/pending`. `signoff run signoff/core.toml` judges the drawn core: DRC, LVS,
its extraction and one row on it alone.

Also used: ngspice (45), xschem, Icarus Verilog, Magic, Python 3 with NumPy, pytest and KLayout's Python
module (`klayout`, for the GDS's EXTBlock and the layout picture), Yosys and OpenROAD with
OpenROAD-flow-scripts at $FLOW_HOME (the sequencer's flow), matplotlib for `make curves` only, and the IHP
SG13G2 kit under $PDK_ROOT (default /opt/pdk).

## Documents

- `doc/datasheet.md`: the user's guide: pins, characteristics at each corner with their runs, wake-up and
  power-down, curves.
- `doc/model.md`: the loop model, its parameters and their benches, what it leaves out, and its comparisons
  with eq. 9 and with the transistors.

- `doc/design_review.rst`: every review finding (DR1-DR12, R2-1 to R2-4, FC1-FC12, AR1-AR5) with the test or
  run that shows it and its state.
- `doc/notes/`: one note per design failure met, with its cause and fix.
