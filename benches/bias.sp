* bias: start-up of the beta multiplier from all nodes at 0 V, supplies ramped from 0, EN rising at 1 us
* Prints start_us (EN at half AVDD to 90 % of the final IB_OTA current), the four output currents,
* VCM and its settling, the bias's own AVDD current running and in power-down.
.include ../build/netlist/bias.spice
.param vdd=3.3 dvdd=1.2

* supply: ramped from 0 in 0.5 us; each pin through 1 nH + 50 mohm of package
VSUP vsup 0 PWL(0 0 0.5u {vdd})
RPA vsup pa 50m
LPA pa avdd 1n
VSS_SRC vss_s 0 0
RPG vss_s pg 50m
LPG pg avss 1n
* the bias's own AVDD pin current is read through VMB; its loads hang on avdd beside it
VMB avdd avdd_b 0

* EN: a level-shifter output at AVDD level, 2 kohm source, 10 ns edge at 1 us
VEN en_s avss PWL(0 0 1u 0 1.01u {vdd})
REN en_s en 2k

XDUT en ib_ota ib_cmpa ib_cmpb ib_osc vcm avdd_b avss bias

* loads: each consumer's diode-connected 2u/2u sg13_hv_pmos, current read through a 0 V source
XLO lo lo avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=1
VMO lo ib_ota 0
XLA la la avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=1
VMA la ib_cmpa 0
XLB lb lb avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=1
VMBB lb ib_cmpb 0
XLS ls ls avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=1
VMS ls ib_osc 0
* the IB nets run across the macro to their blocks
XCWO ib_ota avss cparasitic C=30f
XCWA ib_cmpa avss cparasitic C=30f
XCWB ib_cmpb avss cparasitic C=30f
XCWS ib_osc avss cparasitic C=30f
* VCM loads: the OTA's CMFB gates (two 4u/1u PMOS) and both T networks' Rx (2 x 25 k) to a node held by 21 pF
XCM1 avss vcm avss avdd sg13_hv_pmos w=4u l=1u ng=1 m=1
XCM2 avss vcm avss avdd sg13_hv_pmos w=4u l=1u ng=1 m=1
XRX1 vcm xn avss rppd w=1e-6 l=192e-6 m=1 b=0
XRX2 vcm xn avss rppd w=1e-6 l=192e-6 m=1 b=0
XCX xn avss cap_cmim w=118e-6 l=118e-6 m=1
XCWV vcm avss cparasitic C=50f

.save v(en) v(vcm) v(avdd) i(vmo) i(vma) i(vmbb) i(vms) i(vmb)
.tran 2n 25u 0 5n uic

.control
run
let enx = v(en) - 0.5*v(avdd)
meas tran t_en when enx=0 rise=1
meas tran ib_ota_fin avg i(vmo) from=23u to=25u
meas tran ib_cmpa_fin avg i(vma) from=23u to=25u
meas tran ib_cmpb_fin avg i(vmbb) from=23u to=25u
meas tran ib_osc_fin avg i(vms) from=23u to=25u
meas tran vcm_fin avg v(vcm) from=23u to=25u
meas tran vdd_fin avg v(avdd) from=23u to=25u
meas tran ibias_run avg i(vmb) from=23u to=25u
meas tran ibias_pd avg i(vmb) from=0.8u to=0.98u
let i90 = 0.9*ib_ota_fin
meas tran t90 when i(vmo)=$&i90 rise=1
let start_us = (t90 - t_en)*1e6
let vhalf = vcm_fin - 0.01*vcm_fin
meas tran t_vcm when v(vcm)=$&vhalf rise=1
let vcm_us = (t_vcm - t_en)*1e6
let ib_ota_ua = ib_ota_fin*1e6
let ib_cmpa_ua = ib_cmpa_fin*1e6
let ib_cmpb_ua = ib_cmpb_fin*1e6
let ib_osc_ua = ib_osc_fin*1e6
let vcm_ratio = vcm_fin/vdd_fin
let iq_bias_ua = ibias_run*1e6
let ipd_bias_na = ibias_pd*1e9
echo "start_us = $&start_us"
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_cmpa_ua = $&ib_cmpa_ua"
echo "ib_cmpb_ua = $&ib_cmpb_ua"
echo "ib_osc_ua = $&ib_osc_ua"
echo "vcm_ratio = $&vcm_ratio"
echo "vcm_settle_us = $&vcm_us"
echo "iq_bias_ua = $&iq_bias_ua"
echo "ipd_bias_na = $&ipd_bias_na"
.endc
.end
