# The sequencer's flow stopped in the power grid with a core sized by utilisation

**Seen:** `seq_flow` (flow/seq_flow.sh on the working tree of commit dfa9de8) stopped in floorplanning at
PDN-0185 with `CORE_UTILIZATION = 20`: wakeseq is a few dozen cells (some 600 um2 after synthesis), so a core
sized by utilisation is some 55 um on a side, too narrow for the platform's TopMetal straps (75.6 um pitch,
13.6 um offset), which then found no place in the core.

**Cause:** the platform's power grid is laid out for a larger block; the utilisation rule sizes the core
from the cells alone.

**Fix:** a fixed core of 64.8 x 64.3 um in a 100 um die (`DIE_AREA`, `CORE_AREA` in flow/config.mk, corners
on the 0.48 x 3.78 um site grid), wide enough for one strap pair and the ring around it. With it the flow
routes clean: `seq_flow` at tt (the flow times both Liberty corners itself), working tree of commit dfa9de8:
setup slack 78.93 ns, hold slack 0.126 ns, 0 route violations, about one minute on two cores.

The routing tracks are also set on the cells' own grid (flow/tracks.tcl): with the platform's mixed pitches
the router took about twice as long.
