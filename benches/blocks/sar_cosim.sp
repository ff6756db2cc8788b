sar in d_cosim through the level shift
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../cells/level_shift.sp
.param vdd=3.3 dvdd=1.2
.param offset_lsb=-37.4
.option method=gear reltol=1e-4 noinit

* supplies
VAVDD avdd_src 0 {vdd}
RAVDD avdd_src avdd 1
VDVDD dvdd_src 0 {dvdd}
RDVDD dvdd_src dvdd 1

* clock 250 khz through a kit buffer, reset, and a 100 ns strobe just after an edge
VCLK clk_src 0 pulse(0 {dvdd} 1u 2n 2n 1.998u 4u)
XBCLK clk_a clk_src dvdd 0 sg13g2_buf_1
VRST rst_a 0 pwl(0 0 2u 0 2.002u {dvdd})
VCAL cal_a 0 pulse(0 {dvdd} 9.2u 2n 2n 100n 1)
VGAIN gain_a 0 0
VLOW low_a 0 0

* sar, compiled by vlnggen into build/sar/lib under the project root
.model dsar d_cosim simulation="build/sar/lib/sar_cosim.so" delay=1n
.model to_logic adc_bridge in_low={0.4*dvdd} in_high={0.6*dvdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={dvdd} t_rise=1n t_fall=1n
AIN [clk_a rst_a cal_a gain_a dec low_a] [clk_d rst_d cal_d gain_d dec_d low_d] to_logic
* code_in, pd and load tied low
ASAR [low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d dec_d gain_d cal_d rst_d clk_d]
+ [cmpclk_d g32_d done_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] dsar
AOUT [cmpclk_d g32_d done_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [cmpclk_a g32_a done t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a] to_analog

* kit buffers between the bridges and the level shift
XB8 code8 t8_a dvdd 0 sg13g2_buf_1
XB7 code7 t7_a dvdd 0 sg13g2_buf_1
XB6 code6 t6_a dvdd 0 sg13g2_buf_1
XB5 code5 t5_a dvdd 0 sg13g2_buf_1
XB4 code4 t4_a dvdd 0 sg13g2_buf_1
XB3 code3 t3_a dvdd 0 sg13g2_buf_1
XB2 code2 t2_a dvdd 0 sg13g2_buf_1
XB1 code1 t1_a dvdd 0 sg13g2_buf_1
XB0 code0 t0_a dvdd 0 sg13g2_buf_1
XBG g32 g32_a dvdd 0 sg13g2_buf_1
XBC cmpclk cmpclk_a dvdd 0 sg13g2_buf_1

XLS code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk low_a low_a dec
+ b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 sgn sgnb g32h g32hb clk clkb pdh pdhb exth exthb q qb
+ dvdd avdd 0 level_shift

* switch and clock gate loads
CB7 b7 0 70f
CB6 b6 0 70f
CB5 b5 0 70f
CB4 b4 0 70f
CB3 b3 0 70f
CB2 b2 0 70f
CB1 b1 0 70f
CB0 b0 0 70f
CBB7 bb7 0 70f
CBB6 bb6 0 70f
CBB5 bb5 0 70f
CBB4 bb4 0 70f
CBB3 bb3 0 70f
CBB2 bb2 0 70f
CBB1 bb1 0 70f
CBB0 bb0 0 70f
CSGN sgn 0 70f
CSGNB sgnb 0 70f
CG g32h 0 70f
CGB g32hb 0 70f
CCLK clk 0 70f
CCLKB clkb 0 70f
CPDH pdh 0 70f
CPDHB pdhb 0 70f

* ideal comparator stand-in, for this block bench only, so that a whole trim runs
* without the analog stage; the output in lsb is offset_lsb minus the signed code
* (sign 1 counts positive) read from the level-shifted bits, and it compares
* continuously, which is safe because the sar samples dec before a new code gets
* through the bridges, buffers and level shift
BMAG mag 0 v = '(v(b7)*128 + v(b6)*64 + v(b5)*32 + v(b4)*16 + v(b3)*8 + v(b2)*4 + v(b1)*2 + v(b0)) / v(avdd)'
BOUT stage 0 v = 'offset_lsb - (v(sgn) > v(avdd)/2 ? v(mag) : -v(mag))'
BQ q 0 v = 'v(avdd) * (0.5 + 0.5 * tanh(20 * v(stage)))'
BQB qb 0 v = 'v(avdd) * (0.5 - 0.5 * tanh(20 * v(stage)))'

.save v(dvdd) v(cal_a) v(done) v(mag) v(sgn) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(avdd) v(stage)
.tran 10n 60u

* d_cosim opens its library when the transient starts, relative to the current folder,
* so the folder is changed to the project root taken from the environment first
.control
cd $ROOT
run

* figures
meas tran dvdd_end find v(dvdd) at=58u
meas tran avdd_end find v(avdd) at=58u
let half = dvdd_end / 2
meas tran t_cal when v(cal_a)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran mag_end find v(mag) at=58u
meas tran sgn_end find v(sgn) at=58u
meas tran done_end find v(done) at=58u
let cycles = (t_done - t_cal) / 4e-6
let code_magnitude = floor(mag_end + 0.5)
let code_sign = sgn_end gt avdd_end / 2
let code = code_sign * 256 + code_magnitude
let done_level = done_end gt half
echo "cycles = $&cycles"
echo "code = $&code"
echo "code_sign = $&code_sign"
echo "code_magnitude = $&code_magnitude"
echo "done = $&done_level"
.endc
.end
