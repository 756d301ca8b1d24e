# carrier: the two tenths at the peak read 1-1.5 % slow

**Seen.** With the 48 pF carrier (`carrier-slope-comparator-triode.md`) every tenth of both edges is within
+-0.6 % of the edge's mean slope except the two that touch the peak: the falling edge's first tenth -0.9 to
-1.3 % and the rising edge's last -1.2 to -1.5 % at tt, ss_cold and ff_hot (carrier bench debug runs,
20 us, at tt 3.3 V, ss 2.7 V -20 C, ff 3.6 V 85 C and -20 C). The valley's tenths are within 0.7 %.

**Cause.** Two terms, read from TRI against a straight-line fit of its edges:
- The comparator crossing at VOP (0.85 of the swing) turns comparator A's TRI device off above it: 0.36 pF
  more on TRI in the top 15 %, 0.7 % of 48.5 pF, so the top tenths run about 0.4-0.7 % below the mean.
- The current reversal at the peak takes 3-4 ns: SP2 starts to sink I_P at CLK = Vtn (0.6 V), on the slow
  start of CLK's rise (0.2 V/ns there, 0.5 V/ns later), and SP1, in triode with TRI on its drain, gives up
  its current gradually until CLK is near 2 V. The peak is rounded: 0.5-0.9 ns lost before it and 0.3-0.5
  ns after it, against a tenth of 41 ns at ff_hot (50 ns at tt): 1-2 %. At the valley CLK falls fast (MC5)
  and the reversal takes under 1 ns.

**Tried (ff_hot, 3.6 V, 85 C; worst tenth):**
- SP1 24u, SP2 6u, MC6 20 uA (kept): 1.42 %; at tt 1.08 %.
- SP1 12u, SP2 4u, MC6 40 uA (a faster CLK edge): 2.09 %. Less of SP1's overlap charge lifts TRI as CLK
  rises, and the dump still starts at Vtn.
- SP1 24u, SP2 2u (weaker dump, so the steering moves up CLK's edge): 1.68 % at ff_hot, 1.61 % at tt.
- SP1 16u, SP2 1u, MC6 30 uA, CSU 10 fF: 1.74 %.
- SP2 as a 16u PMOS on Q (not CLK), so that the dump follows the inverter's sharp edge: 2.6-3.6 % (Q falls
  late and the PMOS dump turns on slowly from DP = TRI + 0.1 V).
- CT 40 pF (currents 2.5 x): 1.37 % at tt, against 1.08 % at 48 pF.
A PMOS pair for the steering (SP2 gated from a fixed tap, the switch point mid-way up CLK) does not fit:
with its gate low enough for MUC's headroom at 2.7 V (VTL), SP2 conducts whenever TRI is above VTL + |Vt|,
and with it at AVDD/2 DP would sit above DM while dumping.

**Open.** A steering switch whose reversal is under 1 ns (a driver for SP1/SP2 from the comparator, two more
devices, within the 30-device budget only if two are saved elsewhere), or CT larger still for the C term
(64 pF: about 0.3 mA at tt).

**Followed by** `carrier-clk-driver.md`: an inverter drives SP1/SP2; slope_dev_pct is now 0.29-0.76 % at 14 of the 15 points and 1.31 % at ff_hot, 85 C, 2.7 V.
