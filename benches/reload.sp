agatrim trim, code stored and loaded back after a reset, gain 32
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
.param vdd=3.3 dvdd=1.2
.param up_mv=4
* 1 Tohm from every node to ground (picoamperes) lets the operating point converge at ss_cold.
* A load sets up to nine code bits on one clock edge, so the deck keeps the range bench's
* reltol of 1e-4, which held code edges that met nan at the default
.option method=gear reltol=1e-4 rshunt=1e12

* supplies and reference through 1 ohm, ramped over the first microsecond
vavdd avdd_s 0 pwl(0 0 1u {vdd})
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 pwl(0 0 1u {dvdd})
rdvdd dvdd_s dvdd 1
vvref vref_s 0 pwl(0 0 1u 1.2)
rvref vref_s vref 1

* upstream stage with its own offset
ecm cm 0 avdd_s 0 0.5
bsignal signal 0 v = {up_mv * 1m}
esp sp cm signal 0 0.5
esn sn cm signal 0 -0.5
rsp sp inp 20
rsn sn inn 20

* logic inputs at 1.2 V: clock with 2 ns edges through a kit buffer, the gain pin at 32,
* a calibrate strobe just after the edge at 4 us, the code written to the otp at 52 us,
* a reset from 53 to 54 us and a load just after the edge at 56 us
vclk clk_s 0 pulse(0 {dvdd} 0 2n 2n 1.998u 4u)
xbclk clk_a clk_s dvdd 0 sg13g2_buf_1
vrst rst_a 0 pwl(0 0 2u 0 2.002u {dvdd} 53u {dvdd} 53.002u 0 54u 0 54.002u {dvdd})
vcal cal_a 0 pwl(0 0 4.05u 0 4.052u {dvdd} 5.05u {dvdd} 5.052u 0)
vgain gain_a 0 {dvdd}
vwrite write_a 0 pwl(0 0 52.05u 0 52.052u {dvdd} 53.05u {dvdd} 53.052u 0)
vload load_a 0 pwl(0 0 56.05u 0 56.052u {dvdd} 57.05u {dvdd} 57.052u 0)

* sar in d_cosim, behind bridges, driving the level shift through kit buffers
.model dsar d_cosim simulation="build/sar/lib/sar_cosim.so" delay=1n
.model to_logic adc_bridge in_low={0.4*dvdd} in_high={0.6*dvdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={dvdd} t_rise=1n t_fall=1n
ain [clk_a rst_a cal_a gain_a dec load_a write_a 0] [clk_d rst_d cal_d gain_d dec_d load_d write_d low_d] to_logic
asar [s8_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d low_d load_d dec_d gain_d cal_d rst_d clk_d]
+ [cmpclk_d g32_d done_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] dsar
aout [cmpclk_d g32_d done_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [cmpclk_a g32_a done t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a] to_analog
xb8 code8 t8_a dvdd 0 sg13g2_buf_1
xb7 code7 t7_a dvdd 0 sg13g2_buf_1
xb6 code6 t6_a dvdd 0 sg13g2_buf_1
xb5 code5 t5_a dvdd 0 sg13g2_buf_1
xb4 code4 t4_a dvdd 0 sg13g2_buf_1
xb3 code3 t3_a dvdd 0 sg13g2_buf_1
xb2 code2 t2_a dvdd 0 sg13g2_buf_1
xb1 code1 t1_a dvdd 0 sg13g2_buf_1
xb0 code0 t0_a dvdd 0 sg13g2_buf_1
xbg g32 g32_a dvdd 0 sg13g2_buf_1
xbk cmpclk cmpclk_a dvdd 0 sg13g2_buf_1

* the chip's otp, nine flops written from the sar's code
.model otp d_dff clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n
aotp8 t8_d write_d NULL NULL s8_d NULL otp
aotp7 t7_d write_d NULL NULL s7_d NULL otp
aotp6 t6_d write_d NULL NULL s6_d NULL otp
aotp5 t5_d write_d NULL NULL s5_d NULL otp
aotp4 t4_d write_d NULL NULL s4_d NULL otp
aotp3 t3_d write_d NULL NULL s3_d NULL otp
aotp2 t2_d write_d NULL NULL s2_d NULL otp
aotp1 t1_d write_d NULL NULL s1_d NULL otp
aotp0 t0_d write_d NULL NULL s0_d NULL otp

xdut inp inn outp outn vref iref_in iref_out code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk 0 0 dec dvdd avdd 0
+ agatrim
xload outp outn 0 cm next_stage

.include harness/stage_nodeset.sp

* the figures are levels settled 3.9 us after a code change, and the sar's edges and the pwl
* corners place the points around them; 20 ns is the trim bench's own step
.tran 20n 68u

* d_cosim opens its library relative to the current folder when the transient starts
.control
save outp outn done dvdd_s load_a t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a
cd $ROOT
run
meas tran logic_high find v(dvdd_s) at=2u
let half = logic_high / 2
let vdiff = v(outp) - v(outn)
let bits = (v(t7_a) * 128 + v(t6_a) * 64 + v(t5_a) * 32 + v(t4_a) * 16 + v(t3_a) * 8 + v(t2_a) * 4 + v(t1_a) * 2 + v(t0_a)) / logic_high

* trimmed
meas tran trimmed find vdiff at=51.9u
meas tran magnitude find bits at=51.9u
meas tran sign find v(t8_a) at=51.9u
let code = floor(magnitude + 0.5) * (1 - 2 * (sign gt half))
let residual_mv = abs(trimmed) * 1000

* after the reset
meas tran cleared find vdiff at=55.9u
let cleared_mv = abs(cleared) * 1000

* loaded back
meas tran loaded find vdiff at=67.9u
meas tran magnitude_loaded find bits at=67.9u
meas tran sign_loaded find v(t8_a) at=67.9u
meas tran t_load when v(load_a)=half rise=1
meas tran t_done when v(done)=half rise=2
let load_cycles = (t_done - t_load) / 4u
let reload_code = floor(magnitude_loaded + 0.5) * (1 - 2 * (sign_loaded gt half))
let reload_err_mv = abs(loaded - trimmed) * 1000

echo "residual_mv = $&residual_mv"
echo "code = $&code"
echo "cleared_mv = $&cleared_mv"
echo "reload_code = $&reload_code"
echo "load_cycles = $&load_cycles"
echo "reload_err_mv = $&reload_err_mv"
.endc
.end
