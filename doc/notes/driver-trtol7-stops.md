# Driver bench at trtol 7: 'timestep too small' at an input edge or at the soft edge's diode catch

**Seen:** development copies of the `driver` bench with trtol = 7 (after commit db17dae) stopped with
'Timestep too small' (the node named is pgnd, pvdd or xpk_pv.mid) in 11 of about 50 runs, at random edges
between 17.6 and 23.8 us: MNGP and MPGN 48u (tt), MPGP 240u or 320u
with MNGN 64u (tt), Miller capacitors of 1-4 pF from GP and GN to OUT (tt), MPH 48u with slower turn-on (tt),
MNGP 12u in the 12-MOS driver (ff_hot), MNA 12u in the 12-MOS driver (ff_hot); and with both drivers replaced
by ideal smooth gate sources (three of seven runs at tt). The driver of commit 02c038d finishes at tt, ss_cold and
ff_hot at trtol 7 and at trtol 1; so did commit db17dae.

**Cause:** two events where one step of tens of ps to 1 ns carries the circuit into an exponential: (1) after
a quiet stretch at the bench's 1 ns maximum step, the next step spans most of an input inverter's edge (the
stimulus is a tanh without a breakpoint); (2) at M = 0.7 the soft falling edge slews OUT at 13-20 V/ns into the
NMOS body diode (OUT at -1 to -2 V on the die), at 30-40 ps steps. Newton then fails at every smaller step.
The ideal-gate runs show that neither needs the driver; the Miller capacitors made (2) worse (GN pulled to
-1.2 V, GP held near the PMOS threshold by OUT's fall).

**Fix:** none in the cell; the driver of commit 02c038d keeps the soft edge's turn-off (MPGP 160u, MNGN 32u) that
finishes. Open for the bench: a breakpoint or a bounded step at each input edge. Runs: `driver` bench
(development copies, trtol 7) at tt, ss_cold and ff_hot, after commit db17dae.
