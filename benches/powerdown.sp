* powerdown: AVDD + PVDD current with EN held low (the sequencer in the run holds bias off, integrators
* reset and both legs low), inputs at their common mode, at the end of a 20 us run: ipd_ua, the mean over
* its last 10 us. The sequencer's DVDD leakage is not simulated (it runs as RTL).
.param vdd=3.3 dvdd=1.2 t_en=1 vcm_in=0.9
.include board.spice
.include macro.spice

vin_cm in_s 0 {vcm_in}
rinp in_s inp 1k
rinn in_s inn 1k

.control
save vavdd#branch vpvdd#branch v(outa) v(outb)
* maximum step 3 ns: a longer step can run into a comparator's flip or a leg's body-diode turn-on, from
* which Newton does not recover (doc/notes/timestep-too-small-at-flips.md)
tran 1n 20u 0 3n uic
let isupply = -(vavdd#branch + vpvdd#branch) * 1e6
meas tran ipd_ua avg isupply from=10u to=20u
meas tran outa_max_v max v(outa) from=10u to=20u
.endc
.end
