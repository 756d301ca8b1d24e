* cost: what a whole-circuit run costs at the typical corner: the idle deck's circuit (the analog level, the
* sequencer's signals driven as released.spice drives them, inputs at their common mode) run to release + 5 us,
* then 10 us more, with ngspice's counters read at both ends of that last segment (rusage, one thread).
* atimbre/cost.py prints cpu_s_per_us (CPU seconds per simulated us), points_per_cycle (accepted points per
* carrier cycle), iterations_per_point, ms_per_iteration and psp_count (sg13_hv MOS in the analog level).
.param vdd=3.3 dvdd=1.2 t_en=1.5u t_rel=8u vcm_in=0.9
.include board.spice
.include released.spice

vin_cm in_s 0 {vcm_in}
rinp in_s inp 1k
rinn in_s inn 1k

.control
save v(xdut.clk)
* the segment: from release + 5 us (13 us) to release + 15 us (23 us)
stop when time gt 13u
* maximum step 3 ns: a longer step can run into a comparator's flip or a leg's body-diode turn-on, from
* which Newton does not recover (doc/notes/timestep-too-small-at-flips.md)
tran 1n 23u 0 3n uic
rusage all > cost_a.txt
delete all
resume
rusage all > cost_b.txt
write cost.raw v(xdut.clk)
.endc
.end
