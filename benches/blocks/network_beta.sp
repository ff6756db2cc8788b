network feedback factor at gain 8
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/network.sp
.param vdd=3.3
.param ctap=0.3p

Vdd avdd 0 {vdd}
Vcm cm 0 {vdd/2}

* upstream source at zero signal
Rsp inp cm 20
Rsn inn cm 20

* gain 8 selects t2
Vg32h g32h 0 0
Vg32hb g32hb 0 {vdd}

* outputs driven differentially about mid-supply
Vop outp cm dc 0 ac 0.5
Von outn cm dc 0 ac -0.5

* op-amp input capacitance stand-in
Ctp vgp 0 {ctap}
Ctn vgn 0 {ctap}

Xnet inp inn injp injn vgp vgn outp outn rvi g32h g32hb avdd 0 network
Vrvi rvi 0 0

.control
ac dec 20 1k 100meg
let beta = (v(vgp) - v(vgn)) / (v(outn) - v(outp))
let ph = 180 / pi * cph(beta)
meas ac beta_dc find vm(beta) at=1k
meas ac beta_5m find vm(beta) at=5meg
meas ac phase_5m_deg find ph at=5meg
meas ac phase_3m_deg find ph at=3meg
let gain = 1 / beta_dc - 1
echo "gain8_ideal = $&gain"
.endc
.end
