agatrim cascade of two stages on the leader's reference, follower's range at full code, gain 32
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
.param step=1m
* reltol=5e-5: at 1e-4 a fresh ss_cold draw (seed 73) stopped at 1.43 us, just after the ramp
.option method=gear reltol=5e-5 rshunt=1e12

* supplies and reference ramp over 1 us; each stage has its own avdd source for its current.
* avdd's ramp has a corner every 100 ns, because the plain ramp stopped at 0.5 us at ff_cold
vavdd avdd_s 0 pwl(0 0 0.1u {vdd*0.1} 0.2u {vdd*0.2} 0.3u {vdd*0.3} 0.4u {vdd*0.4} 0.5u {vdd*0.5} 0.6u {vdd*0.6} 0.7u {vdd*0.7} 0.8u {vdd*0.8} 0.9u {vdd*0.9} 1.0u {vdd*1.0})
vlead avdd_s avdd_l 0
ravl avdd_l avdd_lead 1
vfollow avdd_s avdd_f 0
ravf avdd_f avdd 1
vdvdd dvdd_s 0 pwl(0 0 1u {dvdd})
rdvdd dvdd_s dvdd 1
vvref vref_s 0 pwl(0 0 1u 1.2)
rvref vref_s vref 1

* upstream of the leader: zero signal, then a 1 mV step from 14 to 18 us for the follower's gain
ecm cm 0 avdd_s 0 0.5
vstep step 0 pwl(0 0 14u 0 14.001u {step} 18u {step} 18.001u 0)
esp sp cm step 0 0.5
esn sn cm step 0 -0.5
rsp sp inp 20
rsn sn inn 20

* leader: own reference, code 0, gain 8, its iref_out into the follower
xblead 0 0 0 0 0 0 0 0 0 0 dvdd lcode8 lcode7 lcode6 lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 lg32 lcmpclk
+ dvdd 0 logic_buffers
xlead inp inn mp mn vref lead_iref_in shared_iref lcode8 lcode7 lcode6 lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 lg32 lcmpclk
+ 0 0 ldec dvdd avdd_lead 0 agatrim

* follower: ext_ref high, gain 32 from 10 us, code +255 at 18 us and -255 at 22 us
vmag amag 0 pwl(0 0 18u 0 18.001u {dvdd})
vsign asign 0 pwl(0 0 22u 0 22.001u {dvdd})
vgain again 0 pwl(0 0 10u 0 10.001u {dvdd})
xbuf asign amag amag amag amag amag amag amag amag again dvdd code8 code7 code6 code5 code4 code3 code2 code1 code0 g32
+ cmpclk dvdd 0 logic_buffers
xbext ext_ref dvdd dvdd 0 sg13g2_buf_1
xdut mp mn outp outn vref shared_iref follow_iref_out code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk 0
+ ext_ref dec dvdd avdd 0 agatrim
xload outp outn 0 cm next_stage

* the figures are levels settled 3.9 us after each change; 50 ns is the step that held the wake
* bench's 1 us ramps on fresh draws at ss_cold and ff_cold
.tran 50n 26u

.control
save outp outn mp mn step vlead#branch vfollow#branch xdut.xstage.rvi shared_iref
run
let vdiff = v(outp) - v(outn)
let vmid = v(mp) - v(mn)
meas tran zero find vdiff at=13.9u
meas tran zero_mid find vmid at=13.9u
meas tran stepped find vdiff at=17.9u
meas tran stepped_mid find vmid at=17.9u
meas tran pos find vdiff at=21.9u
meas tran neg find vdiff at=25.9u
let gain_follower = (stepped - zero) / (stepped_mid - zero_mid)
let cascade_range_pos_mv = (pos - zero) / gain_follower * 1000
let cascade_range_neg_mv = abs(neg - zero) / gain_follower * 1000

* supply currents at code 0 and the follower's own r_vi
meas tran lead_a avg vlead#branch from=12u to=13.9u
meas tran follow_a avg vfollow#branch from=12u to=13.9u
meas tran rvi_v find v(xdut.xstage.rvi) at=13.9u
meas tran iref_v find v(shared_iref) at=13.9u
let lead_ua = lead_a * 1e6
let follower_ua = follow_a * 1e6
let saved_ua = lead_ua - follower_ua
let follower_rvi_mv = rvi_v * 1000

echo "gain_follower = $&gain_follower"
echo "cascade_range_pos_mv = $&cascade_range_pos_mv"
echo "cascade_range_neg_mv = $&cascade_range_neg_mv"
echo "lead_ua = $&lead_ua"
echo "follower_ua = $&follower_ua"
echo "saved_ua = $&saved_ua"
echo "follower_rvi_mv = $&follower_rvi_mv"
echo "iref_v = $&iref_v"
.endc
.end
