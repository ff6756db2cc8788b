agatrim cancellation range at full code, both gains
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
.param step=10m
* 1 Tohm from every node to ground (picoamperes) lets the operating point converge at ss_cold,
* and gear at the default reltol ended in nan at ff_cold where a code edge reaches the level shift
.option method=gear reltol=1e-4 rshunt=1e12

* supplies and reference through 1 ohm
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
vvref vref_s 0 1.2
rvref vref_s vref 1

* four states at gain 32, then the same four at gain 8, 4 us each:
* zero, a 10 mV input step, code +255, code -255
vcm cm 0 {vdd/2}
vstep step 0 pwl(0 0 6u 0 6.001u {step} 10u {step} 10.001u 0 24u 0 24.001u {step} 28u {step} 28.001u 0)
esp sp cm step 0 0.5
esn sn cm step 0 -0.5
rsp sp inp 20
rsn sn inn 20

* codes and gain select from 1.2 V levels through kit buffers, the comparator clock resting
* high as the sar leaves it; after the gain-32 states
* the gain, the sign and the magnitude return one at a time, 0.5 us apart
vmag amag 0 pwl(0 0 10u 0 10.001u {dvdd} 19u {dvdd} 19.001u 0 28u 0 28.001u {dvdd})
vsign asign 0 pwl(0 0 14u 0 14.001u {dvdd} 18.5u {dvdd} 18.501u 0 32u 0 32.001u {dvdd})
vgain again 0 pwl(0 {dvdd} 18u {dvdd} 18.001u 0)
xbuf asign amag amag amag amag amag amag amag amag again dvdd code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk dvdd 0 logic_buffers

xdut inp inn outp outn vref iref_in iref_out code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk 0 0 dec dvdd avdd 0
+ agatrim
xload outp outn 0 cm next_stage

.include harness/stage_nodeset.sp

* the figures are levels settled 3.9 us after each step, so 250 ns is the largest step; the
* 1 ns edges and the pwl corners place the points where the codes switch
.tran 250n 36u

.control
save outp outn step
run
let vdiff = v(outp) - v(outn)
meas tran zero32 find vdiff at=5.9u
meas tran in32 find vdiff at=9.9u
meas tran pos32 find vdiff at=13.9u
meas tran neg32 find vdiff at=17.9u
meas tran zero8 find vdiff at=23.9u
meas tran in8 find vdiff at=27.9u
meas tran pos8 find vdiff at=31.9u
meas tran neg8 find vdiff at=35.9u
meas tran step_v find v(step) at=9.9u
let gain32_dc = (in32 - zero32) / step_v
let gain8_dc = (in8 - zero8) / step_v
let range_pos_mv = (pos32 - zero32) / gain32_dc * 1000
let range_neg_mv = abs(neg32 - zero32) / gain32_dc * 1000
let range_pos8_mv = (pos8 - zero8) / gain8_dc * 1000
let range_neg8_mv = abs(neg8 - zero8) / gain8_dc * 1000
echo "gain32_dc = $&gain32_dc"
echo "gain8_dc = $&gain8_dc"
echo "range_pos_mv = $&range_pos_mv"
echo "range_neg_mv = $&range_neg_mv"
echo "range_pos8_mv = $&range_pos8_mv"
echo "range_neg8_mv = $&range_neg8_mv"
.endc
.end
