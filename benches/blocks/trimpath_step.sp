trim current path code steps
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/converter.sp
.include ../../cells/idac.sp
.include ../../cells/mirror.sp
.include ../../cells/driver.sp
.param vdd=3.3
.option method=gear reltol=1e-4 abstol=1e-14

Vdd avdds 0 {vdd}
Rdd avdds avdd 1
Vref vrefs 0 1.2
Rref vrefs vref 1k
Vcm cm 0 {vdd/2}

XCV vref rvi iref iref_out iref_in ibias_amp ibias_cmp vb 0 avdd 0 avdd avdd 0 converter
XDA iref b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 ioutd 0 avdd 0 idac
XMR ioutd imr vb avdd 0 mirror
XDR imr sgn sgnb drp drn vb avdd 0 driver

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

* op-amp and comparator bias diodes
Vamp ibias_amp 0 {vdd-1.0}
Vcmp ibias_cmp 0 {vdd-1.0}

* injection nodes: r1a to the input through 20 ohm, r1b to the op-amp virtual ground
Vsp drp injp 0
Vsn drn injn 0
XRAP injp inp 0 rppd w=2u l=22.94u
Rsp inp cm 20
XRBP1 injp rbp 0 rppd w=2u l=22.94u
XRBP2 rbp vgp 0 rppd w=2u l=22.94u
Vvgp vgp 0 {vdd/2}
XRAN injn inn 0 rppd w=2u l=22.94u
Rsn inn cm 20
XRBN1 injn rbn 0 rppd w=2u l=22.94u
XRBN2 rbn vgn 0 rppd w=2u l=22.94u
Vvgn vgn 0 {vdd/2}

* code 0, 128 at 2 us, 127 at 6 us, 128 at 10 us, 5 ns edges
Vb7 b7 0 pwl(0 0 2u 0 2.005u {vdd} 6u {vdd} 6.005u 0 10u 0 10.005u {vdd})
Vb6 b6 0 pwl(0 0 6u 0 6.005u {vdd} 10u {vdd} 10.005u 0)
Vb5 b5 0 pwl(0 0 6u 0 6.005u {vdd} 10u {vdd} 10.005u 0)
Vb4 b4 0 pwl(0 0 6u 0 6.005u {vdd} 10u {vdd} 10.005u 0)
Vb3 b3 0 pwl(0 0 6u 0 6.005u {vdd} 10u {vdd} 10.005u 0)
Vb2 b2 0 pwl(0 0 6u 0 6.005u {vdd} 10u {vdd} 10.005u 0)
Vb1 b1 0 pwl(0 0 6u 0 6.005u {vdd} 10u {vdd} 10.005u 0)
Vb0 b0 0 pwl(0 0 6u 0 6.005u {vdd} 10u {vdd} 10.005u 0)
Vbb7 bb7 0 pwl(0 {vdd} 2u {vdd} 2.005u 0 6u 0 6.005u {vdd} 10u {vdd} 10.005u 0)
Vbb6 bb6 0 pwl(0 {vdd} 6u {vdd} 6.005u 0 10u 0 10.005u {vdd})
Vbb5 bb5 0 pwl(0 {vdd} 6u {vdd} 6.005u 0 10u 0 10.005u {vdd})
Vbb4 bb4 0 pwl(0 {vdd} 6u {vdd} 6.005u 0 10u 0 10.005u {vdd})
Vbb3 bb3 0 pwl(0 {vdd} 6u {vdd} 6.005u 0 10u 0 10.005u {vdd})
Vbb2 bb2 0 pwl(0 {vdd} 6u {vdd} 6.005u 0 10u 0 10.005u {vdd})
Vbb1 bb1 0 pwl(0 {vdd} 6u {vdd} 6.005u 0 10u 0 10.005u {vdd})
Vbb0 bb0 0 pwl(0 {vdd} 6u {vdd} 6.005u 0 10u 0 10.005u {vdd})
Vsgn sgn 0 0
Vsgnb sgnb 0 {vdd}

.control
save i(vsp)
tran 2n 14u
let iout = i(vsp)
meas tran i128 avg iout from=5.5u to=6u
meas tran i127 avg iout from=9.5u to=10u
meas tran i128b avg iout from=13.5u to=14u
let band = 0.5*i128/128
let e1 = abs(iout - i128)
let e2 = abs(iout - i128b)
meas tran t1 when e1=band cross=last from=2u to=6u
meas tran t2 when e2=band cross=last from=10u to=14u
let ts_0_128_us = (t1 - 2u)*1e6
let ts_127_128_us = (t2 - 10u)*1e6
let lsbna = i128/128*1e9
echo "lsb_na = $&lsbna"
echo "settle_0_128_us = $&ts_0_128_us"
echo "settle_127_128_us = $&ts_127_128_us"
.endc
.end
