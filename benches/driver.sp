driver bench: two drivers and the bridge (two hbleg) into 32 ohm + 30 uH: idle, legs in phase and at set offsets, then static M = 0.7
* Stimulus: each PWM comparator's output stage (pwmcmp's CMOS inverter, 4u over 2u, on AVDD/AVSS) driven at its input
* by smooth edges; IN high = leg low (pwmcmp with TRI on INP and VOP, or VON, on INN). HOLD released through 2 kohm.
* Every supply and ground pin (PVDD, PGND, AVDD, AVSS) and both outputs reach the board through the package
* (benches/board.spice); on-die decoupling as in analog.spice, ten decap units on PVDD and five on AVDD, each an
* instance; wire loads between the blocks as in analog.spice.
* Cycles (1.04 us): 0-3 idle in phase; 4-10 leg B's edges 0, 1, 2, 5, -1, -2, -5 ns after leg A's; leg B's reference
* edges 40 ns ahead of leg A's, with no load current flowing at them: the rising one in cycle 11, the falling one in
* cycle 14 (cycles 12, 13 and 15 in phase); 16-23 M = 0.7 (A 85 %, B 15 %, centred).
* Figures:
*   dead_rise_ns, dead_fall_ns: largest gate non-overlap (leg output rising: GN through Vtn to GP through PVDD - |Vtp|;
*     falling: GP to GN), both legs, idle and M = 0.7; dead_min_ns the smallest (negative would be overlap). Thresholds
*     are constant-current ones (100 nA x W/L of an 8.5u finger, referred to the die rails).
*   rise_idle_ns, fall_idle_ns, rise_m7_ns (hard edge: the PMOS takes the load current), fall_m7_ns (soft): OUTA 10-90 %.
*   delay_rise_ns, delay_fall_ns: IN (AVDD/2) to OUTA (PVDD/2) at M = 0.7 (the load current out of A: its rise hard,
*     its fall soft); delay_mismatch_ns their difference, delay_mismatch_idle_ns the same at idle;
*     delay_b_rise_ns, delay_b_fall_ns: the same for leg B at M = 0.7 (current into B: rise soft, fall hard);
*     delay_idle_rise_ns, delay_idle_fall_ns: leg A at idle (no load current). The loop model takes all six.
*   shoot_ma: largest overlap of the two FETs' forward currents in either leg (PMOS supply to output while PVDD > OUT,
*     NMOS output to ground while OUT > PGND; the PSP channel current [ids] is a magnitude whose direction follows Vds,
*     so reverse and freewheeling conduction is not counted); shoot_pct against the peak load current iload_ma.
*   ron_ohm: Rp + Rn of the load path at the die (A high, B low) at M = 0.7; eff_pct: P(load) / P(PVDD) over two
*     periods at M = 0.7; psw_mw: the die's losses there other than I^2 (Rp + Rn) (gate drive, drivers, switching);
*     idle_ma: mean PVDD current of drivers and bridge over two idle periods.
*   cross_shift_ns: largest change of leg B's IN-to-OUT delay (either edge) when leg A's edge comes 0-5 ns before or
*     after it, against its reference; xr_* and xf_* print each offset.
*   pgnd_bounce_mv, pvdd_bounce_mv: largest excursion of the die's PGND from the board ground and of the die's PVDD
*     from the battery, after the first cycle; *_idle_mv the same over idle cycles 2-3 (both legs in phase).
*   pts_edge_mean, pts_edge_max: accepted time points from 0.5 ns before each IN crossing to 20 ns after it (both legs
*     at idle and at M = 0.7), the simulation cost of a bridge edge; pts_edge_head_mean the part up to 6 ns after the
*     crossing (input, gates, output, first bounce), pts_edge_tail_mean the rest (the die rails and pins settling).
.param vdd=3.3 dvdd=1.2
.include ../build/netlist/driver.spice
.include ../build/netlist/hbleg.spice
.include ../build/netlist/decap.spice

* package of each pin: 50 mohm, the pin's 0.5 pF to the board's ground plane, 1 nH with 10 ohm of loss across it
.subckt pkg pin die
rpk pin mid 50m
cpk mid 0 0.5p
lpk mid die 1n
rpkd mid die 10
.ends pkg

