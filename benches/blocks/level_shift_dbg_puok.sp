level_shift burst, every up shifter switching at once into the idac
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../cells/idac.sp
.include ../../cells/mirror.sp
.include ../../cells/level_shift.sp
.include ../harness/logic_buffers.sp
.param vdd=3.3 dvdd=1.2
.option method=gear reltol=1e-4

* supplies through 1 ohm
vavdd avdd_s 0 pwl(0 0 20u {vdd})
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 pwl(0 0 10u 0 30u {dvdd})
rdvdd dvdd_s dvdd 1

* all eleven inputs up together, then down together, twice
vall all 0 0
xbuf all all all all all all all all all all all code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk dvdd 0 logic_buffers

xls code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk dec
+ b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 sgn sgnb g32h g32hb clk clkb q qb
+ dvdd avdd 0 level_shift
vq q 0 0
vqb qb 0 0

* trim path, the converter sink and the cascode bias as sources
iref iref 0 pwl(0 0 20u 23.5u)
xidac iref b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 iout avdd 0 idac
xmirror iout iin vb avdd 0 mirror
evb vb 0 avdd 0 0.5
rin iin 0 1meg

* driver, tap and clock gates
csgn sgn 0 20f
csgnb sgnb 0 20f
cg32h g32h 0 30f
cg32hb g32hb 0 30f
cclk clk 0 40f
cclkb clkb 0 40f

.tran 5n 19.3u 18.5u 5n
.control
set filetype=binary
run
write /tmp/ls/puok.raw
echo "burst done"
.endc
.end
