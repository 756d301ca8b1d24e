Atimbre ota_core bench: the loop gains of the ota bench on the core as drawn (signoff/core.toml)
* The circuit and the three AC runs are the ota bench's; the output-clamp figures are left out, since they
* probe the OTA's devices by hierarchical name and the extracted core is flat.
* DC: OUTP/OUTN close to FBA/FBB through bench inductors, each in series with AVDD/8, so that FBA/FBB sit at
* PVDD/2 as the bridge's outputs do while VOP/VON sit at VCMO = 3/8 AVDD (the bridge path at DC); FBA/FBB are
* AC-grounded, so at AC only the T network closes the loop. The differential loop is broken at the OTA output,
* between the core's OUTP/OUTN (driver side, comparators kept) and the T network (load side), with a series
* voltage probe and a shunt current probe (Middlebrook): 1/(1+T) = 1/(1+Tv) + 1/(1+Ti) = v_load(run V) + i_load(run I).
* The CMFB loop closes inside the ota cell at its output node, which the output port cannot open: its gain
* is taken from the closed-loop response at its reference pin VCM, T = H/(1-H), H = vocm/vcm (unity sense).
.include ../build/netlist/tnet.spice
.include ../spice/core.spice
.param vdd=3.3 dvdd=1.2

* supply and ground through 1 nH + 50 mohm of package each
Vsup avdd_b 0 {vdd}
Lpkd avdd_b avdd_l 1n
Rpkd avdd_l AVDD 50m
Lpks 0 avss_l 1n
Rpks avss_l AVSS 50m

* VCM (the T networks' Rx return) as the bias cell makes it: an AVDD/2 divider (100 k Thevenin) decoupled by 20 pF
Rvc1 AVDD VCM 200k
Rvc2 VCM AVSS 200k
Cvc VCM AVSS 20p
* the carrier's ladder: VTH = AVDD/2, VCMO = 3/8 AVDD, VTL = AVDD/4 (4:1:1:2, 25 k units as the carrier's order);
* the OTA's CMFB reference pin takes VCMO through its own series source for the CMFB loop-gain run
Rl1 AVDD VTH 100k
Rl2 VTH VCMOL 25k
Rl3 VCMOL VTL 25k
Rl4 VTL AVSS 50k
Cl VCMOL AVSS 2p
Vcmac VCMO VCMOL dc 0 ac 0
* triangle held at its midpoint VCMO through 1 k
Etri tri_s 0 VCMOL 0 1
Rtri tri_s TRI 1k
* bias: 5 uA sinks with 20 Mohm output resistance, as the bias cell's NMOS mirror outputs
Ib1 IBO 0 5u
Rb1 IBO 0 20Meg
Ib2 IBA 0 5u
Rb2 IBA 0 20Meg
Ib3 IBB 0 5u
Rb3 IBB 0 20Meg
* control lines from the level shifters through 2 k: RST low (released), EN high
Vrst rst_s 0 0
Rrst rst_s RST 2k
Ven en_s 0 {vdd}
Ren en_s EN 2k
* audio inputs at 0.9 V CM through 1 k (stepped to +- AVDD/16 about it for the clamp figures)
Vinp inp_s 0 0.9
Rinp inp_s INP 1k
Vinn inn_s 0 0.9
Rinn inn_s INN 1k

* the block and its network
xcore SUMP SUMN OPD OND TRI PWMA PWMB VCMO VTH VTL IBO IBA IBB RST EN AVDD AVSS core
xtnet INP INN SUMP SUMN OPL ONL FBA FBB VCM AVSS tnet
* loop-break probes: Vp* in series (load side +), Ip* into the driver side
Vpp OPL OPD dc 0 ac 0
Vpn ONL OND dc 0 ac 0
Ipp 0 OPD dc 0 ac 0
Ipn 0 OND dc 0 ac 0
* DC path standing for the bridge: OUTA follows VOP, OUTB follows VON, each lifted by AVDD/8 so that FBA/FBB
* sit at AVDD/2 as the bridge's outputs do at idle (VOP at VCMO = 3/8 AVDD); AC-grounded
Lfa OPL fa1 1k
Efa FBA fa1 AVDD AVSS 0.125
Cfa FBA 0 1
Lfb ONL fb1 1k
Efb FBB fb1 AVDD AVSS 0.125
Cfb FBB 0 1
* each comparator loaded by its leg driver's input: an hv inverter and 10 fF of wire
xdap PWMAB PWMA AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xdan PWMAB PWMA AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Cwa PWMA AVSS 10f
xdbp PWMBB PWMB AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xdbn PWMBB PWMB AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Cwb PWMB AVSS 10f

.control
set num_threads=1
op
let vocm = (v(opd) + v(ond))/2
let vod_mv = 1000*(v(opd) - v(ond))
let vsum = (v(sump) + v(sumn))/2
let iota_ua = -1e6*i(vsup)
echo "vocm = $&vocm"
echo "vod_mv = $&vod_mv"
echo "vsum = $&vsum"
echo "vcm_ref = $&v(vcm)"
echo "idd_ua = $&iota_ua"
* run 1: differential voltage injection
alter @vpp[acmag] = 1
alter @vpn[acmag] = 1
alter @vpn[acphase] = 180
ac dec 40 1k 1G
let vy1 = (v(opl) - v(onl))/2
let aol = (v(opd) - v(ond))/(v(sump) - v(sumn))
* run 2: differential current injection
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 1
alter @ipn[acmag] = 1
alter @ipn[acphase] = 180
ac dec 40 1k 1G
let i2 = (-i(vpp) + i(vpn))/2
let tdm = 1/(ac1.vy1 + i2) - 1
let tdb = db(tdm)
let tph = 180/pi*cph(tdm)
meas ac ugf_hz when tdb=0 fall=last
meas ac ph_ugf find tph at=ugf_hz
let phw = ph_ugf - 360*floor((ph_ugf + 180)/360)
let pm_deg = 180 + phw
let pm_deg = pm_deg - 360*floor((pm_deg + 180)/360)
let ugf_mhz = ugf_hz/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
* run 3: common-mode reference injection at the OTA's VCM pin
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0
alter @vcmac[acmag] = 1
ac dec 40 1k 1G
let hcm = (v(opd) + v(ond))/2/v(vcmo,vcm)
let tcm = hcm/(1 - hcm)
let tcdb = db(tcm)
let tcph = 180/pi*cph(tcm)
meas ac cm_ugf_hz when tcdb=0 fall=last
meas ac cm_ph find tcph at=cm_ugf_hz
let cphw = cm_ph - 360*floor((cm_ph + 180)/360)
let cm_pm_deg = 180 + cphw
let cm_pm_deg = cm_pm_deg - 360*floor((cm_pm_deg + 180)/360)
let cm_ugf_mhz = cm_ugf_hz/1e6
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
* the OTA's own gain (output over input, run 1)
setplot ac1
let adb = db(aol)
meas ac a0_db find adb at=1e3
meas ac gbw_hz when adb=0
let gbw_mhz = gbw_hz/1e6
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
