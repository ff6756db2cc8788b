opamp input offset under mismatch at gain 8
.lib cornerMOShv.lib mos_tt_mismatch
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
Xamp vgp vgn outp outn ibias avdd 0 opamp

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
setseed 7
let offsets = vector(20)
let idx = 0
repeat 20
  reset
  op
  * noise gain 9 at the gain-8 tap refers the output to the op-amp input
  let offsets[idx] = (v(outp) - v(outn)) / 9
  let idx = idx + 1
end
let avg = mean(offsets)
let sigma = sqrt(mean((offsets - avg) * (offsets - avg)) * 20 / 19) * 1e3
let avgmv = avg * 1e3
print offsets
echo "offset_mean_mv = $&avgmv"
echo "offset_sigma_mv = $&sigma"
.endc
.end
