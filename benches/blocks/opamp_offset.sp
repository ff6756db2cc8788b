opamp input offset at gain 8, one mismatch sample a run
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

* converter sink, ideal in this testbench
Ibias ibias 0 10u

* next-stage load
Rlp outp cml 9k
Rln outn cml 9k
Vcml cml 0 {vdd/2}
Clp outp 0 2p
Cln outn 0 2p

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2}

.control
save outp outn
op
* noise gain 9 at the gain-8 tap refers the output to the op-amp input
let offset_mv = (v(outp) - v(outn)) / 9 * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