Vpv pvdd_b 0 DC {vdd}
xpk_pv pvdd_b PVDD pkg
xpk_pg 0 PGND pkg
Vav avdd_b 0 DC {vdd}
xpk_av avdd_b AVDD pkg
xpk_as 0 AVSS pkg
* on-die decoupling (analog.spice): ten units on PVDD, five on AVDD
xdcp0 PVDD PGND decap
xdcp1 PVDD PGND decap
xdcp2 PVDD PGND decap
xdcp3 PVDD PGND decap
xdcp4 PVDD PGND decap
xdcp5 PVDD PGND decap
xdcp6 PVDD PGND decap
xdcp7 PVDD PGND decap
xdcp8 PVDD PGND decap
xdcp9 PVDD PGND decap
xdca0 AVDD AVSS decap
xdca1 AVDD AVSS decap
xdca2 AVDD AVSS decap
xdca3 AVDD AVSS decap
xdca4 AVDD AVSS decap

* the comparators' decisions: smooth edges (tau 0.25 ns) at each comparator's output inverter, so that no source
* corner sets the time step; high while the leg is to be high
.param tau=0.25n
Bca ca 0 V = {vdd} * 0.5 * (
+ tanh((time-51.000n)/tau)-tanh((time-571.000n)/tau) + tanh((time-1091.000n)/tau)-tanh((time-1611.000n)/tau)
+ + tanh((time-2131.000n)/tau)-tanh((time-2651.000n)/tau) + tanh((time-3171.000n)/tau)-tanh((time-3691.000n)/tau)
+ + tanh((time-4211.000n)/tau)-tanh((time-4731.000n)/tau) + tanh((time-5251.000n)/tau)-tanh((time-5771.000n)/tau)
+ + tanh((time-6291.000n)/tau)-tanh((time-6811.000n)/tau) + tanh((time-7331.000n)/tau)-tanh((time-7851.000n)/tau)
+ + tanh((time-8371.000n)/tau)-tanh((time-8891.000n)/tau) + tanh((time-9411.000n)/tau)-tanh((time-9931.000n)/tau)
+ + tanh((time-10451.000n)/tau)-tanh((time-10971.000n)/tau) + tanh((time-11491.000n)/tau)-tanh((time-12011.000n)/tau)
+ + tanh((time-12531.000n)/tau)-tanh((time-13051.000n)/tau) + tanh((time-13571.000n)/tau)-tanh((time-14091.000n)/tau)
+ + tanh((time-14611.000n)/tau)-tanh((time-15131.000n)/tau) + tanh((time-15651.000n)/tau)-tanh((time-16171.000n)/tau)
+ + tanh((time-16691.000n)/tau)-tanh((time-17575.000n)/tau) + tanh((time-17731.000n)/tau)-tanh((time-18615.000n)/tau)
+ + tanh((time-18771.000n)/tau)-tanh((time-19655.000n)/tau) + tanh((time-19811.000n)/tau)-tanh((time-20695.000n)/tau)
+ + tanh((time-20851.000n)/tau)-tanh((time-21735.000n)/tau) + tanh((time-21891.000n)/tau)-tanh((time-22775.000n)/tau)
+ + tanh((time-22931.000n)/tau)-tanh((time-23815.000n)/tau) + tanh((time-23971.000n)/tau)-tanh((time-24855.000n)/tau))
Bcb cb 0 V = {vdd} * 0.5 * (
+ tanh((time-51.000n)/tau)-tanh((time-571.000n)/tau) + tanh((time-1091.000n)/tau)-tanh((time-1611.000n)/tau)
+ + tanh((time-2131.000n)/tau)-tanh((time-2651.000n)/tau) + tanh((time-3171.000n)/tau)-tanh((time-3691.000n)/tau)
+ + tanh((time-4211.000n)/tau)-tanh((time-4731.000n)/tau) + tanh((time-5252.000n)/tau)-tanh((time-5772.000n)/tau)
+ + tanh((time-6293.000n)/tau)-tanh((time-6813.000n)/tau) + tanh((time-7336.000n)/tau)-tanh((time-7856.000n)/tau)
+ + tanh((time-8370.000n)/tau)-tanh((time-8890.000n)/tau) + tanh((time-9409.000n)/tau)-tanh((time-9929.000n)/tau)
+ + tanh((time-10446.000n)/tau)-tanh((time-10966.000n)/tau) + tanh((time-11451.000n)/tau)-tanh((time-11971.000n)/tau)
+ + tanh((time-12531.000n)/tau)-tanh((time-13051.000n)/tau) + tanh((time-13571.000n)/tau)-tanh((time-14091.000n)/tau)
+ + tanh((time-14611.000n)/tau)-tanh((time-15091.000n)/tau) + tanh((time-15651.000n)/tau)-tanh((time-16171.000n)/tau)
+ + tanh((time-17055.000n)/tau)-tanh((time-17211.000n)/tau) + tanh((time-18095.000n)/tau)-tanh((time-18251.000n)/tau)
+ + tanh((time-19135.000n)/tau)-tanh((time-19291.000n)/tau) + tanh((time-20175.000n)/tau)-tanh((time-20331.000n)/tau)
+ + tanh((time-21215.000n)/tau)-tanh((time-21371.000n)/tau) + tanh((time-22255.000n)/tau)-tanh((time-22411.000n)/tau)
+ + tanh((time-23295.000n)/tau)-tanh((time-23451.000n)/tau) + tanh((time-24335.000n)/tau)-tanh((time-24491.000n)/tau))
* the comparators' output inverters (as in pwmcmp) on AVDD/AVSS: IN high = leg low
XMOPA INA ca AVDD AVDD sg13_hv_pmos w=4u l=0.45u ng=1
XMONA INA ca AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1
XMOPB INB cb AVDD AVDD sg13_hv_pmos w=4u l=0.45u ng=1
XMONB INB cb AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1
* HOLD from its level shifter, released (low), through 2 kohm
Rhd AVSS HOLD 2k

