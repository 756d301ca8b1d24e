passives: the loop's T network and a bridge leg's output node, small-signal, for the loop model
* The tnet cell at its operating levels (SUM 0.35 x AVDD as the ota bench reads it, OTA outputs at VCMO = 3/8 AVDD,
* FBA/FBB and VCM at AVDD/2), each node held by a source so that every element is read alone (each figure printed after its own analysis, whose plot holds it):
*   r_in_kohm, r_fb_kohm: from INP and FBB to SUMP held, their conductance at 1 kHz;
*   tau_fb_ns: the lag of the current that Rfb (a string of rppd with its distributed capacitance) delivers
*     into the summing node, from its phase at 1 MHz: what the loop sees of Rfb's RC;
*   c1_pf, c2_pf, r_x_kohm: SUMN driven, OUTP and VCM held, at 100 kHz: with the inner node XN read, the current
*     from SUMN through C1 (the sum of the two below), from XN into OUTP through C2 and into VCM
*   through Rx.
* The hbleg cell with both FETs off (GP at PVDD, GN at PGND), OUT at PVDD/2 with its 300 fF of output bus
* (analog.spice): c_out_pf, the node's capacitance at 1 MHz, which a soft edge's load current swings during
* the dead time.
.include ../build/netlist/tnet.spice
.include ../build/netlist/hbleg.spice
.param vdd=3.3 dvdd=1.2

vinp inp 0 dc {0.35*vdd} ac 0
vinn inn 0 dc {0.35*vdd} ac 0
vsp sump 0 dc {0.35*vdd}
vsn sumn 0 dc {0.35*vdd} ac 0
vop outp 0 dc {0.375*vdd}
von outn 0 dc {0.375*vdd}
vfa fba 0 dc {0.5*vdd}
vfb fbb 0 dc {0.5*vdd} ac 0
vcm vcm 0 dc {0.5*vdd}
xt inp inn sump sumn outp outn fba fbb vcm 0 tnet

vpv pvdd 0 dc {vdd}
vout out 0 dc {0.5*vdd} ac 0
xleg out pvdd 0 pvdd 0 hbleg
xwo out 0 cparasitic c=300f

.control
op
* Rin: INP to SUMP
alter vinp acmag = 1
ac lin 1 1k 1k
let r_in_kohm = 1e-3/real(i(vsp))
echo "r_in_kohm = $&r_in_kohm"
* Rfb: FBB to SUMP, conductance at 1 kHz and the phase of its current at 1 MHz
alter vinp acmag = 0
alter vfb acmag = 1
ac lin 1 1k 1k
let r_fb_kohm = 1e-3/real(i(vsp))
echo "r_fb_kohm = $&r_fb_kohm"
ac lin 1 1meg 1meg
let tau_fb_ns = -1e9*cph(i(vsp))/(2*pi*1e6)
echo "tau_fb_ns = $&tau_fb_ns"
* C1, C2, Rx: SUMN driven, XN read; C1's current is what leaves XN through C2 (into OUTP) and Rx (into VCM)
alter vfb acmag = 0
alter vsn acmag = 1
ac lin 1 100k 100k
let w = 2*pi*1e5
let vx = v(xt.xn)
let i1 = i(vop) + i(vcm)
let c1_pf = 1e12*real(i1/(1 - vx)/j(w))
let c2_pf = 1e12*real(i(vop)/vx/j(w))
let r_x_kohm = 1e-3*real(vx/i(vcm))
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "r_x_kohm = $&r_x_kohm"
alter vsn acmag = 0
* the leg's output node
alter vout acmag = 1
ac lin 1 1meg 1meg
let c_out_pf = 1e12*imag(-i(vout))/(2*pi*1e6)
echo "c_out_pf = $&c_out_pf"
.endc
.end
