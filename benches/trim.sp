agatrim trim at gain 32 with the gain pin at 8, then gain, hold, tones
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
.param step8=50m step32=10m tone_in=0.5m tone_supply=0.1
* 1 Tohm from every node to ground (picoamperes) lets the operating point converge at ss_cold
* reltol=5e-4: at the default a mismatch sample stopped in nan at a code edge (doc/notes/stage.md)
* chgtol stays at its default: 1e-13 saved a third of the run time but let fresh mismatch draws
* stop in nan on a clock edge. trtol stays at the 1 that ngspice sets beside the bridges and
* d_cosim: xtrtol=3 stopped 4 of 64 fresh draws and xtrtol=2 moved a code (doc/notes/stage.md,
* "The nan stop")
.option method=gear reltol=5e-4 rshunt=1e12

* supplies and reference through 1 ohm, 1 MHz supply tone from 66 to 70 us
* supplies ramp up over the first microsecond, so the operating point is the trivial one at zero supply
vavdd avdd_s 0 pwl(0 0 1u {vdd})
btone avdd_t avdd_s v = {tone_supply} * sin(6.283185307e6 * time) * (time > 66u) * (time < 70u)
ravdd avdd_t avdd 1
vdvdd dvdd_s 0 pwl(0 0 1u {dvdd})
rdvdd dvdd_s dvdd 1
vvref vref_s 0 pwl(0 0 1u 1.2)
rvref vref_s vref 1

* upstream stage: its own offset, a gain step at 8, a 1 MHz tone, a gain step at 32
ecm cm 0 avdd_s 0 0.5
vstep step 0 pwl(0 0 55u 0 55.02u {step8} 58u {step8} 58.02u 0 70u 0 70.02u {step32})
bsignal signal 0 v = {up_mv * 1m} + v(step) + {tone_in} * sin(6.283185307e6 * time) * (time > 62u) * (time < 66u)
esp sp cm signal 0 0.5
esn sn cm signal 0 -0.5
rsp sp inp 20
rsn sn inn 20

* logic inputs at 1.2 V: clock with 2 ns edges through a kit buffer, reset,
* calibrate strobe just after the clock edge at 4 us, gain pin at 8 until 58 us
vclk clk_s 0 pulse(0 {dvdd} 0 2n 2n 1.998u 4u)
xbclk clk_a clk_s dvdd 0 sg13g2_buf_1
vrst rst_a 0 pwl(0 0 2u 0 2.002u {dvdd})
vcal cal_a 0 pwl(0 0 4.05u 0 4.052u {dvdd} 5.05u {dvdd} 5.052u 0)
vgain gain_a 0 pwl(0 0 58u 0 58.002u {dvdd})

* sar in d_cosim, behind bridges, driving the level shift through kit buffers; code_in, pd and
* load held low
.model dsar d_cosim simulation="build/sar/lib/sar_cosim.so" delay=1n
.model to_logic adc_bridge in_low={0.4*dvdd} in_high={0.6*dvdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={dvdd} t_rise=1n t_fall=1n
ain [clk_a rst_a cal_a gain_a dec 0] [clk_d rst_d cal_d gain_d dec_d low_d] to_logic
asar [low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d dec_d gain_d cal_d rst_d clk_d]
+ [cmpclk_d g32_d done_d
+ t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] dsar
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

xdut inp inn outp outn vref iref_in iref_out code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk 0 0 dec dvdd avdd 0
+ agatrim
xload outp outn 0 cm next_stage

.include harness/stage_nodeset.sp

* the 20 ns step limit gives 50 points a period of the 1 MHz tones
.tran 20n 74u

* d_cosim opens its library relative to the current folder when the transient starts
.control
save outp outn cal_a done avdd_s avdd_t dvdd_s step signal vavdd#branch vdvdd#branch t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a
cd $ROOT
run

* trim
meas tran logic_high find v(dvdd_s) at=2u
let half = logic_high / 2
meas tran t_cal when v(cal_a)=half rise=1
meas tran t_done when v(done)=half rise=1
let cycles = (t_done - t_cal) / 4u
let vdiff = v(outp) - v(outn)
meas tran before find vdiff at=15.9u
let offset_before_mv = abs(before) * 1000
let bits = (v(t7_a) * 128 + v(t6_a) * 64 + v(t5_a) * 32 + v(t4_a) * 16 + v(t3_a) * 8 + v(t2_a) * 4 + v(t1_a) * 2 + v(t0_a)) / logic_high
meas tran magnitude find bits at=50u
meas tran sign find v(t8_a) at=50u
let code = floor(magnitude + 0.5) * (1 - 2 * (sign gt half))

* gain 8 after the trim
meas tran v8a find vdiff at=54.9u
meas tran v8b find vdiff at=57.9u
meas tran step8 find v(step) at=57.9u
let gain8 = (v8b - v8a) / step8

* hold at gain 32
meas tran held find vdiff at=61.9u
let residual_mv = abs(held) * 1000
let supply_power = -(v(avdd_s) * vavdd#branch + v(dvdd_s) * vdvdd#branch)
meas tran power_w avg supply_power from=60u to=62u
let power_mw = power_w * 1000

* tones at 1 MHz
meas tran tone_pp pp vdiff from=64u to=66u
meas tran tone_in_pp pp v(signal) from=64u to=66u
let ripple = v(avdd_t) - v(avdd_s)
meas tran supply_pp pp vdiff from=68u to=70u
meas tran ripple_pp pp ripple from=68u to=70u
let gain_1mhz = tone_pp / tone_in_pp
let psrr_db = 20 * log10(gain_1mhz * ripple_pp / supply_pp)

* gain 32 step
meas tran v32b find vdiff at=73.9u
meas tran step32 find v(step) at=73.9u
let gain32 = (v32b - held) / step32

echo "offset_before_mv = $&offset_before_mv"
echo "residual_mv = $&residual_mv"
echo "code = $&code"
echo "cycles = $&cycles"
echo "gain8 = $&gain8"
echo "gain32 = $&gain32"
echo "gain_1mhz = $&gain_1mhz"
echo "psrr_db = $&psrr_db"
echo "power_mw = $&power_mw"
.endc
.end
