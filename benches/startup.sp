agatrim start-up from ramped supplies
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
.param sign=0 mag=0 gain32=0
* 1 Tohm from every node to ground (picoamperes) lets the operating point converge at ss_cold.
* reltol=5e-5: at 1e-4 a fresh ff_cold draw (seed 73 sample 2) stopped 4.43 us into the ramp, with
* newton losing avdd near 0.8 v
.option method=gear reltol=5e-5 rshunt=1e12

* supplies and reference ramp from zero, through 1 ohm
vavdd avdd_s 0 pwl(0 0 20u {vdd})
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 pwl(0 0 10u 0 30u {dvdd})
rdvdd dvdd_s dvdd 1
vvref vref_s 0 pwl(0 0 20u 0 60u 1.2)
rvref vref_s vref 1

* upstream stage ramps with the supply
ecm cm 0 avdd 0 0.5
rsp cm inp 20
rsn cm inn 20

* codes from dc levels through kit buffers, the comparator clock resting high as the sar leaves it
va8 a8 0 {sign*dvdd}
va7 a7 0 {mag*dvdd}
va6 a6 0 {mag*dvdd}
va5 a5 0 {mag*dvdd}
va4 a4 0 {mag*dvdd}
va3 a3 0 {mag*dvdd}
va2 a2 0 {mag*dvdd}
va1 a1 0 {mag*dvdd}
va0 a0 0 {mag*dvdd}
vag ag 0 {gain32*dvdd}
eak ak 0 dvdd 0 1
xbuf a8 a7 a6 a5 a4 a3 a2 a1 a0 ag ak code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk dvdd 0 logic_buffers

xdut inp inn outp outn vref iref_in iref_out code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk 0 0 dec dvdd avdd 0
+ agatrim
xload outp outn 0 cm next_stage

* the ramps' breakpoints and the step control place the points; at 1 us and at 200 ns newton
* lost avdd in the ss_cold supply ramp, 100 ns ran, and 50 ns is kept for margin
.tran 50n 200u
.control
save vref outp outn avdd xdut.xstage.rvi
run
meas tran rvi_end find v(xdut.xstage.rvi) at=199u
meas tran vref_end find v(vref) at=199u
meas tran outp_end find v(outp) at=199u
meas tran outn_end find v(outn) at=199u
meas tran avdd_end find v(avdd) at=199u
let ref_err_mv = abs(rvi_end - vref_end) * 1000
let cm_err_mv = abs((outp_end + outn_end) / 2 - avdd_end / 2) * 1000
echo "ref_err_mv = $&ref_err_mv"
echo "cm_err_mv = $&cm_err_mv"
.endc
.end
