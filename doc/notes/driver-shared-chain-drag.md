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
on the schematic of commit db17dae.

**Later (12 MOS):** PON's pull-up no longer needs an IN device of its own: MPS hangs from HT (under MPH
only), and IN high pulls PON low through MNA (16u) against MPH-MPS while GN is still low. The drag above came
from MPS joining NOFF to PON; here NOFF is cut from HT by MPB as soon as IN rises, so PON's pull-down never
reaches it. The fight is ratioed and lasts until GN passes PVDD - |Vtp| (1-2 ns): PON sits at 0.13 V
(ss_cold), 0.23 V (tt), 0.31 V (ff_hot), below MNGP's threshold; with MNA at 8u it sat at 0.41 V at ff_hot.
The PON pull-up is a 2-stack, so the rising-edge non-overlap fell from 0.89 to 0.78 ns (tt) and from 1.49 to
1.22 ns (ss_cold), 1.33 ns at ss, 85 C; smallest 0.33 ns (ff_hot). Idle current 0.149 mA (tt) and 0.170 mA
(ff_hot), 0.01 mA more than with MPA (the fight). IN's gate load falls from 40u to 32u. `driver` bench at tt,
ss_cold and ff_hot and at ss, 85 C (development copy) on the schematic of commit 02c038d.
