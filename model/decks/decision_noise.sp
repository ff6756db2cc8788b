model block: stage noise at the comparator's decision, gain 32, code 0
.include sg13g2_stdcell.spice
.include ../../cells/agatrim.sp
.include ../../benches/harness/next_stage.sp
.include ../../benches/harness/logic_buffers.sp
.param sign=0 mag=0 gain32=1

* supplies and reference through 1 ohm
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
vvref vref_s 0 1.2
rvref vref_s vref 1

* upstream stage, 20 ohm per side, driven differentially
vcm cm 0 {vdd/2}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 20
rsn sn inn 20

* code 0 at gain 32, cmpclk held low so the comparator sits in its amplify phase (clk low, clkb high)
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
vak ak 0 0
xbuf a8 a7 a6 a5 a4 a3 a2 a1 a0 ag ak code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk dvdd 0 logic_buffers

xdut inp inn outp outn vref iref_in iref_out code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk 0 0 dec dvdd avdd 0
+ agatrim
xload outp outn 0 cm next_stage

.include ../../benches/harness/stage_nodeset.sp

* the klu solver gives wrong noise
.option sparse

.control
op
let clk_v = v(xdut.xstage.clk)
let clkb_v = v(xdut.xstage.clkb)
echo "clk_v = $&clk_v"
echo "clkb_v = $&clkb_v"

* preamp outputs and stage outputs, each integrated from 1 khz to 1 ghz
noise v(xdut.xstage.xcomparator.pa, xdut.xstage.xcomparator.pb) vsp dec 20 1k 1g
noise v(outp, outn) vsp dec 20 1k 1g

* preamp gain from the stage output, flat at 10 khz, and where it falls by 3 db
ac dec 20 10k 100meg
let preamp = mag(v(xdut.xstage.xcomparator.pa) - v(xdut.xstage.xcomparator.pb))
let stage = mag(v(outp) - v(outn))
let preamp_ratio = preamp / stage
let preamp_gain = preamp_ratio[0]
let gain_10k = stage[0]
let corner_ratio = preamp_gain / sqrt(2)
meas ac preamp_pole_hz when preamp_ratio=$&corner_ratio fall=1
let decision_noise_mv = noise2.onoise_total / preamp_gain * 1e3
let preamp_noise_mv = noise2.onoise_total * 1e3
let stage_noise_mv = noise4.onoise_total * 1e3
echo "preamp_gain = $&preamp_gain"
echo "gain_10k = $&gain_10k"
echo "preamp_noise_mv = $&preamp_noise_mv"
echo "stage_noise_mv = $&stage_noise_mv"
echo "decision_noise_mv = $&decision_noise_mv"
.endc
.end
