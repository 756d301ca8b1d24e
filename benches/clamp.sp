Atimbre clamp bench: the OTA's output clamps at the triangle's peak and valley, and in overload
* The schematic OTA (build/netlist/ota.spice) with its two comparators as loads, in the circuit of the ota bench
* (benches/ota_fixture.spice). With a DC input that puts VOP at VTH and VON at VTL (and the reverse), the current
* each clamp mirror gives into the OTA's stage-1 outputs, clamp_leak_na (the largest of the four): an
* input-referred error that the loop does not remove. It is read from the clamp mirrors' device currents, which
* the drawn core's flat extraction does not name; the extraction adds capacitance only, so at DC the drawn core
* is this circuit (LVS matches its devices to these). Those inputs are reached by DC sweeps from zero, each
* point starting from the last: an operating point taken from scratch there can fail to converge and fall back
* to a transient one, which with the bench's 1 kH and 1 F never settles (it did at ss, 85 C, 3.6 V), and a
* sweep that fails voids the run instead.
.include ../build/netlist/ota.spice
.include ../build/netlist/pwmcmp.spice
.include ../build/netlist/tnet.spice
.param vdd=3.3 dvdd=1.2
.include ota_fixture.spice
* the OTA and its comparators as the core connects them
xota SUMP SUMN OPD OND VCMO VTH VTL IBO RST AVDD AVSS ota
xcmpa TRI OPD PWMA IBA EN AVDD AVSS pwmcmp
xcmpb TRI OND PWMB IBB EN AVDD AVSS pwmcmp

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
* the DC inputs for the clamp figures below: Vdi = AVDD/16 puts VOP at VTH (closed-loop gain 2), AVDD/8 is twice
* full scale; each sweep runs in 50 steps from 0
let vdi_fs = v(avdd_b)/16
let vdi_st = vdi_fs/50
let vdi_ov = v(avdd_b)/8
let vdi_sto = vdi_ov/50
set vdi_fs = "$&vdi_fs"
set vdi_st = "$&vdi_st"
set vdi_ov = "$&vdi_ov"
set vdi_sto = "$&vdi_sto"
* the output clamps at the triangle's peak and valley: VOP at VTH and VON at VTL (the closed-loop gain being 2,
* 0.9 V +- AVDD/16 at the inputs), then the reverse; the current each clamp mirror gives into D1A/D1B at each.
* Each op makes a plot of its own, so what is needed later is kept in control variables.
save all @n.xota.xmhma.nsg13_hv_pmos[ids] @n.xota.xmlma.nsg13_hv_nmos[ids] @n.xota.xmhmb.nsg13_hv_pmos[ids] @n.xota.xmlmb.nsg13_hv_nmos[ids]
dc vdi 0 $vdi_fs $vdi_st
let e = length(v(opd)) - 1
let vop_hi = 1000*(v(opd)[e] - v(vth)[e])
let von_lo = 1000*(v(ond)[e] - v(vtl)[e])
let ck1 = abs(@n.xota.xmhma.nsg13_hv_pmos[ids][e]) + abs(@n.xota.xmlma.nsg13_hv_nmos[ids][e])
let ck2 = abs(@n.xota.xmhmb.nsg13_hv_pmos[ids][e]) + abs(@n.xota.xmlmb.nsg13_hv_nmos[ids][e])
let cka = 1e9*(ck1 + ck2 + abs(ck1 - ck2))/2
echo "vop_at_vth_mv = $&vop_hi"
echo "von_at_vtl_mv = $&von_lo"
set cka = "$&cka"
dc vdi 0 -$vdi_fs -$vdi_st
let e = length(v(opd)) - 1
let von_hi = 1000*(v(ond)[e] - v(vth)[e])
let vop_lo = 1000*(v(opd)[e] - v(vtl)[e])
let ck3 = abs(@n.xota.xmhma.nsg13_hv_pmos[ids][e]) + abs(@n.xota.xmlma.nsg13_hv_nmos[ids][e])
let ck4 = abs(@n.xota.xmhmb.nsg13_hv_pmos[ids][e]) + abs(@n.xota.xmlmb.nsg13_hv_nmos[ids][e])
let ckb = 1e9*(ck3 + ck4 + abs(ck3 - ck4))/2
let cka = $cka
let clamp_leak_na = (cka + ckb + abs(cka - ckb))/2
echo "von_at_vth_mv = $&von_hi"
echo "vop_at_vtl_mv = $&vop_lo"
echo "clamp_leak_na = $&clamp_leak_na"
* overload: an input asking for twice the full-scale output; the clamps hold VOP and VON this far beyond VTH and VTL
dc vdi 0 $vdi_ov $vdi_sto
let e = length(v(opd)) - 1
let clamp_hi_mv = 1000*(v(opd)[e] - v(vth)[e])
let clamp_lo_mv = 1000*(v(vtl)[e] - v(ond)[e])
echo "clamp_hi_mv = $&clamp_hi_mv"
echo "clamp_lo_mv = $&clamp_lo_mv"
.endc
.end
