# pwmcmp: 60 ns delay from hysteresis in the preamp loads

**What failed.** First comparator: PMOS pair into diode + cross-coupled NMOS loads (cross 1.1 x diode,
6u/6u for offset), mirror stage, inverters. With a 1 MHz triangle at INN and INP at AVDD/2 the delay was
59-62 ns (tt, ss_cold), and a 10 kHz ramp showed +-16 mV trip points (32 mV of hysteresis).

**Why.** Hysteresis by weak positive feedback (ratio near 1) regenerates with C/(gm_cross - gm_diode), about
ten times slower than the diode node alone, on nodes loaded by 36 um2 gates; the triangle only moves
1.35 mV/ns at 2.7 V, so every millivolt of trip point and of lag is most of a nanosecond. The trip point also
came out about four times the weak-inversion estimate.

**Fix.** Offset and hysteresis in separate stages: a PMOS preamp with rppd loads (no feedback, pole near
100 MHz), then a small PMOS stage into diode + cross-coupled loads whose trip point, divided by the preamp
gain, is the hysteresis. That version: 13-15 ns at ss_cold, rise and fall within 0.7 ns, hysteresis
5.9/8.1/10.4 mV (ss_cold/tt/ff_hot).

Runs: a comparator deck of the first cut's development (triangle between 3/8 and 5/8 AVDD through 1 k, INP
through 1 k, hv inverter load) at tt and ss_cold, commit f29bd0f.
