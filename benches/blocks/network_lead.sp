network feedback factor phase at gain 8, drawn array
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

* op-amp input stand-in: the pair's gates are purely capacitive, so 0.3 pf per tap and no dc path
Ctp vgp 0 {ctap}
Ctn vgn 0 {ctap}

Xnet inp inn injp injn vgp vgn outp outn rvi g32h g32hb avdd 0 network
Vrvi rvi 0 0

.control
set num_threads=1
ac dec 20 1k 100meg
let beta = (v(vgp) - v(vgn)) / (v(outn) - v(outp))
let ph = 180 / pi * cph(beta)
meas ac beta_dc find vm(beta) at=1k
meas ac phase_5m_deg find ph at=5meg
meas ac phase_3m_deg find ph at=3meg
.endc
.end
