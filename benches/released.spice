* released: the analog level with the sequencer's three signals driven as the sequencer drives them, for
* the benches that do not test wake-up (included after board.spice). The logic does not act in the run:
* - BIAS_EN rises at {t_en}; INT_RST and HOLD rise with DVDD (the forced state) and fall together at
*   {t_rel}, the release, which the deck sets about 16 carrier cycles after t_en as the sequencer would.
* - Each is a standard-cell output: DVDD level, 1 ns edges, 2 kohm. CLKD loads one standard-cell input.
* The measuring windows start at the release (HOLD falling) + 15 us.
* Nodes the decks save: hold, xdut.clk (the carrier clock).
vben ben_s 0 pwl(0 0 {t_en} 0 {t_en + 1n} {dvdd})
rben ben_s bias_en 2k
vrst rst_s 0 pwl(0 0 1u {dvdd} {t_rel} {dvdd} {t_rel + 1n} 0)
rrst rst_s int_rst 2k
rhold rst_s hold 2k

xdut inp inn outa_d outb_d bias_en int_rst hold clkd avdd avss pvdd pgnd dvdd analog
cclkd clkd 0 5f
