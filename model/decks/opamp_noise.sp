model block: op-amp input-referred noise density at 10 khz

Vdd avdd 0 {vdd}
Vcm cm 0 {vdd/2}
Ibias ibias 0 10u

* gain 32 around noiseless resistors, so only the op-amp's own noise is read
Vsig sp cm dc 0 ac 1
R1p sp vgp 9k noisy=0
R2p vgp outn 288k noisy=0
R1n cm vgn 9k noisy=0
R2n vgn outp 288k noisy=0

Xamp vgp vgn outp outn outp outn ibias 0 avdd avdd 0 opamp

* next-stage load, noiseless
Rlp outp cm 9k noisy=0
Rln outn cm 9k noisy=0
Clp outp 0 2p
Cln outn 0 2p

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2}

* the klu solver gives wrong noise
.option sparse

.control
noise v(outp, outn) vsig lin 1 10k 10k
let en = inoise_spectrum * 288 / (9 + 288)
echo "noise_v = $&en"
op
let cm_out = (v(outp) + v(outn)) / 2
echo "cm_out = $&cm_out"
.endc
.end
