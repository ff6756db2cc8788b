agatrim power-up with dvdd late or absent, the sar side at code 0, gain 8
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/network.sp
.include ../cells/opamp.sp
.include ../cells/converter.sp
.include ../cells/idac.sp
.include ../cells/mirror.sp
.include ../cells/driver.sp
.include ../cells/comparator.sp
.include ../cells/level_shift.sp
.include ../cells/agatrim.sp
.include harness/next_stage.sp
.include harness/logic_buffers.sp
.param vdd=3.3 dvdd=1.2
* dvdd_at_us is when dvdd starts its 2 us ramp; a time past the 70 us run means it never arrives
.param dvdd_at_us=30
* reference=1 brings dvdd up beside avdd, for the settled stage current
.param reference=0
.param dvdd_start={dvdd_at_us * 1u * (1 - reference) + 1n}
.option method=gear reltol=1e-4 rshunt=1e12

* avdd and vref ramp over 10 us, dvdd follows at dvdd_start
vavdd avdd_s 0 pwl(0 0 10u {vdd})
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 pwl(0 0 {dvdd_start} 0 {dvdd_start + 2u} {dvdd})
rdvdd dvdd_s dvdd 1
vvref vref_s 0 pwl(0 0 10u 1.2)
rvref vref_s vref 1

* upstream stage at zero signal
ecm cm 0 avdd 0 0.5
rsp cm inp 20
rsn cm inn 20

* the sar's outputs after reset, code 0, gain 8, the comparator clock resting high
xbuf 0 0 0 0 0 0 0 0 0 0 dvdd code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk dvdd 0 logic_buffers
xbpd pd 0 dvdd 0 sg13g2_buf_1
xbext ext_ref 0 dvdd 0 sg13g2_buf_1

xdut inp inn outp outn vref iref_in iref_out code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk pd ext_ref dec
+ dvdd avdd 0 agatrim
xload outp outn 0 cm next_stage

* tstep stays 10 ns for the 10 ns grid of linearize below. The largest step is 20 ns, since the
* 1 us averages of the avdd current need it: at ss_hot the excess read 19.66 uA with 10 and 20 ns,
* 17.3 with 50 ns and 12.4 with 500 ns (doc/notes/stage.md, "CI cost")
.tran 10n 70u 0 20n

.control
save avdd outp outn vavdd#branch
+ xdut.xstage.b7 xdut.xstage.bb7 xdut.xstage.b6 xdut.xstage.bb6 xdut.xstage.b5 xdut.xstage.bb5
+ xdut.xstage.b4 xdut.xstage.bb4 xdut.xstage.b3 xdut.xstage.bb3 xdut.xstage.b2 xdut.xstage.bb2
+ xdut.xstage.b1 xdut.xstage.bb1 xdut.xstage.b0 xdut.xstage.bb0 xdut.xstage.sgn xdut.xstage.sgnb
+ xdut.xstage.g32h xdut.xstage.g32hb xdut.xstage.clk xdut.xstage.clkb xdut.xstage.pdh xdut.xstage.pdhb
+ xdut.xstage.exth xdut.xstage.exthb
+ xdut.xstage.xidac.d7 xdut.xstage.xidac.d6 xdut.xstage.xidac.d5 xdut.xstage.xidac.d4
+ xdut.xstage.xidac.d3 xdut.xstage.xidac.d2 xdut.xstage.xidac.d1 xdut.xstage.xidac.d0 xdut.xstage.xidac.dt

* settled stage current, with dvdd ramping beside avdd
alterparam reference = 1
reset
tran 10n 40u 0 20n
meas tran settled_a avg i(vavdd) from=38u to=40u
let settled_ua = -settled_a * 1e6
set settled = "$&settled_ua"

* the case itself
alterparam reference = 0
reset
tran 10n 70u 0 20n