xdrva INA HOLD GPA GNA PVDD PGND driver
xdrvb INB HOLD GPB GNB PVDD PGND driver
xla OUTA GPA GNA PVDD PGND hbleg
xlb OUTB GPB GNB PVDD PGND hbleg

* wire loads between the blocks (analog.spice)
XWIA INA AVSS cparasitic C=40f
XWIB INB AVSS cparasitic C=40f
XWH HOLD AVSS cparasitic C=40f
XWGPA GPA PGND cparasitic C=150f
XWGNA GNA PGND cparasitic C=150f
XWGPB GPB PGND cparasitic C=150f
XWGNB GNB PGND cparasitic C=150f
XWOA OUTA AVSS cparasitic C=300f
XWOB OUTB AVSS cparasitic C=300f

* outputs through their pins to the receiver: 32 ohm + 30 uH
xpk_oa OUTA pa pkg
xpk_ob OUTB pb pkg
Rload pa ld1 32
Lload ld1 ld2 30u
Vload ld2 pb 0

* measuring fixtures (bench only): constant-current thresholds of one 8.5u finger at 100 nA x W/L, referred to the
* die rails, so that a gate is 'off' when it crosses them
XNT tn tn 0 0 sg13_hv_nmos w=8.5u l=0.45u ng=1
INT pvdd_b tn 1.89u
XPT tp tp pvdd_b pvdd_b sg13_hv_pmos w=8.5u l=0.45u ng=1
IPT tp 0 1.89u
Bdgna dgna 0 V = v(GNA) - v(PGND) - v(tn)
Bdgpa dgpa 0 V = v(GPA) - v(PVDD) + v(pvdd_b) - v(tp)
Bdgnb dgnb 0 V = v(GNB) - v(PGND) - v(tn)
Bdgpb dgpb 0 V = v(GPB) - v(PVDD) + v(pvdd_b) - v(tp)

