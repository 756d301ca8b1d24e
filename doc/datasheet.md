# Atimbre: filterless class-D earpiece driver, IHP SG13G2

Atimbre drives a 32 ohm earpiece receiver (in series with its 30 uH) straight from your battery, bridge-tied
and with no output filter. It is a hard macro: a naturally sampled, closed-loop PWM amplifier in sg13_hv MOS on
one 2.7-3.6 V supply, with a wake-up sequencer in sg13g2_stdcell logic on your chip's 1.2 V domain that
starts it without a pop. You give it a differential audio input and an enable; it gives you a fixed gain of
2 (6 dB) from INP - INN to OUTA - OUTB, and raises READY once it regulates.

Its loop follows the double-Fourier analysis of natural sampling (W. Shu and J. S. Chang, "THD of closed-loop
analog PWM class-D amplifiers", IEEE TCAS-I 55(6), 2008, eq. 3b, 8 and 9): a 1 MHz carrier, one OTA with a
C-R-C T network (two integrations and a zero near 76 kHz: high loop gain at 3 f_in, low at the carrier), and
BD three-level modulation, so that at idle both outputs switch in phase and your receiver sees no carrier
current.

**Where each figure comes from.** Every figure below names its run. "Extracted" means the drawn core (the
OTA and both PWM comparators, `layout/core.tcl`) simulated from its capacitance-only extraction with the
other blocks as schematics; "schematic" means schematics only; "model" means the real-number loop model
(`model/loop.sv`, `doc/model.md`) with every parameter taken from the block benches at the same corner.
RUN_SENTENCE

## Pins

| pin | domain | direction | what it is |
|---|---|---|---|
| INP, INN | AVDD | in | differential audio input, common mode 0.9 V +- 0.1 V; 100 kohm into the loop's summing nodes; drive it from at most 1 kohm |
| OUTA, OUTB | PVDD | out | the bridge's outputs; the receiver goes between them, nothing else |
| EN | DVDD | in | enable: high to play, low to power down (asynchronous) |
| RSTN | DVDD | in | reset, active low: low forces power-down whatever EN does |
| READY | DVDD | out | high once the loop regulates after EN; low while powered down or waking |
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

CHARACTERISTICS

## Waking and powering down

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

CURVES

## What is not met or not built

`signoff/pending` lists every row that is not met and every part that is not built, with its reason and
best figure; the items that bear on you are:

PENDING

## How to reproduce

`make test` builds everything from source and runs `signoff run` on each configuration in `signoff/`; its last
line is SIGNOFF PASS, OPEN or FAIL, and only SIGNOFF PASS is signed off (OPEN: everything that failed
stands in `signoff/pending`). `make curves` remakes the curves above (outside CI). The design review's table
is `doc/design_review.rst`; the model is described in `doc/model.md`.
