opamp supply current in power-down and the divider switches' shift in normal operation
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/opamp.sp
.include ../harness/next_stage.sp
.param vdd=3.3
.option method=gear reltol=1e-4

Vdd avdd 0 {vdd}
Vcm cm 0 {vdd/2}

* gain 8 between resistors to the input common mode
R1p cm vgp 33k
R2p vgp outn 264k
R1n cm vgn 33k
R2n vgn outp 264k

* power-down from 10 us
Vpdh pdh 0 pwl(0 0 10u 0 10.01u {vdd})
Vpdhb pdhb 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)

* the converter's sink and diode, the gate pulled to 0 v in power-down so that the sink's leakage is real
Iref 0 nd pwl(0 5u 10u 5u 10.01u 0)
XND1 nd nd 0 0 sg13_hv_nmos w=4u l=4u
XND2 nd nd 0 0 sg13_hv_nmos w=4u l=4u
XQ3 nd pdh 0 0 sg13_hv_nmos w=1u l=0.45u
XNA1 ibias nd 0 0 sg13_hv_nmos w=4u l=4u
XNA2 ibias nd 0 0 sg13_hv_nmos w=4u l=4u
XNA3 ibias nd 0 0 sg13_hv_nmos w=4u l=4u
XNA4 ibias nd 0 0 sg13_hv_nmos w=4u l=4u

Xamp vgp vgn outp outn outp outn ibias pdh pdhb avdd 0 opamp
Xload outp outn 0 cm next_stage

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2}

.control
save avdd outp outn vdd#branch xamp.divhigh xamp.divlow xamp.vocm
tran 100n 100u

* normal operation, just before power-down
meas tran vhigh find v(xamp.divhigh) at=9.9u
meas tran vlow find v(xamp.divlow) at=9.9u
meas tran vocm find v(xamp.vocm) at=9.9u
meas tran vop find v(outp) at=9.9u
meas tran von find v(outn) at=9.9u
meas tran iq find vdd#branch at=9.9u
let supply = avdd[0]
let vocm_shift_mv = (vlow - (supply - vhigh)) / 2 * 1e3
let vocm_err_mv = (vocm - supply / 2) * 1e3
let cm_err_mv = ((vop + von) / 2 - supply / 2) * 1e3
let iq_ua = -iq * 1e6
echo "vocm_shift_mv = $&vocm_shift_mv"
echo "vocm_err_mv = $&vocm_err_mv"
echo "cm_err_mv = $&cm_err_mv"
echo "iq_ua = $&iq_ua"

* power-down, settled
meas tran ipd avg vdd#branch from=80u to=100u
meas tran ipd_early avg vdd#branch from=40u to=50u
meas tran vop_pd find v(outp) at=100u
meas tran von_pd find v(outn) at=100u
let pd_current_ua = -ipd * 1e6
let pd_early_ua = -ipd_early * 1e6
let pd_cm_mv = ((vop_pd + von_pd) / 2 - supply / 2) * 1e3
echo "pd_current_ua = $&pd_current_ua"
echo "pd_early_ua = $&pd_early_ua"
echo "pd_cm_mv = $&pd_cm_mv"
.endc
.end
