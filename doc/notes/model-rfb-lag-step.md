# The loop model ran away at steps above 2.8 ns

**Seen:** the loop model (model/loop.sv) on its tt parameters (model bench at tt, working tree of commit
dfa9de8) read THD 0.073 % at a 2 ns step and 245 % at 5 and 10 ns: the record's mean output collapsed to
nothing. In `seq_bench` at a 4 ns step the same model's OTA output reached 1e154 V by 1.5 us and NaN from
2.5 us, one leg stuck high and the other low; the bench's switching check failed in every case.

**Cause:** the model carried Rfb's distributed capacitance as a first-order lag of the fed-back output,
tau_fb = 1.0 ns at tt (passives bench: the phase at 1 MHz of the current Rfb delivers into the summing node).
The explicit fourth-order Runge-Kutta step is stable only for h / tau below about 2.8; at 4 ns and more the
lag state grew without bound, and int_rst, which clears the integrators, does not clear it.

**Fix:** the lag is left out of the model and printed by the model bench (`tau_fb_ns`): 1 ns is 0.4 degrees
at the carrier, against the 16 ns of comparator and driver delay that the model carries. The fastest state
is then the OTA (1/(2 pi GBW), about 12 ns at tt), and the model's step is bounded by it and by 10 ns
(atimbre/model.py, H_MAX). THD over 4 periods at tt without the lag: 0.07089 %, 0.07082 %, 0.07055 % at 2, 4
and 10 ns steps.
