level_shift delay and static current
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/level_shift.sp
.param vdd=3.3 dvdd=1.2
.option method=gear reltol=1e-4

* supplies
VAVDD avdd_src 0 {vdd}
RAVDD avdd_src avdd 1
VDVDD dvdd_src 0 {dvdd}
RDVDD dvdd_src dvdd 1

* stimulus, code0 at dvdd levels and q qb at avdd levels with 2 ns edges
VCODE code_src 0 pulse(0 {dvdd} 1u 2n 2n 2u 10u)
RCODE code_src code0 200
VQ q_src 0 pulse(0 {vdd} 1u 2n 2n 2u 10u)
RQ q_src q 200
VQB qb_src 0 pulse({vdd} 0 1u 2n 2n 2u 10u)
RQB qb_src qb 200

XLS 0 0 0 0 0 0 0 0 code0 0 0 0 0 dec
+ b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 sgn sgnb g32h g32hb clk clkb pdh pdhb exth exthb q qb
+ dvdd avdd 0 level_shift

* loads, switch or clock gate 50 fF plus wire
CB0 b0 0 70f
CBB0 bb0 0 70f
CDEC dec 0 10f

* delays 50 % to 50 %, static current from the transient after each state is set
.meas tran up_rise trig v(code0) val={dvdd/2} rise=1 targ v(b0) val={vdd/2} rise=1
.meas tran up_fall trig v(code0) val={dvdd/2} fall=1 targ v(b0) val={vdd/2} fall=1
.meas tran upb_fall trig v(code0) val={dvdd/2} rise=1 targ v(bb0) val={vdd/2} fall=1
.meas tran upb_rise trig v(code0) val={dvdd/2} fall=1 targ v(bb0) val={vdd/2} rise=1
.meas tran down_rise trig v(q) val={vdd/2} rise=1 targ v(dec) val={dvdd/2} rise=1
.meas tran down_fall trig v(q) val={vdd/2} fall=1 targ v(dec) val={dvdd/2} fall=1
.meas tran iavdd_low avg i(VAVDD) from=0.6u to=0.9u
.meas tran idvdd_low avg i(VDVDD) from=0.6u to=0.9u
.meas tran iavdd_high avg i(VAVDD) from=2.6u to=2.9u
.meas tran idvdd_high avg i(VDVDD) from=2.6u to=2.9u
.meas tran up_delay_ns param='max(max(up_rise, up_fall), max(upb_rise, upb_fall)) * 1e9'
.meas tran down_delay_ns param='max(down_rise, down_fall) * 1e9'
.meas tran static_avdd_na param='max(abs(iavdd_low), abs(iavdd_high)) * 1e9'
.meas tran static_dvdd_na param='max(abs(idvdd_low), abs(idvdd_high)) * 1e9'

.save v(code0) v(b0) v(bb0) v(q) v(dec) i(VAVDD) i(VDVDD)
.tran 0.5n 4u
.end
