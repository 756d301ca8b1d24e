# Driver: 2-3 ns bridge edges and at most 2 ns of dead time do not fit one inverter per gate

**Seen:** the first cut's bridge edges were 0.12-0.20 ns (OUTA 10-90 %, `driver` bench at tt), not the 2-3 ns
of the budget, with 0.19-0.31 V of rail bounce. In this driver, with both turn-on devices (MNGP, MPGN) cut to
4u, the idle edges reach 1.6-2.2 ns at tt and 1.9-3.0 ns at ss_cold, but the gate non-overlap grows to 2.1-2.4
ns at tt and 3.5-4.2 ns at ss_cold (budget 2 ns); the bounce at M = 0.7 (113 and 103 mV) and the points per
edge (430 and 411) hardly move, since the soft edge, set by the load current, stays at 0.27-0.30 ns.

**Cause:** with light load the output slews on the incoming FET's Miller plateau, dV/dt = I / Cgd, while
before it the gate must travel |Vt| on the whole gate capacitance. One turn-on device gives about the same
current in both phases, so t(approach) / t(edge) is about Cgg |Vt| / (Cgd VDD), 1.4 for this leg: a 2 ns edge
needs about 3 ns from the other gate's turn-off, plus the sensing.

**Choice:** the dead time is kept (<= 2 ns, it is in the THD budget) and the turn-on devices leave the slow
corner 0.34 ns (85 C) to 0.51 ns (-20 C) below it; the edges are then 0.46-1.11 ns at idle, 0.55-0.86 ns on
the hard edge at M = 0.7, 0.27-0.40 ns on the soft edge (set by the load current), over tt, ss_cold, ff_hot
and ss at 85 C. Faster edges only shorten the current-dependent timing error td + tr/2. The bounce is 82-127
mV at M = 0.7 and 15-55 mV at idle. Open: a 2-3 ns edge with a short approach needs a two-step gate drive
(strong to the threshold, weak on the plateau), more devices than the 14 the driver may use. Runs: `driver` bench at the
four points above on the schematic of commit db17dae; the 4u variant at tt and ss_cold
(development copy).

**Later:** slower turn-on devices bought few time points and cost timing. MNGP and MPGN at 10u: idle edges
0.71 / 1.05 ns at tt, 220 points per edge at trtol 7 against 231, but 2.04 ns of rising-edge non-overlap at
ss, 85 C (over budget). MNGP at 12u in the 12-MOS driver: 1.53 ns there, hard edge 0.70 ns at tt, but the
difference of the rise and fall delays at M = 0.7 (the load-dependent timing error of AR2) grew from 1.94 to
2.34 ns (tt) and from 2.94 to 3.52 ns (ss_cold), for 224 points per edge against 232: MNGP stays 16u.
`driver` bench at tt, ss_cold and ss, 85 C, trtol 1 and 7 (development copies), after commit db17dae.
