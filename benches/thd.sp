agatrim distortion at 10 kHz, 4 Vpp differential output, gain 8, full code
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
.param sign=0 mag=1 gain32=0
.param amp=0.25
* 1 Tohm from every node to ground (picoamperes) lets the operating point converge at ss_cold
.option method=gear reltol=1e-4 rshunt=1e12

* supplies and reference through 1 ohm
* supplies ramp up from zero, so the operating point is the trivial one at zero supply.
* avdd takes 2 us: with 1 us the kit-model nan stop ended the ss_cold run at 0.39 us.
* the ramp has a corner every 0.25 us, which ngspice takes as a breakpoint. without them fresh
* draws at ff_cold stopped 1.75 us in (seed 53 samples 1 and 3, seed 59 sample 2), and with them
* 24 of 24 draws of seeds 17, 43, 53 and 59 at ss_cold and ff_cold ran past the code steps
vavdd avdd_s 0 pwl(0 0 0.25u {vdd/8} 0.5u {vdd/4} 0.75u {vdd*3/8} 1u {vdd/2} 1.25u {vdd*5/8} 1.5u {vdd*3/4}
+ 1.75u {vdd*7/8} 2u {vdd})
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 pwl(0 0 1u {dvdd})
rdvdd dvdd_s dvdd 1
vvref vref_s 0 pwl(0 0 1u 1.2)
rvref vref_s vref 1

* upstream stage, 20 ohm per side, 0.5 Vpp differential at 10 kHz
ecm cm 0 avdd_s 0 0.5
vsp sp cm dc 0 sin(0 {amp/2} 10k)
vsn sn cm dc 0 sin(0 {-amp/2} 10k)
rsp sp inp 20
rsn sn inn 20

* codes through kit buffers, the comparator clock resting high as the sar leaves it
* the code stays at 0 while the supplies ramp and then steps one bit every 100 ns, because up
* shifters that flip during the ramp or all at once can stop the run (the kit mos models' nan)
va8 a8 0 pwl(0 0 5u 0 5.001u {sign*dvdd})
va7 a7 0 pwl(0 0 5.1u 0 5.101u {mag*dvdd})
va6 a6 0 pwl(0 0 5.2u 0 5.201u {mag*dvdd})
va5 a5 0 pwl(0 0 5.3u 0 5.301u {mag*dvdd})
va4 a4 0 pwl(0 0 5.4u 0 5.401u {mag*dvdd})
va3 a3 0 pwl(0 0 5.5u 0 5.501u {mag*dvdd})
va2 a2 0 pwl(0 0 5.6u 0 5.601u {mag*dvdd})
va1 a1 0 pwl(0 0 5.7u 0 5.701u {mag*dvdd})
va0 a0 0 pwl(0 0 5.8u 0 5.801u {mag*dvdd})
vag ag 0 pwl(0 0 5.9u 0 5.901u {gain32*dvdd})
eak ak 0 dvdd_s 0 1
xbuf a8 a7 a6 a5 a4 a3 a2 a1 a0 ag ak code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk dvdd 0 logic_buffers

xdut inp inn outp outn vref iref_in iref_out code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk 0 0 dec dvdd avdd 0
+ agatrim
xload outp outn 0 cm next_stage

.include harness/stage_nodeset.sp

* tstep stays the 20 ns grid of linearize; with a 100 ns largest step the thd read -94.828 dBc
* at tt and -92.128 at ss_hot, against -94.829 and -92.129 with 20 ns (doc/notes/stage.md, "CI cost")
.tran 20n 300u 100u 100n
.control
save outp outn
run
linearize v(outp) v(outn)
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd_wave.txt vdiff
.endc
.end
