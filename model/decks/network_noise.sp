model block: network noise at the op-amp inputs, referred to the stage input, gain 32

Vdd avdd 0 {vdd}
Vcm cm 0 {vdd/2}

* upstream source through 20 ohm, outputs held at the common mode as the op-amp holds them
Vsp sp cm dc 0 ac 1
Rsp sp inp 20
Rsn cm inn 20
Voutp outp cm 0
Voutn outn cm 0
Vg32h g32h 0 {vdd}
Vg32hb g32hb 0 0
Vrvi rvi 0 0

Xnet inp inn injp injn vgp vgn outp outn rvi g32h g32hb avdd 0 network

* the klu solver gives wrong noise
.option sparse

.control
noise v(vgp, vgn) vsp lin 1 10k 10k
let en = inoise_spectrum
echo "noise_v = $&en"
.endc
.end
