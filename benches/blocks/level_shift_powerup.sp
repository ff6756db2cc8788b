level_shift power-up with avdd ahead of dvdd, into the idac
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

* supplies ramp from zero through 1 ohm, dvdd 10 us after avdd, as in the stage start-up bench
vavdd avdd_s 0 pwl(0 0 20u {vdd})
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 pwl(0 0 10u 0 30u {dvdd})
rdvdd dvdd_s dvdd 1

* sar held at code 0
xbuf 0 0 0 0 0 0 0 0 0 0 0 code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk dvdd 0 logic_buffers
xbpd pd 0 dvdd 0 sg13g2_buf_1
xbext ext_ref 0 dvdd 0 sg13g2_buf_1

xls code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk pd ext_ref dec
+ b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 sgn sgnb g32h g32hb clk clkb pdh pdhb exth exthb q qb
+ dvdd avdd 0 level_shift
vq q 0 0
vqb qb 0 0

* trim path, the converter sink and the cascode bias follow avdd
iref iref 0 pwl(0 0 20u 23.5u)
xidac iref b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 iout 0 avdd 0 idac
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

* worst supply current and leg drain while avdd is up and dvdd is still low
.meas tran iavdd_peak min i(vavdd) from=12u to=30u
.meas tran d7_min min v(xidac.d7) from=12u to=30u
.meas tran bb7_min min v(bb7) from=21u to=30u
.meas tran b7_max max v(b7) from=21u to=30u
.meas tran iavdd_ua param='-iavdd_peak * 1e6'

.save i(vavdd) v(xidac.d7) v(b7) v(bb7)
.tran 5n 40u
.end
