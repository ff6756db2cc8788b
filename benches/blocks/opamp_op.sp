opamp operating point at gain 8
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/opamp.sp
.include ../../cells/network.sp
.param vdd=3.3

Vdd avdd 0 {vdd}
Vcm cm 0 {vdd/2}
Rsp inp cm 20
Rsn inn cm 20
Vg32h g32h 0 0
Vg32hb g32hb 0 {vdd}
Vrvi rvi 0 0
Xnet inp inn injp injn vgp vgn outp outn rvi g32h g32hb avdd 0 network
Xamp vgp vgn outp outn outp outn ibias 0 avdd avdd 0 opamp

* converter sink, ideal here
Ibias ibias 0 10u

* next-stage load
Rlp outp cml 9k
Rln outn cml 9k
Vcml cml 0 {vdd/2}
Clp outp 0 2p
Cln outn 0 2p

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2}

.control
op
print v(outp) v(outn) v(xamp.ap) v(xamp.bp) v(xamp.foldp) v(xamp.yp) v(xamp.tail) v(xamp.cmt) v(xamp.vcmfb) v(xamp.vcms) v(xamp.vocm)
let iq = -i(vdd) * 1e6
echo "iq_ua = $&iq"
let cm_err = (v(outp) + v(outn)) / 2 - v(xamp.vocm)
let cm_err_mv = cm_err * 1e3
echo "cm_err_mv = $&cm_err_mv"
let vbias = v(avdd) - v(ibias)
echo "ibias_drop_v = $&vbias"

* output pole from the output stage gm, with 2 pf load, sense and lead capacitance
let gm2 = @n.xamp.xmoutpn.nsg13_hv_nmos[gm] + @n.xamp.xmoutpp.nsg13_hv_pmos[gm]
let gm2_us = gm2 * 1e6
let fp2 = gm2 / (2 * pi * 2.4e-12) / 1e6
echo "gm2_us = $&gm2_us"
echo "fp2_mhz = $&fp2"
.endc
.end
