converter start-up with the reference late
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/converter.sp
.param vdd=3.3
.option method=gear reltol=1e-4

* avdd 0 to 20 us, vref 20 to 60 us, as in the stage start-up bench
Vdd avdds 0 pwl(0 0 20u {vdd})
Rdd avdds avdd 1
Vref vrefs 0 pwl(0 0 20u 0 60u 1.2)
Rref vrefs vref 1

X1 vref rvi iref iref_out iref_in ibias_amp ibias_cmp vb 0 avdd 0 avdd avdd 0 converter

* r_vi stand-in, 17 units
XR1 rvi r1 0 rppd w=2u l=22.94u
XR2 r1 r2 0 rppd w=2u l=22.94u
XR3 r2 r3 0 rppd w=2u l=22.94u
XR4 r3 r4 0 rppd w=2u l=22.94u
XR5 r4 r5 0 rppd w=2u l=22.94u
XR6 r5 r6 0 rppd w=2u l=22.94u
XR7 r6 r7 0 rppd w=2u l=22.94u
XR8 r7 r8 0 rppd w=2u l=22.94u
XR9 r8 r9 0 rppd w=2u l=22.94u
XR10 r9 r10 0 rppd w=2u l=22.94u
XR11 r10 r11 0 rppd w=2u l=22.94u
XR12 r11 r12 0 rppd w=2u l=22.94u
XR13 r12 r13 0 rppd w=2u l=22.94u
XR14 r13 r14 0 rppd w=2u l=22.94u
XR15 r14 r15 0 rppd w=2u l=22.94u
XR16 r15 r16 0 rppd w=2u l=22.94u
XR17 r16 0 0 rppd w=2u l=22.94u

* loads: ladder input and bias diodes
XNL iref iref 0 0 sg13_hv_nmos w=20u l=4u
XPA ibias_amp ibias_amp avdd avdd sg13_hv_pmos w=4u l=2u
XPC ibias_cmp ibias_cmp avdd avdd sg13_hv_pmos w=4u l=2u

.tran 50n 80u
.control
save v(rvi) v(x1.su) i(vdd)
run
meas tran su_max max v(x1.su) from=25u to=35u
meas tran su_min min v(x1.su) from=25u to=35u
meas tran idd_peak_a min i(vdd) from=0 to=60u
meas tran idd_end_a find i(vdd) at=79u
meas tran rvi_end find v(rvi) at=79u
let su_swing_mv = 1000*(su_max - su_min)
let idd_peak_ua = -1e6*idd_peak_a
let idd_end_ua = -1e6*idd_end_a
let ref_err_mv = 1000*abs(rvi_end - 1.2)
echo "su_swing_mv = $&su_swing_mv"
echo "idd_peak_ua = $&idd_peak_ua"
echo "idd_end_ua = $&idd_end_ua"
echo "ref_err_mv = $&ref_err_mv"
.endc
.end
