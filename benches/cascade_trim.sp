agatrim cascade of two stages on the leader's reference, follower trimmed at gain 32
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
* the leader's own input offset, 4 mV at the follower's input through the leader's gain of 8
.param lead_mv=0.5
* reltol=1e-4, the reload bench's: at the trim bench's 5e-4 fresh draws stopped in the supply
* ramp, seed 71 at ff_cold (0.51 us) and, with a corner every 100 ns in the ramp, seed 73 at
* ss_cold (0.39 us); both ran through at 1e-4 with either ramp
.option method=gear reltol=1e-4 rshunt=1e12

* supplies and reference through 1 ohm, ramped over the first microsecond
vavdd avdd_s 0 pwl(0 0 1u {vdd})
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 pwl(0 0 1u {dvdd})
rdvdd dvdd_s dvdd 1
vvref vref_s 0 pwl(0 0 1u 1.2)
rvref vref_s vref 1

* upstream of the leader: its offset only
ecm cm 0 avdd_s 0 0.5
bsignal signal 0 v = {lead_mv * 1m}
esp sp cm signal 0 0.5
esn sn cm signal 0 -0.5
rsp sp inp 20
rsn sn inn 20

* leader: own reference, code 0, gain 8, its iref_out into the follower
xblead 0 0 0 0 0 0 0 0 0 0 dvdd lcode8 lcode7 lcode6 lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 lg32 lcmpclk
+ dvdd 0 logic_buffers
xlead inp inn mp mn vref lead_iref_in shared_iref lcode8 lcode7 lcode6 lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 lg32
+ lcmpclk 0 0 ldec dvdd avdd 0 agatrim

* follower's logic inputs at 1.2 V: clock with 2 ns edges through a kit buffer, reset, the gain
* pin at 32, a calibrate strobe just after the clock edge at 4 us
vclk clk_s 0 pulse(0 {dvdd} 0 2n 2n 1.998u 4u)
xbclk clk_a clk_s dvdd 0 sg13g2_buf_1
vrst rst_a 0 pwl(0 0 2u 0 2.002u {dvdd})
vcal cal_a 0 pwl(0 0 4.05u 0 4.052u {dvdd} 5.05u {dvdd} 5.052u 0)
vgain gain_a 0 {dvdd}

* follower's sar in d_cosim, behind bridges, driving the level shift through kit buffers;
* code_in, pd and load held low
.model dsar d_cosim simulation="build/sar/lib/sar_cosim.so" delay=1n
.model to_logic adc_bridge in_low={0.4*dvdd} in_high={0.6*dvdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={dvdd} t_rise=1n t_fall=1n
ain [clk_a rst_a cal_a gain_a dec 0] [clk_d rst_d cal_d gain_d dec_d low_d] to_logic
asar [low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d dec_d gain_d cal_d rst_d clk_d]
+ [cmpclk_d g32_d done_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] dsar
aout [cmpclk_d g32_d done_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [cmpclk_a g32_a done t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a] to_analog
xbuf t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a g32_a cmpclk_a code8 code7 code6 code5 code4 code3 code2 code1 code0
+ g32 cmpclk dvdd 0 logic_buffers

* follower: ext_ref high, iref_in from the leader
xbext ext_ref dvdd dvdd 0 sg13g2_buf_1
xdut mp mn outp outn vref shared_iref follow_iref_out code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk
+ 0 ext_ref dec dvdd avdd 0 agatrim
xload outp outn 0 cm next_stage

* the residual is a level settled 3.9 us after the last code change; 20 ns is the trim bench's
* own step
.tran 20n 52u

* d_cosim opens its library relative to the current folder when the transient starts
.control
save outp outn mp mn cal_a done dvdd_s t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a
cd $ROOT
run
meas tran logic_high find v(dvdd_s) at=2u
let half = logic_high / 2
meas tran t_cal when v(cal_a)=half rise=1
meas tran t_done when v(done)=half rise=1
let cascade_cycles = (t_done - t_cal) / 4u
let vdiff = v(outp) - v(outn)
let vmid = v(mp) - v(mn)
meas tran before find vdiff at=15.9u
meas tran upstream find vmid at=15.9u
let offset_before_mv = abs(before) * 1000
let upstream_mv = upstream * 1000
let bits = (v(t7_a) * 128 + v(t6_a) * 64 + v(t5_a) * 32 + v(t4_a) * 16 + v(t3_a) * 8 + v(t2_a) * 4 + v(t1_a) * 2 + v(t0_a)) / logic_high
meas tran magnitude find bits at=51.9u
meas tran sign find v(t8_a) at=51.9u
let cascade_code = floor(magnitude + 0.5) * (1 - 2 * (sign gt half))
meas tran held find vdiff at=51.9u
let cascade_residual_mv = abs(held) * 1000

echo "upstream_mv = $&upstream_mv"
echo "offset_before_mv = $&offset_before_mv"
echo "cascade_code = $&cascade_code"
echo "cascade_cycles = $&cascade_cycles"
echo "cascade_residual_mv = $&cascade_residual_mv"
.endc
.end
