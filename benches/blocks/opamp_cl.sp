opamp closed-loop gain, bandwidth, noise and supply current
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/opamp.sp
.include ../../cells/network.sp
.param vdd=3.3

Vdd avdd 0 {vdd}
Vcm cm 0 {vdd/2}

* upstream source, 20 ohm per side, inn side mirrored by a noiseless vcvs
Vin srcp cm dc 0 ac 0.5
Eneg srcn cm srcp cm -1
Rsp srcp inp 20
Rsn srcn inn 20

* gain 32 first
Vg32h g32h 0 {vdd}
Vg32hb g32hb 0 0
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

* gmin stepping fails at ff_cold without this
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2}

.control
save outp outn avdd vdd#branch
op
let vsup = v(avdd)
set vsupply = "$&vsup"
let iq = -i(vdd) * 1e6
echo "iq_ua = $&iq"

ac dec 20 100 100meg
let gd = mag(v(outp) - v(outn))
meas ac gain32 find gd at=1k
let g3 = gain32 / sqrt(2)
meas ac bw_hz when gd = g3 fall=1
let bw = bw_hz / 1e3
echo "bw_khz = $&bw"

save all
noise v(outp, outn) vin dec 10 1k 100k
setplot noise1
* vin is half the differential input, so the referred density doubles
let vn = inoise_spectrum * 2
let vnn = vn[10] * 1e9
let fnoise = frequency[10]
echo "noise_freq_hz = $&fnoise"
echo "vn_nv = $&vnn"

save outp outn
alter vg32h dc = 0
alter vg32hb dc = $vsupply
op
ac dec 20 100 100meg
let gd8 = mag(v(outp) - v(outn))
meas ac gain8 find gd8 at=1k
.endc
.end
