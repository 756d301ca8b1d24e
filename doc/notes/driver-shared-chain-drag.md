# Driver: a pull-up chain shared by both gate paths dragged NOFF down and overlapped the FETs

**Seen:** a 14-MOS version of the driver let the GN-sense PMOS (MPS) hang from NOFF, so that NOFF's pull-up
(HOLD and IN devices) was also the top of PON's chain. `driver` bench (development copy, one sizing of that
version): gate non-overlap on the output's falling edge -0.03 ns at tt and -0.84 ns at ff_hot. At ff_hot NOFF
began to fall with GP at 1.5 V and GN crossed its threshold with GP at 2.4 V, the PMOS still on.

**Cause:** when IN rises, MNA pulls PON low, and while GN is still low MPS connects NOFF to PON: NOFF is
pulled down with PON, ahead of the GP sense (MPK against MNK). The drag grows with MPS, which also sets PON's
rise, so no sizing serves both.

**Fix:** separate IN devices for the two chains (MPB to NOFF, MPA to PON's chain), sharing only the HOLD
device MPH; NOFF's pull-down is MNK alone, gated by GP (`driver-sense-fight.md`). 13 MOS. Gate non-overlap
0.51 ns (tt) and 0.28 ns (ff_hot) at its smallest; `driver` bench at tt, ss_cold, ff_hot and ss_cold at 85 C
on the schematic of this change (after commit 501b19a).
