converter start-up from a supply ramp
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/converter.sp
.param vdd=3.3
.option method=gear reltol=1e-4

Vdd avdds 0 pwl(0 0 10u {vdd})
Rdd avdds avdd 1
Vref vrefs 0 pwl(0 0 10u 1.2)
Rref vrefs vref 1k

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
XR17 r16 rb 0 rppd w=2u l=22.94u
Vrvi rb 0 0

* loads: ladder input, op-amp and comparator bias diodes, ramped with the supply
Viref iref 0 pwl(0 0 10u 0.7)
Vamp ibias_amp 0 pwl(0 0 10u {vdd-1.0})
Vcmp ibias_cmp 0 pwl(0 0 10u {vdd-1.0})

.control
save v(rvi) v(vref)
tran 20n 40u uic
meas tran vrvi find v(rvi) at=40u
meas tran vvref find v(vref) at=40u
let err = 1000*abs(vrvi-vvref)
echo "ref_err_mv = $&err"
meas tran t_settle when v(rvi)=1.19 rise=1
.endc
.end
