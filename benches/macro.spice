* macro: Atimbre as delivered, the analog level with its wake-up sequencer running as RTL (d_cosim), for
* the benches that test wake-up (included after board.spice).
* - EN and RSTN are logic outputs of the chip: DVDD level, 1 ns edges, 2 kohm. RSTN rises with DVDD;
*   EN rises at {t_en} (the deck sets t_en).
* - READY loads one standard-cell input of the chip's logic.
* Nodes the decks save: en ready xdut.xana.clk (the carrier clock).
.include ../spice/atimbre.spice

ven en_s 0 pwl(0 0 {t_en} 0 {t_en + 1n} {dvdd})
ren en_s en 2k
vrstn rstn_s 0 pwl(0 0 1u {dvdd})
rrstn rstn_s rstn 2k

xdut inp inn outa_d outb_d en rstn ready avdd avss pvdd pgnd dvdd atimbre
cready ready 0 5f
