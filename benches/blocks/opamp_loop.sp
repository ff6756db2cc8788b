opamp loop gain at gain 8 by tian probes
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/opamp.sp
.include ../../cells/network.sp
.param vdd=3.3

Vdd avdd 0 {vdd}
Vcm cm 0 {vdd/2}

* upstream source at zero signal
Rsp inp cm 20
Rsn inn cm 20

* gain 8
Vg32h g32h 0 0
Vg32hb g32hb 0 {vdd}
Vrvi rvi 0 0
Xnet inp inn injp injn vgp vgn outp outn rvi g32h g32hb avdd 0 network

* converter sink, ideal in this testbench
Ibias ibias 0 10u

* probes between the output stage drains and everything they drive
Xamp vgp vgn drvp drvn outp outn ibias 0 avdd avdd 0 opamp
Vprp outp drvp dc 0 ac 0
Vprn outn drvn dc 0 ac 0
Iprp 0 outp dc 0 ac 0
Iprn 0 outn dc 0 ac 0

* next-stage load
Rlp outp cml 9k
Rln outn cml 9k
Vcml cml 0 {vdd/2}
Clp outp 0 2p
Cln outn 0 2p

* open-loop copy, feedback closed at dc only
Vi2p i2p cm dc 0 ac 0.5
Vi2n i2n cm dc 0 ac -0.5
Rs2p i2p in2p 20
Rs2n i2n in2n 20
Xnet2 in2p in2n inj2p inj2n vg2p vg2n f2p f2n rvi2 g32h g32hb avdd 0 network
Vrvi2 rvi2 0 0
L2p o2p f2p 1k
L2n o2n f2n 1k
C2p f2p cm 1
C2n f2n cm 1
Ibias2 ibias2 0 10u
Xamp2 vg2p vg2n o2p o2n o2p o2n ibias2 0 avdd avdd 0 opamp
Rl2p o2p cml 9k
Rl2n o2n cml 9k
Cl2p o2p 0 2p
Cl2n o2n 0 2p

* gmin stepping fails at ff_cold without this
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(drvp)={vdd/2} v(drvn)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2} v(o2p)={vdd/2} v(o2n)={vdd/2} v(vg2p)={vdd/2} v(vg2n)={vdd/2}

.control
save outp outn o2p o2n vg2p vg2n vprp#branch vprn#branch
op

* differential pair of runs
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 20 10 1g
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 20 10 1g

* common-mode pair of runs
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 20 10 1g
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 0
ac dec 20 10 1g

* return ratios from the dm and cm halves of the probe pairs
let vd1 = (ac1.v(outp) - ac1.v(outn)) / 2
let id1 = (ac1.i(vprp) - ac1.i(vprn)) / 2
let vd2 = (ac2.v(outp) - ac2.v(outn)) / 2
let id2 = (ac2.i(vprp) - ac2.i(vprn)) / 2
let vc1 = (ac3.v(outp) + ac3.v(outn)) / 2
let ic1 = (ac3.i(vprp) + ac3.i(vprn)) / 2
let vc2 = (ac4.v(outp) + ac4.v(outn)) / 2
let ic2 = (ac4.i(vprp) + ac4.i(vprn)) / 2
let tdm = -1 / (1 - 1 / (2 * (id1 * vd2 - vd1 * id2) + vd1 + id2))
let tcm = -1 / (1 - 1 / (2 * (ic1 * vc2 - vc1 * ic2) + vc1 + ic2))
let phdm = 180 / pi * cph(tdm)
let phcm = 180 / pi * cph(tcm)
let lgdm = db(tdm)
let lgcm = db(tcm)
meas ac fc_dm_hz when lgdm = 0 fall=1
meas ac fc_cm_hz when lgcm = 0 fall=1
meas ac phase_dm find phdm at=fc_dm_hz
meas ac phase_cm find phcm at=fc_cm_hz
meas ac loop_dc_db find lgdm at=10

* open-loop gain of the loaded copy
let aol = db((ac1.v(o2p) - ac1.v(o2n)) / (ac1.v(vg2p) - ac1.v(vg2n)))
meas ac dc_gain_db find aol at=10
meas ac gbw_hz when aol = 0 fall=1
let gbw = gbw_hz / 1e6
echo "gbw_mhz = $&gbw"

* gain margins
meas ac f180_dm when phdm = -180
meas ac f180_cm when phcm = -180
meas ac lg180_dm find lgdm at=f180_dm
meas ac lg180_cm find lgcm at=f180_cm
let gm_dm = -lg180_dm
let gm_cm = -lg180_cm
echo "gm_dm_db = $&gm_dm"
echo "gm_cm_db = $&gm_cm"

* phase margins
let pm_dm = 180 + phase_dm
let pm_cm = 180 + phase_cm
let fdm = fc_dm_hz / 1e6
let fcm = fc_cm_hz / 1e6
echo "fc_dm_mhz = $&fdm"
echo "fc_cm_mhz = $&fcm"
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
.endc
.end
