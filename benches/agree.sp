* agree: the transistors' half of the model's agreement (atimbre/model.py, `agree`): the macro at a DC input for
* M = 0.7, as the static bench drives it (differential input 0.35 x {vdd} at 0.9 V common mode, each input through
* 1 kohm), with the sequencer's signals driven as it drives them (released.spice: release at 10 us). The run
* ends 100 carrier cycles and a margin after the release + 15 us; atimbre/model.py sets t_stop from the
* carrier's period at the corner (the tran line's 160u), and reads each leg's duty over those 100 cycles from agree.raw.
.param vdd=3.3 dvdd=1.2 t_en=1.5u t_rel=10u vcm_in=0.9 m_index=0.7
.include board.spice
.include released.spice

vinp inp_s 0 {vcm_in + m_index * vdd / 4}
vinn inn_s 0 {vcm_in - m_index * vdd / 4}
rinp inp_s inp 1k
rinn inn_s inn 1k

.control
save v(hold) v(outa) v(outb) v(xdut.clk)
* maximum step 3 ns: a longer step can run into a comparator's flip or a leg's body-diode turn-on, from
* which Newton does not recover (doc/notes/timestep-too-small-at-flips.md)
tran 1n 160u 0 3n uic
write agree.raw v(hold) v(outa) v(outb) v(xdut.clk)
.endc
.end
