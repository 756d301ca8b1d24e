# Driver: the NMOS's hard edge pulled GP down and turned the PMOS on (12 % shoot-through at ff_hot)

**Seen:** `driver` bench (development copy), ff_hot, M = 0.7, with a 64u PMOS holding GP high (MPGP): on leg
B's falling edge, where the NMOS takes the load current from the PMOS's body diode, GP dipped to 2.91 V with
PVDD at 3.47 V and the PMOS carried 11.8 mA forward while the NMOS carried 97 mA: 12 % of the on current,
against the 10 % limit.

**Cause:** the NMOS pulls OUT down at about I(MPGN) / Cgd(NMOS); the PMOS's Cgd, about twice the NMOS's, then
draws about 2 I(MPGN) out of GP, and the held gate dips by that current times MPGP's resistance (84 ohm at
64u). The same holds for GN on the PMOS's hard edge, at I(MNGP) Cgd(NMOS) / Cgd(PMOS) through MNGN.

**Fix:** MPGP 160u (34 ohm): GP stays within 0.32 V of PVDD; MNGN 32u keeps GN below 0.21 V on the other edge.
Largest overlap of the forward currents 0.80 mA (1.0 % of the on current) at ff_hot, 0.04 mA at tt; `driver`
bench on the schematic of commit db17dae.
