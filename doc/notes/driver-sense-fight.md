# Driver: the GP sense fought NOFF's pull-up and slowed the NMOS turn-off at ss_cold

**Seen:** with NOFF pulled down by MNK (gate GP) straight to PGND, `driver` bench (development copy) at
ss_cold: gate non-overlap on the output's rising edge 2.33 ns against the 2 ns budget. NOFF reached only 2.0 V
(PVDD 2.7 V) while IN was low and GP still high, so MNGN pulled GN down slowly (1.8 ns to 0.3 V).

**Cause:** when IN falls, NOFF must rise at once (NMOS off first) while GP is still high and MNK still on: MPH
and MPB fight MNK. At ss_cold the PMOS pair is weak against the NMOS.

**Fix:** MNK's source on PON instead of PGND. While IN falls PON is held low only by MNS (GN still high), so
the fight sees MNK and MNS in series and NOFF reaches 2.6 V at ss_cold; the fight current goes into PON, which
rises only once MNS lets go (GN near its threshold), so it cannot turn the PMOS on early. When IN rises, PON
is pulled low by MNA first, and MNK then pulls NOFF down through it once GP is high, as before. Rising-edge
non-overlap 1.49 ns at ss_cold, 1.66 ns at ss, 85 C; `driver` bench on the schematic of commit db17dae.
