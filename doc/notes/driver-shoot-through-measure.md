# Driver bench: the shoot-through figure counted the freewheeling current

**Seen:** the first `driver` bench printed shoot_ua = 32-47 mA (42 mA at tt on commit 501b19a), taken as the
smaller of leg A's PMOS and NMOS channel currents with their signs.

**Cause:** the PSP instance's [ids] is the magnitude of the channel current: an NMOS with Vds = -0.5 V and Vgs
= 3.3 V reports +3.4 mA while the current leaves its drain (a DC check on the kit's model, tt). During dead
time and the low phase the load current freewheels through the NMOS from PGND to OUT (OUT below PGND) while
the PMOS turns on: both read positive, and the figure was the load current, not an overlap.

**Fix:** each FET's forward current is [ids] while its Vds has the forward sign (PMOS: PVDD above OUT, NMOS:
OUT above PGND) and zero otherwise; shoot_ma is the largest overlap (the smaller of the two) in either leg,
shoot_pct the same against the peak load current. The first cut reads 1.23 mA at tt with the new measure; this
change 0.04 mA (tt) to 0.80 mA (ff_hot).