.save v(INA) v(INB) v(OUTA) v(OUTB) v(GPA) v(GNA) v(GPB) v(GNB) v(dgna) v(dgpa) v(dgnb) v(dgpb)
.save i(Vload) i(Vpv) v(pvdd_b) v(PVDD) v(PGND)
.save @n.xla.xmp.nsg13_hv_pmos[ids] @n.xla.xmn.nsg13_hv_nmos[ids] @n.xlb.xmp.nsg13_hv_pmos[ids] @n.xlb.xmn.nsg13_hv_nmos[ids]
.tran 0.1n 25.06u 0 1n

.control
run
let hv = v(pvdd_b)[0] / 2
let v10 = 0.1 * v(pvdd_b)[0]
let v90 = 0.9 * v(pvdd_b)[0]
* idle (cycle 3) and M = 0.7 (last cycle): delays and gate non-overlap of both legs; OUTA edge times
meas tran dly_r_ia_i when v(INA)=hv fall=1 from=3168n to=3201n
meas tran dly_r_ia_o when v(OUTA)=hv rise=1 from=3168n to=3201n
let dly_r_ia = (dly_r_ia_o - dly_r_ia_i) * 1e9
meas tran dly_f_ia_i when v(INA)=hv rise=1 from=3688n to=3721n
meas tran dly_f_ia_o when v(OUTA)=hv fall=1 from=3688n to=3721n
let dly_f_ia = (dly_f_ia_o - dly_f_ia_i) * 1e9
meas tran dd_r_ia_a when v(dgna)=0 fall=1 from=3168n to=3201n
meas tran dd_r_ia_b when v(dgpa)=0 fall=1 from=3168n to=3201n
let dd_r_ia = (dd_r_ia_b - dd_r_ia_a) * 1e9
meas tran dd_f_ia_a when v(dgpa)=0 rise=1 from=3688n to=3721n
meas tran dd_f_ia_b when v(dgna)=0 rise=1 from=3688n to=3721n
let dd_f_ia = (dd_f_ia_b - dd_f_ia_a) * 1e9
meas tran dly_r_ma_i when v(INA)=hv fall=1 from=23968n to=24001n
meas tran dly_r_ma_o when v(OUTA)=hv rise=1 from=23968n to=24001n
let dly_r_ma = (dly_r_ma_o - dly_r_ma_i) * 1e9
meas tran dly_f_ma_i when v(INA)=hv rise=1 from=24852n to=24885n
meas tran dly_f_ma_o when v(OUTA)=hv fall=1 from=24852n to=24885n
let dly_f_ma = (dly_f_ma_o - dly_f_ma_i) * 1e9
meas tran dd_r_ma_a when v(dgna)=0 fall=1 from=23968n to=24001n
meas tran dd_r_ma_b when v(dgpa)=0 fall=1 from=23968n to=24001n
let dd_r_ma = (dd_r_ma_b - dd_r_ma_a) * 1e9
meas tran dd_f_ma_a when v(dgpa)=0 rise=1 from=24852n to=24885n
meas tran dd_f_ma_b when v(dgna)=0 rise=1 from=24852n to=24885n
let dd_f_ma = (dd_f_ma_b - dd_f_ma_a) * 1e9
meas tran dly_r_ib_i when v(INB)=hv fall=1 from=3168n to=3201n
meas tran dly_r_ib_o when v(OUTB)=hv rise=1 from=3168n to=3201n
let dly_r_ib = (dly_r_ib_o - dly_r_ib_i) * 1e9
meas tran dly_f_ib_i when v(INB)=hv rise=1 from=3688n to=3721n
meas tran dly_f_ib_o when v(OUTB)=hv fall=1 from=3688n to=3721n
let dly_f_ib = (dly_f_ib_o - dly_f_ib_i) * 1e9
meas tran dd_r_ib_a when v(dgnb)=0 fall=1 from=3168n to=3201n
meas tran dd_r_ib_b when v(dgpb)=0 fall=1 from=3168n to=3201n
let dd_r_ib = (dd_r_ib_b - dd_r_ib_a) * 1e9
meas tran dd_f_ib_a when v(dgpb)=0 rise=1 from=3688n to=3721n
meas tran dd_f_ib_b when v(dgnb)=0 rise=1 from=3688n to=3721n
let dd_f_ib = (dd_f_ib_b - dd_f_ib_a) * 1e9
meas tran dly_r_mb_i when v(INB)=hv fall=1 from=24332n to=24365n
meas tran dly_r_mb_o when v(OUTB)=hv rise=1 from=24332n to=24365n
let dly_r_mb = (dly_r_mb_o - dly_r_mb_i) * 1e9
meas tran dly_f_mb_i when v(INB)=hv rise=1 from=24488n to=24521n
meas tran dly_f_mb_o when v(OUTB)=hv fall=1 from=24488n to=24521n
let dly_f_mb = (dly_f_mb_o - dly_f_mb_i) * 1e9
meas tran dd_r_mb_a when v(dgnb)=0 fall=1 from=24332n to=24365n
meas tran dd_r_mb_b when v(dgpb)=0 fall=1 from=24332n to=24365n
let dd_r_mb = (dd_r_mb_b - dd_r_mb_a) * 1e9
meas tran dd_f_mb_a when v(dgpb)=0 rise=1 from=24488n to=24521n
meas tran dd_f_mb_b when v(dgnb)=0 rise=1 from=24488n to=24521n
let dd_f_mb = (dd_f_mb_b - dd_f_mb_a) * 1e9
meas tran rise_idle_ns_s trig v(OUTA) val=v10 rise=1 targ v(OUTA) val=v90 rise=1 from=3168n to=3201n
let rise_idle_ns = rise_idle_ns_s * 1e9
meas tran fall_idle_ns_s trig v(OUTA) val=v90 fall=1 targ v(OUTA) val=v10 fall=1 from=3688n to=3721n
let fall_idle_ns = fall_idle_ns_s * 1e9
meas tran rise_m7_ns_s trig v(OUTA) val=v10 rise=1 targ v(OUTA) val=v90 rise=1 from=23968n to=24001n
let rise_m7_ns = rise_m7_ns_s * 1e9
meas tran fall_m7_ns_s trig v(OUTA) val=v90 fall=1 targ v(OUTA) val=v10 fall=1 from=24852n to=24885n
let fall_m7_ns = fall_m7_ns_s * 1e9
let dead_rise_ns = max(max(dd_r_ia, dd_r_ib), max(dd_r_ma, dd_r_mb))
let dead_fall_ns = max(max(dd_f_ia, dd_f_ib), max(dd_f_ma, dd_f_mb))
let dead_min_ns = min(min(min(dd_r_ia, dd_r_ib), min(dd_r_ma, dd_r_mb)), min(min(dd_f_ia, dd_f_ib), min(dd_f_ma, dd_f_mb)))
let delay_rise_ns = dly_r_ma
let delay_fall_ns = dly_f_ma
let delay_mismatch_ns = dly_r_ma - dly_f_ma
let delay_mismatch_idle_ns = dly_r_ia - dly_f_ia
* each edge with the load current for it (leg B at M = 0.7: current into B, its rise soft and its fall hard),
* and with none (leg A at idle): the loop model's driver delays
let delay_b_rise_ns = dly_r_mb
let delay_b_fall_ns = dly_f_mb
let delay_idle_rise_ns = dly_r_ia
let delay_idle_fall_ns = dly_f_ia
* leg B delay against leg A edge offsets
meas tran xr_ref_i when v(INB)=hv fall=1 from=11448n to=11481n
meas tran xr_ref_o when v(OUTB)=hv rise=1 from=11448n to=11481n
let xr_ref = (xr_ref_o - xr_ref_i) * 1e9
meas tran xf_ref_i when v(INB)=hv rise=1 from=15088n to=15121n
meas tran xf_ref_o when v(OUTB)=hv fall=1 from=15088n to=15121n
let xf_ref = (xf_ref_o - xf_ref_i) * 1e9
let cross_shift_ns = 0
meas tran xr0_i when v(INB)=hv fall=1 from=4208n to=4241n
meas tran xr0_o when v(OUTB)=hv rise=1 from=4208n to=4241n
let xr0 = (xr0_o - xr0_i) * 1e9
meas tran xf0_i when v(INB)=hv rise=1 from=4728n to=4761n
meas tran xf0_o when v(OUTB)=hv fall=1 from=4728n to=4761n
let xf0 = (xf0_o - xf0_i) * 1e9
let xr_0 = xr0 - xr_ref
let xf_0 = xf0 - xf_ref
let cross_shift_ns = max(cross_shift_ns, max(abs(xr_0), abs(xf_0)))
meas tran xr1_i when v(INB)=hv fall=1 from=5249n to=5282n
meas tran xr1_o when v(OUTB)=hv rise=1 from=5249n to=5282n
let xr1 = (xr1_o - xr1_i) * 1e9
meas tran xf1_i when v(INB)=hv rise=1 from=5769n to=5802n
meas tran xf1_o when v(OUTB)=hv fall=1 from=5769n to=5802n
let xf1 = (xf1_o - xf1_i) * 1e9
let xr_p1 = xr1 - xr_ref
let xf_p1 = xf1 - xf_ref
let cross_shift_ns = max(cross_shift_ns, max(abs(xr_p1), abs(xf_p1)))
meas tran xr2_i when v(INB)=hv fall=1 from=6290n to=6323n
meas tran xr2_o when v(OUTB)=hv rise=1 from=6290n to=6323n
let xr2 = (xr2_o - xr2_i) * 1e9
meas tran xf2_i when v(INB)=hv rise=1 from=6810n to=6843n
meas tran xf2_o when v(OUTB)=hv fall=1 from=6810n to=6843n
let xf2 = (xf2_o - xf2_i) * 1e9
let xr_p2 = xr2 - xr_ref
let xf_p2 = xf2 - xf_ref
let cross_shift_ns = max(cross_shift_ns, max(abs(xr_p2), abs(xf_p2)))
meas tran xr3_i when v(INB)=hv fall=1 from=7333n to=7366n
meas tran xr3_o when v(OUTB)=hv rise=1 from=7333n to=7366n
let xr3 = (xr3_o - xr3_i) * 1e9
meas tran xf3_i when v(INB)=hv rise=1 from=7853n to=7886n
meas tran xf3_o when v(OUTB)=hv fall=1 from=7853n to=7886n
let xf3 = (xf3_o - xf3_i) * 1e9
let xr_p5 = xr3 - xr_ref
let xf_p5 = xf3 - xf_ref
let cross_shift_ns = max(cross_shift_ns, max(abs(xr_p5), abs(xf_p5)))
meas tran xr4_i when v(INB)=hv fall=1 from=8367n to=8400n
meas tran xr4_o when v(OUTB)=hv rise=1 from=8367n to=8400n
let xr4 = (xr4_o - xr4_i) * 1e9
meas tran xf4_i when v(INB)=hv rise=1 from=8887n to=8920n
meas tran xf4_o when v(OUTB)=hv fall=1 from=8887n to=8920n
let xf4 = (xf4_o - xf4_i) * 1e9
let xr_m1 = xr4 - xr_ref
let xf_m1 = xf4 - xf_ref
let cross_shift_ns = max(cross_shift_ns, max(abs(xr_m1), abs(xf_m1)))
meas tran xr5_i when v(INB)=hv fall=1 from=9406n to=9439n
meas tran xr5_o when v(OUTB)=hv rise=1 from=9406n to=9439n
let xr5 = (xr5_o - xr5_i) * 1e9
meas tran xf5_i when v(INB)=hv rise=1 from=9926n to=9959n
meas tran xf5_o when v(OUTB)=hv fall=1 from=9926n to=9959n
let xf5 = (xf5_o - xf5_i) * 1e9
let xr_m2 = xr5 - xr_ref
let xf_m2 = xf5 - xf_ref
let cross_shift_ns = max(cross_shift_ns, max(abs(xr_m2), abs(xf_m2)))
meas tran xr6_i when v(INB)=hv fall=1 from=10443n to=10476n
meas tran xr6_o when v(OUTB)=hv rise=1 from=10443n to=10476n
let xr6 = (xr6_o - xr6_i) * 1e9
meas tran xf6_i when v(INB)=hv rise=1 from=10963n to=10996n
meas tran xf6_o when v(OUTB)=hv fall=1 from=10963n to=10996n
let xf6 = (xf6_o - xf6_i) * 1e9
let xr_m5 = xr6 - xr_ref
let xf_m5 = xf6 - xf_ref
let cross_shift_ns = max(cross_shift_ns, max(abs(xr_m5), abs(xf_m5)))
* die rails
let gb = abs(v(PGND))
let pb = abs(v(pvdd_b) - v(PVDD))
meas tran pgnd_bounce max gb from=1040n to=25060n
meas tran pvdd_bounce max pb from=1040n to=25060n
meas tran pgnd_b_idle max gb from=2080n to=4160n
meas tran pvdd_b_idle max pb from=2080n to=4160n
let pgnd_bounce_mv = pgnd_bounce * 1000
let pvdd_bounce_mv = pvdd_bounce * 1000
let pgnd_bounce_idle_mv = pgnd_b_idle * 1000
let pvdd_bounce_idle_mv = pvdd_b_idle * 1000
* shoot-through: overlap of the forward currents of each leg
let fpa = @n.xla.xmp.nsg13_hv_pmos[ids] * (v(PVDD) gt v(OUTA))
let fna = @n.xla.xmn.nsg13_hv_nmos[ids] * (v(OUTA) gt v(PGND))
let ova = (fpa + fna - abs(fpa - fna)) / 2
meas tran sha max ova from=1040n to=25060n
let fpb = @n.xlb.xmp.nsg13_hv_pmos[ids] * (v(PVDD) gt v(OUTB))
let fnb = @n.xlb.xmn.nsg13_hv_nmos[ids] * (v(OUTB) gt v(PGND))
let ovb = (fpb + fnb - abs(fpb - fnb)) / 2
meas tran shb max ovb from=1040n to=25060n
let shoot_ma = max(sha, shb) * 1000
* efficiency, load current and Rp + Rn at M = 0.7; idle current
let pin = -v(pvdd_b) * i(vpv)
let pld = 32 * i(vload) * i(vload)
meas tran pin_w avg pin from=22880n to=24960n
meas tran pld_w avg pld from=22880n to=24960n
meas tran iload_pk max i(vload) from=22880n to=24960n
let eff_pct = 100 * pld_w / pin_w
let iload_ma = iload_pk * 1000
let shoot_pct = 100 * shoot_ma / iload_ma
let vpath = v(PVDD) - v(OUTA) + v(OUTB) - v(PGND)
meas tran vron find vpath at=24282n
meas tran iron find i(vload) at=24282n
let ron_ohm = vron / iron
let vpa = v(PVDD) - v(OUTA)
meas tran vrp find vpa at=24282n
let rp_ohm = vrp / iron
let rn_ohm = ron_ohm - rp_ohm
* losses other than conduction in the die: power into the die rails minus power out of the die outputs minus
* I^2 (Rp + Rn): gate drive, drivers, switching and the damping resistors of the decap units
let pdie = -(v(PVDD) - v(PGND)) * i(vpv)
let pout = (v(OUTA) - v(OUTB)) * i(vload)
meas tran pdie_w avg pdie from=22880n to=24960n
meas tran pout_w avg pout from=22880n to=24960n
let psw_mw = (pdie_w - pout_w - pld_w / 32 * ron_ohm) * 1000
let ipv = -i(vpv)
meas tran iidle avg ipv from=2080n to=4160n
let idle_ma = iidle * 1000
* time points per bridge edge
let tpts = time
let pts_edge_max = 0
let pts_edge_sum = 0
let pts_edge_head_sum = 0
let wv = (tpts ge (dly_r_ia_i - 0.5e-9)) * (tpts lt (dly_r_ia_i + 20e-9))
let pts0 = mean(wv) * length(wv)
let wv = (tpts ge (dly_r_ia_i - 0.5e-9)) * (tpts lt (dly_r_ia_i + 6e-9))
let pts_edge_head_sum = pts_edge_head_sum + mean(wv) * length(wv)
let pts_edge_max = max(pts_edge_max, pts0)
let pts_edge_sum = pts_edge_sum + pts0
let wv = (tpts ge (dly_f_ia_i - 0.5e-9)) * (tpts lt (dly_f_ia_i + 20e-9))
let pts1 = mean(wv) * length(wv)
let wv = (tpts ge (dly_f_ia_i - 0.5e-9)) * (tpts lt (dly_f_ia_i + 6e-9))
let pts_edge_head_sum = pts_edge_head_sum + mean(wv) * length(wv)
let pts_edge_max = max(pts_edge_max, pts1)
let pts_edge_sum = pts_edge_sum + pts1
let wv = (tpts ge (dly_r_ma_i - 0.5e-9)) * (tpts lt (dly_r_ma_i + 20e-9))
let pts4 = mean(wv) * length(wv)
let wv = (tpts ge (dly_r_ma_i - 0.5e-9)) * (tpts lt (dly_r_ma_i + 6e-9))
let pts_edge_head_sum = pts_edge_head_sum + mean(wv) * length(wv)
let pts_edge_max = max(pts_edge_max, pts4)
let pts_edge_sum = pts_edge_sum + pts4
let wv = (tpts ge (dly_f_ma_i - 0.5e-9)) * (tpts lt (dly_f_ma_i + 20e-9))
let pts5 = mean(wv) * length(wv)
let wv = (tpts ge (dly_f_ma_i - 0.5e-9)) * (tpts lt (dly_f_ma_i + 6e-9))
let pts_edge_head_sum = pts_edge_head_sum + mean(wv) * length(wv)
let pts_edge_max = max(pts_edge_max, pts5)
let pts_edge_sum = pts_edge_sum + pts5
let wv = (tpts ge (dly_r_mb_i - 0.5e-9)) * (tpts lt (dly_r_mb_i + 20e-9))
let pts6 = mean(wv) * length(wv)
let wv = (tpts ge (dly_r_mb_i - 0.5e-9)) * (tpts lt (dly_r_mb_i + 6e-9))
let pts_edge_head_sum = pts_edge_head_sum + mean(wv) * length(wv)
let pts_edge_max = max(pts_edge_max, pts6)
let pts_edge_sum = pts_edge_sum + pts6
let wv = (tpts ge (dly_f_mb_i - 0.5e-9)) * (tpts lt (dly_f_mb_i + 20e-9))
let pts7 = mean(wv) * length(wv)
let wv = (tpts ge (dly_f_mb_i - 0.5e-9)) * (tpts lt (dly_f_mb_i + 6e-9))
let pts_edge_head_sum = pts_edge_head_sum + mean(wv) * length(wv)
let pts_edge_max = max(pts_edge_max, pts7)
let pts_edge_sum = pts_edge_sum + pts7
let pts_edge_mean = pts_edge_sum / 6
let pts_edge_head_mean = pts_edge_head_sum / 6
let pts_edge_tail_mean = pts_edge_mean - pts_edge_head_mean
print dead_rise_ns dead_fall_ns dead_min_ns
print dd_r_ia dd_f_ia dd_r_ma dd_f_ma dd_r_mb dd_f_mb
print rise_idle_ns fall_idle_ns rise_m7_ns fall_m7_ns
print delay_rise_ns delay_fall_ns delay_mismatch_ns delay_mismatch_idle_ns
print delay_b_rise_ns delay_b_fall_ns delay_idle_rise_ns delay_idle_fall_ns
print shoot_ma shoot_pct iload_ma
print ron_ohm rp_ohm rn_ohm eff_pct psw_mw idle_ma
print cross_shift_ns
print xr_0 xr_p1 xr_p2 xr_p5 xr_m1 xr_m2 xr_m5
print xf_0 xf_p1 xf_p2 xf_p5 xf_m1 xf_m2 xf_m5
print pgnd_bounce_mv pvdd_bounce_mv pgnd_bounce_idle_mv pvdd_bounce_idle_mv
print pts_edge_mean pts_edge_max pts_edge_head_mean pts_edge_tail_mean
.endc
.end
