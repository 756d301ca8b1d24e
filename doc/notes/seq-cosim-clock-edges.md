# The sequencer counted two clock edges per carrier edge through d_cosim

**Seen:** a deck with the sequencer in d_cosim, clocked at 1 MHz from 3 us, raised READY at 16 us (and at
11 us with other bridge thresholds), where Icarus alone, with the same stimulus, raises it at 20 us: the
two-stage synchroniser and 16 counted cycles end on the 18th clock edge.

**Cause:** the adc_bridge at the d_cosim input had an undefined band between in_low (0.3 DVDD) and in_high
(0.7 DVDD). A rising clock crossing the band reaches Icarus as 0 -> x -> 1, and Verilog takes both 0 -> x
and x -> 1 as a posedge, so a slow edge could count twice. How many did depended on the edge rate and the
thresholds, which is why the two runs disagreed.

**Fix:** the input bridge switches at a single threshold, DVDD/2 (`spice/atimbre.spice`), as a standard cell
input does to first order. With it the same deck raises READY at 20 us, as Icarus alone does. Runs:
`cosim/t2.cir` and `t3.cir` in the development run folder, with the RTL of `rtl/wakeseq.sv`.