* each up shifter while avdd is settled and dvdd still absent, and after the end
meas tran o7 find v(xdut.xstage.b7) at=28u
meas tran ob7 find v(xdut.xstage.bb7) at=28u
meas tran o6 find v(xdut.xstage.b6) at=28u
meas tran ob6 find v(xdut.xstage.bb6) at=28u
meas tran o5 find v(xdut.xstage.b5) at=28u
meas tran ob5 find v(xdut.xstage.bb5) at=28u
meas tran o4 find v(xdut.xstage.b4) at=28u
meas tran ob4 find v(xdut.xstage.bb4) at=28u
meas tran o3 find v(xdut.xstage.b3) at=28u
meas tran ob3 find v(xdut.xstage.bb3) at=28u
meas tran o2 find v(xdut.xstage.b2) at=28u
meas tran ob2 find v(xdut.xstage.bb2) at=28u
meas tran o1 find v(xdut.xstage.b1) at=28u
meas tran ob1 find v(xdut.xstage.bb1) at=28u
meas tran o0 find v(xdut.xstage.b0) at=28u
meas tran ob0 find v(xdut.xstage.bb0) at=28u
meas tran os find v(xdut.xstage.sgn) at=28u
meas tran obs find v(xdut.xstage.sgnb) at=28u
meas tran og find v(xdut.xstage.g32h) at=28u
meas tran obg find v(xdut.xstage.g32hb) at=28u
meas tran ok find v(xdut.xstage.clk) at=28u
meas tran obk find v(xdut.xstage.clkb) at=28u
meas tran op find v(xdut.xstage.pdh) at=28u
meas tran obp find v(xdut.xstage.pdhb) at=28u
meas tran ox find v(xdut.xstage.exth) at=28u
meas tran obx find v(xdut.xstage.exthb) at=28u
meas tran e7 find v(xdut.xstage.b7) at=69u
meas tran eb7 find v(xdut.xstage.bb7) at=69u
meas tran e6 find v(xdut.xstage.b6) at=69u
meas tran eb6 find v(xdut.xstage.bb6) at=69u
meas tran e5 find v(xdut.xstage.b5) at=69u
meas tran eb5 find v(xdut.xstage.bb5) at=69u
meas tran e4 find v(xdut.xstage.b4) at=69u
meas tran eb4 find v(xdut.xstage.bb4) at=69u
meas tran e3 find v(xdut.xstage.b3) at=69u
meas tran eb3 find v(xdut.xstage.bb3) at=69u
meas tran e2 find v(xdut.xstage.b2) at=69u
meas tran eb2 find v(xdut.xstage.bb2) at=69u
meas tran e1 find v(xdut.xstage.b1) at=69u
meas tran eb1 find v(xdut.xstage.bb1) at=69u
meas tran e0 find v(xdut.xstage.b0) at=69u
meas tran eb0 find v(xdut.xstage.bb0) at=69u
meas tran es find v(xdut.xstage.sgn) at=69u
meas tran ebs find v(xdut.xstage.sgnb) at=69u
meas tran eg find v(xdut.xstage.g32h) at=69u
meas tran ebg find v(xdut.xstage.g32hb) at=69u
meas tran ek find v(xdut.xstage.clk) at=69u
meas tran ebk find v(xdut.xstage.clkb) at=69u
meas tran ep find v(xdut.xstage.pdh) at=69u
meas tran ebp find v(xdut.xstage.pdhb) at=69u
meas tran ex find v(xdut.xstage.exth) at=69u
meas tran ebx find v(xdut.xstage.exthb) at=69u
meas tran avdd_mid find v(avdd) at=28u
let before = vector(13)
let after = vector(13)
let before[0] = o7 - ob7
let before[1] = o6 - ob6
let before[2] = o5 - ob5
let before[3] = o4 - ob4
let before[4] = o3 - ob3
let before[5] = o2 - ob2
let before[6] = o1 - ob1
let before[7] = o0 - ob0
let before[8] = os - obs
let before[9] = og - obg
let before[10] = ok - obk
let before[11] = op - obp
let before[12] = ox - obx
let after[0] = e7 - eb7
let after[1] = e6 - eb6
let after[2] = e5 - eb5
let after[3] = e4 - eb4
let after[4] = e3 - eb3
let after[5] = e2 - eb2
let after[6] = e1 - eb1
let after[7] = e0 - eb0
let after[8] = es - ebs
let after[9] = eg - ebg
let after[10] = ek - ebk
let after[11] = ep - ebp
let after[12] = ex - ebx
let swing_frac = minimum(abs(before)) / avdd_mid
let flips = mean((before * after) lt 0) * length(before)

* the parked state: every code, gain, power-down and reference shifter low, the clock high
let parked = before
let parked[10] = -before[10]
let unparked = mean(parked gt 0) * length(parked)

* lowest idac leg drain once avdd has settled
meas tran d7_min min v(xdut.xstage.xidac.d7) from=11u to=70u
meas tran d6_min min v(xdut.xstage.xidac.d6) from=11u to=70u
meas tran d5_min min v(xdut.xstage.xidac.d5) from=11u to=70u
meas tran d4_min min v(xdut.xstage.xidac.d4) from=11u to=70u
meas tran d3_min min v(xdut.xstage.xidac.d3) from=11u to=70u
meas tran d2_min min v(xdut.xstage.xidac.d2) from=11u to=70u
meas tran d1_min min v(xdut.xstage.xidac.d1) from=11u to=70u
meas tran d0_min min v(xdut.xstage.xidac.d0) from=11u to=70u
meas tran dt_min min v(xdut.xstage.xidac.dt) from=11u to=70u
let legs = vector(9)
let legs[0] = d7_min
let legs[1] = d6_min
let legs[2] = d5_min
let legs[3] = d4_min
let legs[4] = d3_min
let legs[5] = d2_min
let legs[6] = d1_min
let legs[7] = d0_min
let legs[8] = dt_min
let leg_min_v = minimum(legs)

* output common mode at the end
meas tran outp_end find v(outp) at=69u
meas tran outn_end find v(outn) at=69u
meas tran avdd_end find v(avdd) at=69u
let cm_err_mv = abs((outp_end + outn_end) / 2 - avdd_end / 2) * 1000

echo "swing_frac = $&swing_frac"
echo "unparked = $&unparked"
echo "flips = $&flips"
echo "leg_min_v = $&leg_min_v"
echo "cm_err_mv = $&cm_err_mv"
echo "settled_ua = $settled"

* avdd current over every 1 us window once avdd has settled, against the settled stage current
linearize i(vavdd)
let charge = integ(-i(vavdd))
let span = length(charge)
let first = 1100
let last = span - 101
let window = (charge[first + 100, span - 1] - charge[first, last]) / 1u
let excess_ua = maximum(window) * 1e6 - $settled

echo "excess_ua = $&excess_ua"
.endc
.end
