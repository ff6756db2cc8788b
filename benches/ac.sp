agatrim closed-loop bandwidth at gain 32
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
* 1 Tohm from every node to ground (picoamperes) lets the operating point converge at ss_cold
.option rshunt=1e12
.param sign=0 mag=0 gain32=1

* supplies and reference through 1 ohm
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
vvref vref_s 0 1.2
rvref vref_s vref 1

* upstream stage, 20 ohm per side
vcm cm 0 {vdd/2}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 20
rsn sn inn 20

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
vak ak 0 {dvdd}
xbuf a8 a7 a6 a5 a4 a3 a2 a1 a0 ag ak code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk dvdd 0 logic_buffers

xdut inp inn outp outn vref iref_in iref_out code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk 0 0 dec dvdd avdd 0
+ agatrim
xload outp outn 0 cm next_stage

.include harness/stage_nodeset.sp

.control
ac dec 40 1k 100meg
let gain = vm(outp, outn)
meas ac g0 find gain at=1k
let edge = g0 / sqrt(2)
meas ac f3db when gain=edge fall=1
let bw_khz = f3db / 1000
echo "gain_lf = $&g0"
echo "bw_khz = $&bw_khz"
.endc
.end
