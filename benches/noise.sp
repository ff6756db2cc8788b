agatrim input-referred noise at gain 32, code 0 and full code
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
.param sign=0 mag=0 gain32=1

* supplies and reference through 1 ohm
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
vvref vref_s 0 1.2
rvref vref_s vref 1

* upstream stage, 20 ohm per side, one source carries the reference for input referral
vcm cm 0 {vdd/2}
vsp sp cm dc 0 ac 1
vsn sn cm dc 0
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

* the klu solver gives wrong noise, so the sparse solver is used
* 1 Tohm from every node to ground (picoamperes) lets the operating point converge at ss_cold
.option sparse rshunt=1e12

.control
noise v(outp, outn) vsp lin 1 10k 10k
alterparam mag=1
reset
noise v(outp, outn) vsp lin 1 10k 10k
let vn_nv = noise1.inoise_spectrum * 1e9
let vn_full_nv = noise2.inoise_spectrum * 1e9
let rise_db = abs(20 * log10(vn_full_nv / vn_nv))
echo "vn_nv = $&vn_nv"
echo "vn_full_nv = $&vn_full_nv"
echo "rise_db = $&rise_db"
.endc
.end
