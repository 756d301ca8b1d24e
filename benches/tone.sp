* tone: the macro amplifies a 6 kHz tone at M = 0.7 (differential input amplitude 0.35 x {vdd}), with the
* sequencer's signals driven as it drives them (released.spice). The window is one period of the tone
* from the first carrier edge after release + 15 us. atimbre/post.py prints gain_err_db: |20 log(output / input) - 20 log(Rfb/Rin)|, the amplitudes
* being the 6 kHz Fourier components of V(OUTA) - V(OUTB) and of V(INP) - V(INN) at the pins.
.param vdd=3.3 dvdd=1.2 t_en=1.5u t_rel=10u vcm_in=0.9 m_index=0.7 f_in=6k
.include board.spice
.include released.spice

* Inputs: common mode 0.9 V, differential m_index x vdd / 2 peak, in antiphase, each through 1 kohm.
vinp inp_s 0 sin({vcm_in} {m_index * vdd / 4} {f_in})
vinn inn_s 0 sin({vcm_in} {-m_index * vdd / 4} {f_in})
rinp inp_s inp 1k
rinn inn_s inn 1k

.control
save v(hold) v(outa) v(outb) v(inp) v(inn) v(xdut.clk)
* maximum step 3 ns: a longer step can run into a comparator's flip or a leg's body-diode turn-on, from
* which Newton does not recover (doc/notes/timestep-too-small-at-flips.md)
tran 1n 195u 0 3n uic
write tone.raw v(hold) v(outa) v(outb) v(inp) v(inn) v(xdut.clk)
.endc
.end
