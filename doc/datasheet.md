# Atimbre: filterless class-D earpiece driver, IHP SG13G2

Atimbre drives a 32 ohm earpiece receiver (in series with its 30 uH) straight from your battery, bridge-tied
and with no output filter. It is a hard macro: a naturally sampled, closed-loop PWM amplifier in sg13_hv MOS on
one 2.7-3.6 V supply, with a wake-up sequencer in sg13g2_stdcell logic on your chip's 1.2 V domain that
starts it without a pop. You give it a differential audio input and an enable; it gives you a fixed gain of
2 (6 dB) from INP - INN to OUTA - OUTB, and, when you raise EN with the supply in range, raises READY once
it regulates.

Its loop follows the double-Fourier analysis of natural sampling (W. Shu and J. S. Chang, "THD of closed-loop
analog PWM class-D amplifiers", IEEE TCAS-I 55(6), 2008, eq. 3b, 8 and 9): a 1 MHz carrier, one OTA with a
C-R-C T network (two integrations and a zero near 76 kHz: high loop gain at 3 f_in, low at the carrier), and
BD three-level modulation, so that at idle both outputs switch in phase and your receiver sees no carrier
current.

**Where each figure comes from.** Every figure below names its run. "Extracted" means the drawn core (the
OTA and both PWM comparators, `layout/core.tcl`) simulated from its capacitance-only extraction with the
other blocks as schematics; "schematic" means schematics only; "model" means the real-number loop model
(`model/loop.sv`, `doc/model.md`) with every parameter taken from the block benches at the same corner.
Unless a line says otherwise, the figures come from `signoff run signoff/atimbre.toml` in the test run of
commit 7944578 (`.ci/run` on a fresh clone with an empty HOME, 24 December 2026;
`build/signoff/atimbre/spec/values.csv` of that run), whose spec check ended OPEN (carrier_slope missed).

## Pins

| pin | domain | direction | what it is |
|---|---|---|---|
| INP, INN | AVDD | in | differential audio input, common mode 0.9 V +- 0.1 V; 100 kohm into the loop's summing nodes; drive it from at most 1 kohm |
| OUTA, OUTB | PVDD | out | the bridge's outputs; the receiver goes between them, nothing else |
| EN | DVDD | in | enable: high to play, low to power down (asynchronous) |
| RSTN | DVDD | in | reset, active low: low forces power-down whatever EN does |
| READY | DVDD | out | high once the loop regulates after EN with AVDD and PVDD in range (READY does not watch the supply); low while powered down or waking |
| AVDD, AVSS | 2.7-3.6 V | supply | analog supply and ground: bias, carrier, OTA, comparators, drivers' logic |
| PVDD, PGND | 2.7-3.6 V | supply | the bridge's supply and ground, tied to the same battery as AVDD |
| DVDD | 1.08-1.32 V | supply | the sequencer's logic; while it is absent the macro holds itself powered down with both outputs low |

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
 EN, RSTN (DVDD) -> wakeseq -> BIAS_EN, INT_RST, HOLD -> lvlup x3 (safe while DVDD is absent: dvddok)
                      ^                                   -> bias EN, OTA RST, drivers' HOLD
                      +-- CLKD                  READY <- wakeseq
```

## Operating conditions

| quantity | range |
|---|---|
| AVDD = PVDD | 2.7-3.6 V (one battery) |
| DVDD | 1.08-1.32 V |
| temperature | -20 to 85 C |
| load | 32 ohm in series with 30 uH, between OUTA and OUTB, each through its package lead (about 1 nH, 50 mohm) |
| input | common mode 0.9 V +- 0.1 V; full scale M = 1 is a differential peak of PVDD / 2 at the input, PVDD at the output |

The corners at which every figure is judged: tt (3.3 V, 27 C), ss_cold (slow MOS and passives, 2.7 V,
-20 C) and ff_hot (fast, 3.6 V, 85 C); the carrier, efficiency and comparator rows also at both supply and
temperature ends of each corner.

## Electrical characteristics

Corners: tt 3.3 V 27 C; ss_cold 2.7 V -20 C; ff_hot 3.6 V 85 C. Where a row runs at both supply or
temperature ends of a corner, the range over them is given. Source: E extracted core (with schematic
blocks), S schematic only, M model.

| characteristic | tt | ss_cold | ff_hot | limit | src |
|---|---|---|---|---|---|
| THD at 6 kHz, M = 0.7, transistors (one period, harmonics 2-7 fitted to carrier-cycle means; sampled once a cycle, these fold the output's carrier sidebands onto the harmonics, so the figure is not the output's own harmonic content) | 0.0361 % | 0.0389 % | 0.0274 % | at most 0.05 % | E |
| THD at 6 kHz, M = 0.7, loop model (20 periods, read from its carrier-cycle means as the row above) | 0.0264 % | 0.0313 % | 0.0210 % | at most 0.05 % | M |
| model against transistors: differential duty error, static M = 0.7, 100 cycles | 0.00043 | 0.00077 | 0.00041 | at most 0.005 | M, E |
| closed-loop gain error at 6 kHz against 20 log(Rfb/Rin) = 6.02 dB | 0.0068 dB | | | at most 0.5 dB | E |
| static gain error, M = 0.7 (both temperatures; input CM 0.8 and 1.0 V at ss_cold) | 0.31 % | 0.32-0.33 % | 0.31-0.32 % | at most 2 % | E |
| carrier frequency (both supplies and temperatures) | 0.953-0.965 MHz | 0.792-0.801 MHz | 1.168-1.182 MHz | 0.75-1.25 MHz | E |
| triangle slope, worst tenth against its mean | 0.45-0.79 % | 0.23-0.60 % | 0.32-1.18 % | at most 1 %: missed at 85 C, 2.7 V | E |
| loop-filter OTA phase margin with its network | 87.9 deg | 92.2 deg | 83.3 deg | at least 55 deg | E |
| OTA common-mode loop phase margin | 72.5 deg | 74.4 deg | 69.9 deg | at least 45 deg | E |
| EN to regulated switching | 19.5 us | 23.4 us | 16.0 us | at most 50 us | E |
| wake-up pop (carrier-averaged, no mismatch) | 0.11 mV | 0.13 mV | 0.10 mV | at most 30 mV | E |
| wake-up pop, every one of 30 mismatch samples | | 1.0-10.6 mV | | at most 30 mV | E |
| output offset, mean +- 3 sigma of 30 mismatch samples, untrimmed | | -9.1 / +8.2 mV | | within 15 mV | E |
| bridge efficiency, static M = 0.7, PVDD (both temperatures) | 93.0-94.3 % | 91.1-92.7 % | 93.9-95.1 % | at least 80 % | E |
| AVDD + PVDD current, idle switching | 0.925 mA | | | at most 3 mA | E |
| AVDD + PVDD current, EN low | | | 0.31 uA | under 1 uA (stretch) | E |
| DVDD at which `dvddok` reads DVDD present, DVDD swept slowly (both supplies) | 0.750-0.857 V | 0.830-0.942 V | 0.653-0.757 V | at least 100 mV below the corner's DVDD | S |
| bridge legs: least gate non-overlap at the far fingers (both supplies) | 0.45-0.69 ns | 0.59-0.89 ns | 0.31-0.54 ns | at least 0.2 ns | S |
| bridge legs: largest dead time (both supplies) | 0.67-1.09 ns | 0.85-1.32 ns | 0.52-0.91 ns | at most 2 ns | S |
| bridge legs: charge through both FETs at an edge (both supplies) | 0.005 pC | 0.00006 pC | 0.071 pC | at most 0.5 pC | S |
| `dvddok` current, DVDD absent or at the corner's level (both supplies) | 22.8-88.8 nA | 30.4-112.7 nA | 17.1-68.6 nA | at most 0.2 uA | S |
| bias start, EN to 90 % | 0.097 us | 0.131 us | 0.092 us | at most 10 us | S |
| overload recovery, M = 1.3 for 40 us then 0.7 | | 11.8 us | 8.5 us | at most 20 us | E |
| PWM comparator delay (both supplies) | 14.1-15.1 ns | 12.6-13.5 ns | 16.3-17.4 ns | at most 20 ns | E |
| PWM comparator hysteresis (both supplies) | 6.7-6.8 mV | 6.1-6.4 mV | 7.0-7.4 mV | 5-10 mV | E |
| OTA clamp leakage | 0.003 nA | 0.00001 nA | 0.47 nA | at most 10 nA | S |
| sequencer (routed, slow and fast Liberty corners, 5 % derate): setup / hold slack | 78.9 / 0.126 ns | | | at least 0 | flow |

The `dvddok` figures are the same in `signoff sim` of the `lvl` bench on commit cd6e250; at the crossed corners
sf and fs (DVDD 1.08 V, both supply and temperature ends) the level is 0.659-0.936 V and the current at most
129 nA (`doc/notes/dvddok-rise-level-and-current.md`), and the bridge legs' non-overlap at least 0.43 ns
(`doc/notes/driver-far-fingers.md`). The bridge-leg rows are the `driver` bench (schematic drivers and legs,
each driver fed by its comparator's own output stage, each leg's gate bus in two sections). The model's THD
against the transistors', and against the closed form of eq. 9, is in `doc/model.md`.

## Waking and powering down

Raise EN once AVDD and PVDD are within 2.7-3.6 V. If EN is already high while the battery ramps, the count
starts with the carrier, so READY can rise before the supply is in range and before the loop regulates.

You start Atimbre by raising EN with RSTN high. What follows needs no clock of yours:

1. EN rises: the bias starts at once (within 0.13 us at the slow corner, row `bias_start`), then the carrier.
   Both outputs stay low and the loop's integrators stay reset.
2. The carrier clocks the sequencer: after a two-stage synchroniser it counts 16 clean carrier cycles
   (about 17 us at tt, 21 us at the slow corner).
3. On the edge that ends the 16th, both legs are released together with the integrators, in phase, so your
   receiver sees only the OTA's offset: no pop. READY rises on the same edge.
4. Regulated switching follows within a few cycles (EN to regulated switching: row `wake_time`, at most
   50 us).

You power it down by taking EN (or RSTN) low, at any time: both outputs are held low at once, the count is
cleared and the bias and carrier stop. A short EN pulse, EN toggled mid-count, or runts on the internal
clock never release the bridge early: the sequencer counts afresh from each start (`seq_bench`, DR9 cases).
While DVDD is absent the level shifters' `dvddok` keeps the macro in power-down with both outputs low.

If your input overdrives the loop (M above 1, for instance M = 0.75 at 3.6 V becomes M = 1 at 2.7 V), the
output clips and the OTA's clamp keeps the integrators from winding up: the loop regulates again within
20 us of the input's return (rows `overload_recover`, `overload_stable`).

## Curves

**Wake-up** (`doc/wakeup.png`): EN rises at 2 us; both outputs stay low, then start switching together on
the edge where READY rises, 19.5 us after EN; the carrier-averaged OUTA - OUTB moves by at most 0.11 mV
(bench `wakeup` at tt, 3.3 V, 27 C; the core extracted, the other blocks schematic). During the first
0.3 us of the 1 us supply ramp, before EN, both outputs rise together to about 0.46 V and are then pulled
low: common mode only, under 0.02 mV between them.

![wake-up](wakeup.png)

**Efficiency** (`doc/efficiency.png`): P(load) / P(PVDD) against static M at tt, 27 C: 82.4 % at M = 0.1
(3.4 mW), 92.5 % at 0.3, 93.5 % at 0.5, 93.7 % at 0.7 (163 mW), 93.8 % at 0.9 (269 mW) (bench `static`
swept over M; the core extracted, the other blocks schematic). The losses fit about 0.25 mW fixed and 6.5 %
of the load power, some 2.1 ohm in series with your receiver (both legs and the package). AVDD's quiescent
power is not in this figure; it is in the quiescent current.

![efficiency](efficiency.png)

**Loop response** (`doc/loop.png`): the loop-filter OTA's differential loop gain with the T network and
the comparators' loads, broken at the OTA's output (bench `ota`): unity gain at 12.75 MHz with 87.9
degrees of margin at tt, 12.87 MHz and 92.2 degrees at ss_cold, 12.41 MHz and 83.3 degrees at ff_hot; the
common-mode loop 2.19-2.27 MHz, 69.9-74.4 degrees. The bench grounds the feedback from the outputs at AC,
so below the T network's peak the curve is not the modulator's audio-band loop gain.

![loop gain](loop.png)

**THD against M** (`doc/thd.png`): the real-number loop model at 6 kHz over M = 0.1-0.9 at each corner, 4
periods a point (`python3 -m atimbre.model sweep` on the parameters of the `model` bench at each corner).
The model's and the transistors' THD are both read from carrier-cycle means, so neither bounds the other
(`doc/model.md`); read the curve as THD's shape against M. It rises towards small M, as a fixed error at
each zero crossing of the output does: at M = 0.1 (0.22-0.30 %) the whole period lies where the two legs'
edges come within some 40 ns of each other, and the figure rests on how a comparator answers the other
leg's step on its input inside its decision, which the model reads through its slope term and no bench
measures yet.

![THD against M](thd.png)

**Layout of the core** (`doc/core-layout.png`): the OTA and both PWM comparators as drawn by
`layout/core.tcl`, DRC clean and LVS matched (`signoff/core.toml`).

![core layout](core-layout.png)

## What is not met or not built

`signoff/pending` lists every row that is not met and every part that is not built, with its reason and
best figure; the items that bear on you are:

- **THD at 6 kHz** (rows `thd_6k` and `tone_thd`, at most 0.05 %, both met): the model reads 0.0264 % at tt,
  0.0313 % at ss_cold and 0.0210 % at ff_hot, the transistors 0.0361 %, 0.0389 % and 0.0274 % over one period
  (test run of commit 7944578). The model's and the transistors' THD are both read from carrier-cycle means,
  so neither bounds the other, and neither is the output's own harmonic content, which no bench here
  measures (`doc/model.md`).
- **Triangle linearity** (project row `carrier_slope`, at most 1 %): 1.18 % at ff_hot, 85 C, 2.7 V; under
  1 % at the other eleven supply and temperature points.
- **Bridge edges** (0.26-0.87 ns against the 2-3 ns of the plan): the outputs switch faster than planned
  (more dV/dt on OUTA and OUTB); the dead time is met.
- Simulation cost (`whole_circuit_speed`, `driver_points`): CI's own time, not a property of the part.

## How to reproduce

`make test` builds everything from source and runs `signoff run` on each configuration in `signoff/`; its last
line is SIGNOFF PASS, OPEN or FAIL, and only SIGNOFF PASS is signed off (OPEN: everything that failed
stands in `signoff/pending`). `make curves` remakes the curves above (outside CI). The design review's table
is `doc/design_review.rst`; the model is described in `doc/model.md`.
