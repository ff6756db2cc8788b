opamp distortion at gain 8, 10 khz, 4 vpp differential output
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/opamp.sp
.include ../../cells/network.sp
.param vdd=3.3
* the distortion row holds at 3.0 v, so the supply is capped there at every corner
.param vthd={min(vdd, 3.0)}
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

Vdd avdd 0 {vthd}
Vcm cm 0 {vthd/2}

* 0.5 vpp differential through 20 ohm per side
Vinp srcp cm dc 0 sin(0 0.125 10k)
Vinn srcn cm dc 0 sin(0 -0.125 10k)
Rsp srcp inp 20
Rsn srcn inn 20

* gain 8
Vg32h g32h 0 0
Vg32hb g32hb 0 {vthd}
Vrvi rvi 0 0
Xnet inp inn injp injn vgp vgn outp outn rvi g32h g32hb avdd 0 network
Xamp vgp vgn outp outn outp outn ibias 0 avdd avdd 0 opamp

* converter sink, ideal in this testbench
Ibias ibias 0 10u

* next-stage load
Rlp outp cml 9k
Rln outn cml 9k
Vcml cml 0 {vthd/2}
Clp outp 0 2p
Cln outn 0 2p

* gmin stepping fails at ff_cold without this
.nodeset v(outp)={vthd/2} v(outn)={vthd/2} v(vgp)={vthd/2} v(vgn)={vthd/2}

.control
save outp outn avdd
tran 20n 500u 300u 20n

* fourier sums over the last two periods, on a uniform grid
let vsupply = avdd[0]
echo "supply_v = $&vsupply"
linearize outp outn
let vd = v(outp) - v(outn)
let npts = length(vd) - 1
let t = time - time[0]
let w = 2 * pi * 10e3
let h1 = 0
let hsum = 0
let k = 1
repeat 9
  let c = vd * cos(k * w * t)
  let s = vd * sin(k * w * t)
  let ck = 2 * (mean(c) * (npts + 1) - c[npts]) / npts
  let sk = 2 * (mean(s) * (npts + 1) - s[npts]) / npts
  let hk = sqrt(ck * ck + sk * sk)
  if k = 1
    let h1 = hk
  else
    let hsum = hsum + hk * hk
  end
  let k = k + 1
end
let vout_pp = 2 * h1
let thd = 20 * log10(sqrt(hsum) / h1)
echo "vout_diff_pp = $&vout_pp"
echo "thd_dbc = $&thd"
.endc
.end
