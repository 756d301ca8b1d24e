pwmcmp bench: the core's two PWM comparators against a triangle, their other inputs stepped across the input range
* The core (spice/core.spice, or the drawn core's extraction) with its OTA unbiased: IB_OTA tied to AVDD turns
* off every mirror of the OTA, so that its outputs OUTP and OUTN (comparator A's and B's INN) are the bench's to
* drive; RST low, the OTA's inputs held at 1.1 V. Each comparator as the core connects it (the triangle at INP,
* the OTA output at INN: PWMA is high while the triangle is above OUTP, and the driver's input is active low),
* loaded by its leg driver (the driver cell, HOLD high so that its gates rest, with 40 fF of wire between),
* biased by 5 uA drawn from its IB pin by a source with 10 Mohm across it (the bias cell's NMOS mirror), EN from
* a level shifter through 2 kohm; every supply and ground pin through the package (benches/board.spice), one
* on-die decoupling unit on AVDD. Both comparators see the same level, so they flip together as at idle (BD).
* INP is the triangle: a PWL triangle VTL..VTH (AVDD/4..AVDD/2) at 0.96 MHz through 1 kohm. The carrier's
* TRI node is its timing capacitor (>= 8 pF) with the charge current source; 1 kohm is the larger impedance
* above 20 MHz, where the comparator's flip pulls charge through its input pair (kickback), and its 0.3 ns
* of RC lag is outside the figure, which is read at the pins.
* INN of each is an OTA output: held by a stiff source, as the OTA's output is above 20 MHz (its Miller
* capacitor and the T network's 20 pF of C2 on it), at one of nine levels in turn: VTL - 0.4 V and VTH + 0.4 V
* (the clamp), VTL - 0.15 V and VTH + 0.15 V (the clamped swing and margin), and VTL + 0.1, 0.3, 0.5, 0.7
* and 0.9 of the swing, where the triangle crosses it.
* Figures:
*   delay_rise_ns, delay_fall_ns: worst over the crossing levels and the two comparators, from the triangle crossing the OTA output
*     (at the pins) to OUT at AVDD/2; rise is OUT rising (triangle rising through it), fall is OUT falling
*   delay_atNN_rise_ns, delay_atNN_fall_ns: comparator A at each crossing level, NN % of the swing above VTL
*     (the real-number model takes the delays against crossing level); delay_b_atNN_*: comparator B
*   delay_slope75_rise_ns, delay_slope75_fall_ns: comparator A at the middle level with the triangle at 3/4
*     of its slope (the model's delay against the relative slope at the crossing)
*   delay_ns: the worse of the two
*   delay_span_ns: largest minus smallest delay over the crossing levels and both comparators, rise and fall
*     each, the worse
*   wrong_levels: levels and comparators at which OUT made other than two edges per period (crossing levels) or left the
*     level it must hold (the four levels beyond the triangle: high below the valley, low above the peak)
*   hyst_mv, trip_mv: a slow triangle (+-40 mV about the middle level, 100 us period) both ways: the
*     difference of comparator A's two trip points, and their mean (triangle minus OTA output at the centre:
*     the input offset); hyst_b_mv, trip_b_mv: comparator B
*   iq_ua: mean AVDD current over two carrier periods at the middle level, for one comparator (half the two)
*   ipd_ua, out_pd_v: AVDD current of both and the higher output with EN low and the bias currents 0
.include ../build/netlist/ota.spice
.include ../build/netlist/pwmcmp.spice
.include ../spice/core.spice
.include ../build/netlist/driver.spice
.include ../build/netlist/decap.spice
.param vdd=3.3 dvdd=1.2
.param vinp=1.2 tlo={vdd/4} thi={vdd/2} tper=1.0416667u enl={vdd} ibias=5u rbias=10meg

* supplies: each pin through 1 nH + 50 mohm, 0.5 pF of lead, 10 ohm across the 1 nH
vavdd avdd0 0 {vdd}
vpvdd pvdd0 0 {vdd}
xpk_avdd avdd0 avdd pkg
xpk_avss avss 0 pkg
xpk_pvdd pvdd0 pvdd pkg
xpk_pgnd pgnd 0 pkg
* on-die AVDD decoupling, one unit (10 pF in series with 26 ohm)
xdc avdd avss decap
* a copy of the supply for the control block
vref vref 0 {vdd}

* bias: 5 uA drawn from each IB by the bias cell's NMOS mirror (10 Mohm output resistance)
ibias iba avss {ibias}
rbias iba avss {rbias}
ibiasb ibb avss {ibias}
rbiasb ibb avss {rbias}
* the OTA: unbiased (IB_OTA at AVDD), released (RST low through 2 kohm), its inputs at 1.1 V through 100 kohm,
* its VCM, VTH and VTL pins at their levels (AVDD x 3/8, 1/2, 1/4)
rrst rst avss 2k
vsum sum_s 0 1.1
rsp sum_s sump 100k
rsn sum_s sumn 100k
evcm vcmo 0 avdd avss 0.375
evth vth 0 avdd avss 0.5
evtl vtl 0 avdd avss 0.25
* EN: a level-shifter output (AVDD level) through 2 kohm
ven en_s 0 {enl}
ren en_s en 2k
* the OTA outputs, driven stiffly (the unbiased OTA's output stage still sinks some 150 uA from its
* floating first-stage node, which 1 kohm would turn into a 150 mV error of level)
vinp inp 0 {vinp}
einpb inpb 0 inp 0 1
* the triangle, three periods from its valley, through 1 kohm, 30 fF of TRI wire
vtri tri_s 0 pwl(0 {tlo} {0.5*tper} {thi} {tper} {tlo} {1.5*tper} {thi} {2*tper} {tlo}
+ {2.5*tper} {thi} {3*tper} {tlo})
rtri tri_s tri 1k
ctri tri 0 30f

xdut sump sumn inp inpb tri out outb vcmo vth vtl avdd iba ibb rst en avdd avss core
* load: 40 fF of wire and the leg's driver, its HOLD high (from a level shifter through 2 kohm) so that its
* outputs rest at PVDD, each loaded by a leg's gate bus (the leg's gates are left out: they do not move)
cwout out 0 40f
cwoutb outb 0 40f
rhold pvdd hold 2k
xdrv out hold gp gn pvdd pgnd driver
xdrvb outb hold gpb gnb pvdd pgnd driver
cgp gp pvdd 1p
cgn gn pgnd 1p
cgpb gpb pvdd 1p
cgnb gnb pgnd 1p

.subckt pkg pin die
rpk pin mid 50m
cpk mid 0 0.5p
lpk mid die 1n
rpkd mid die 10
.ends pkg

.save v(inp) v(tri) v(out) v(outb) v(vref) i(vavdd)

.control
set noaskquit
op
let x = v(vref)
set vv = "$&x"
let x = $vv/2
set vhalf = "$&x"
let x = $vv/4
set vtl = "$&x"
let x = $vv/2
set vth = "$&x"
let x = 1/0.96e6
set tp = "$&x"
set dr_max = 0
set df_max = 0
set dr_min = 1
set df_min = 1
set wrong = 0
set lost = 0
* crossing levels, as fractions of the triangle's swing
foreach p 10 30 50 70 90
  let x = $vtl + $p/100*($vth - $vtl)
  alterparam vinp = $&x
  reset
  tran 2n 3.125u
  let vd = v(tri) - v(inp)
  * comparator A (PWMA, o = 1), then B (PWMB, o = 2)
  foreach o 1 2
  if $o = 1
    let vo = v(out) - $vhalf
    set nm = "delay"
  else
    let vo = v(outb) - $vhalf
    set nm = "delay_b"
  end
  * the crossings and OUT edges of the second and third periods
  * a measure that fails keeps the value it had: each starts from -1, and a level with one left at -1
  * counts as wrong and gives no delay
  foreach k 1 2
    let tcr = -1
    let tcf = -1
    let tof = -1
    let tor = -1
    meas tran tcr when vd=0 rise=$k from=$tp
    meas tran tcf when vd=0 fall=$k from=$tp
    if (tcr > 0) & (tcf > 0)
      meas tran tor when vo=0 rise=1 from=$&tcr
      meas tran tof when vo=0 fall=1 from=$&tcf
    end
    if (tcr < 0) | (tcf < 0) | (tof < 0) | (tor < 0)
      let x = $wrong + 1
      set wrong = "$&x"
      set lost = 1
      let tor = tcr
      let tof = tcf
    end
    let dfl = tof - tcf
    let drs = tor - tcr
    echo "{$nm} level $p % period $k: fall $&dfl rise $&drs"
    if dfl > $df_max
      set df_max = "$&dfl"
    end
    if dfl < $df_min
      set df_min = "$&dfl"
    end
    if drs > $dr_max
      set dr_max = "$&drs"
    end
    if drs < $dr_min
      set dr_min = "$&drs"
    end
  end
  let x = drs*1e9
  echo "{$nm}_at{$p}_rise_ns = $&x"
  let x = dfl*1e9
  echo "{$nm}_at{$p}_fall_ns = $&x"
  * OUT edges in the second and third periods: four
  let sg = vo gt 0
  let x = length(sg) - 1
  let ch = abs(sg[1,$&x] - sg[0,$&x - 1])*(time[1,$&x] gt $tp)
  let x = mean(ch)*length(ch)
  echo "{$nm} level $p %: $&x edges in two periods"
  if abs(x - 4) > 0.5
    let x = $wrong + 1
    set wrong = "$&x"
  end
  end
  if $p = 50
    meas tran iqm avg i(vavdd) from=$tp to=3.125u
    let x = -iqm*1e6/2
    set iq = "$&x"
  end
end
* beyond the triangle: with the OTA output below its valley OUT stays high, above its peak OUT stays low
foreach dv -0.4 -0.15 0.15 0.4
  if $dv < 0
    let x = $vtl + $dv
  else
    let x = $vth + $dv
  end
  alterparam vinp = $&x
  reset
  tran 2n 3.125u
  foreach o 1 2
    if $o = 1
      meas tran omax max v(out) from=$tp
      meas tran omin min v(out) from=$tp
    else
      meas tran omax max v(outb) from=$tp
      meas tran omin min v(outb) from=$tp
    end
    echo "level $dv beyond: comparator $o $&omin .. $&omax"
    let x = 0
    if ($dv < 0) & (omin < $vhalf)
      let x = 1
    end
    if ($dv > 0) & (omax > $vhalf)
      let x = 1
    end
    let x = x + $wrong
    set wrong = "$&x"
  end
end
* the middle level again with the triangle at 3/4 of its slope (same swing, period 4/3): the slope a
* comparator sees when the OTA's ripple runs with the triangle at the second crossing of a pulse; the
* real-number model takes comparator delay against that relative slope (comparator A)
let x = $vtl + 0.5*($vth - $vtl)
alterparam vinp = $&x
alterparam tper = 1.3888889u
reset
tran 2n 4.1666667u
let vd = v(tri) - v(inp)
let vo = v(out) - $vhalf
meas tran tcr when vd=0 rise=1 from=1.3888889u
meas tran tcf when vd=0 fall=1 from=1.3888889u
meas tran tor when vo=0 rise=1 from=$&tcr
meas tran tof when vo=0 fall=1 from=$&tcf
let x = (tor - tcr)*1e9
echo "delay_slope75_rise_ns = $&x"
let x = (tof - tcf)*1e9
echo "delay_slope75_fall_ns = $&x"
* slow triangle, +-40 mV about the middle level: the two trip points
let x = $vtl + 0.5*($vth - $vtl)
set vm = "$&x"
alterparam vinp = $vm
let x = $vm - 0.04
alterparam tlo = $&x
let x = $vm + 0.04
alterparam thi = $&x
alterparam tper = 100u
reset
tran 20n 100u
let vd = v(tri) - v(inp)
let vo = v(out) - $vhalf
meas tran tup when vo=0 rise=1
meas tran tdn when vo=0 fall=1
meas tran vup find vd at=tup
meas tran vdn find vd at=tdn
let x = (vup - vdn)*1e3
set hyst = "$&x"
let x = (vup + vdn)*0.5e3
set trip = "$&x"
let vo = v(outb) - $vhalf
meas tran tupb when vo=0 rise=1
meas tran tdnb when vo=0 fall=1
meas tran vupb find vd at=tupb
meas tran vdnb find vd at=tdnb
let x = (vupb - vdnb)*1e3
set hystb = "$&x"
let x = (vupb + vdnb)*0.5e3
set tripb = "$&x"
* EN low and the bias current off (the bias cell's mirror then leaks only)
alterparam enl = 0
alterparam ibias = 0
alterparam rbias = 1e12
alterparam tper = 1.0416667u
reset
tran 5n 5u
meas tran ipd avg i(vavdd) from=2.5u to=5u
meas tran opd max v(out) from=2.5u to=5u
meas tran opdb max v(outb) from=2.5u to=5u
let ipd_ua = -ipd*1e6
let out_pd_v = opd
if opdb > opd
  let out_pd_v = opdb
end
* figures
let delay_rise_ns = $dr_max*1e9
let delay_fall_ns = $df_max*1e9
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_rise_ns
  let delay_ns = delay_fall_ns
end
let span_r = ($dr_max - $dr_min)*1e9
let span_f = ($df_max - $df_min)*1e9
let delay_span_ns = span_r
if span_f > span_r
  let delay_span_ns = span_f
end
let wrong_levels = $wrong
let hyst_mv = $hyst
let trip_mv = $trip
let iq_ua = $iq
* a delay that could not be measured leaves the delay figures out, so that their rows fail
if $lost = 0
  echo "delay_ns = $&delay_ns"
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_fall_ns = $&delay_fall_ns"
  echo "delay_span_ns = $&delay_span_ns"
end
echo "wrong_levels = $&wrong_levels"
echo "hyst_mv = $&hyst_mv"
echo "trip_mv = $&trip_mv"
echo "hyst_b_mv = $hystb"
echo "trip_b_mv = $tripb"
echo "iq_ua = $&iq_ua"
echo "ipd_ua = $&ipd_ua"
echo "out_pd_v = $&out_pd_v"
.endc
.end
