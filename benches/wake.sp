agatrim power-down current and wake at full code, gain 32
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
* dvdd_loss=1 takes dvdd away while pd is high and drops the pd pin while it is gone, so the
* stage must stay down until dvdd returns. dvdd comes back over 5 us from 55 us, because a 2 us
* ramp stopped in "timestep too small" at ff_cold as the shifters woke
.param dvdd_loss=0
.param pd_low_at={60u - 10u * dvdd_loss}
* reltol=2e-5: fresh ss_cold draws stopped at 58.9 us as dvdd returned and the pd shifter's latch
* flipped slowly with 0.83 v on its input devices, seed 5 at 1e-4 and seed 73 at 5e-5; forced
* 10 and 20 ns points there moved the stop instead (doc/notes/stage.md, "Shared reference and
* fresh draws")
.option method=gear reltol=2e-5 rshunt=1e12

* supplies and reference ramp over 1 us, through 1 ohm
vavdd avdd_s 0 pwl(0 0 1u {vdd})
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 pwl(0 0 1u {dvdd} 40u {dvdd} 42u {dvdd * (1 - dvdd_loss)} 55u {dvdd * (1 - dvdd_loss)}
+ 60u {dvdd})
rdvdd dvdd_s dvdd 1
vvref vref_s 0 pwl(0 0 1u 1.2)
rvref vref_s vref 1

* upstream stage at zero signal
ecm cm 0 avdd_s 0 0.5
rsp cm inp 20
rsn cm inn 20

* the sar side at code 0 and gain 8 through the ramp, as after a reset, then code +255 at 12 us
* and gain 32 at 12.5 us; the comparator clock rests high
vmag amag 0 pwl(0 0 12u 0 12.001u {dvdd})
vgain again 0 pwl(0 0 12.5u 0 12.501u {dvdd})
eak ak 0 dvdd 0 1
xbuf 0 amag amag amag amag amag amag amag amag again ak code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk
+ dvdd 0 logic_buffers

* power-down from 30 us, released by the pin at pd_low_at
vpd pd_s 0 pwl(0 0 30u 0 30.002u {dvdd} {pd_low_at} {dvdd} {pd_low_at + 2n} 0)
xbpd pd pd_s dvdd 0 sg13g2_buf_1
xbext ext_ref 0 dvdd 0 sg13g2_buf_1

xdut inp inn outp outn vref iref_in iref_out code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk pd ext_ref dec
+ dvdd avdd 0 agatrim
xload outp outn 0 cm next_stage

.include harness/stage_nodeset.sp

* the figures are settled levels and a 5 us average, but the start-up after the ramp and the
* wake after 60 us stopped in "timestep too small" at ss_cold and ff_cold with a 1 us step;
* 50 ns is the start-up bench's own step. A ramp with a corner every 100 ns stopped 3 of 10
* fresh ss_cold draws 0.44 us after its end, and those draws finish with one segment
* (doc/notes/stage.md, "Power-down and code load")
.tran 50n 115u

.control
save outp outn avdd_s vavdd#branch
run
let vdiff = v(outp) - v(outn)
meas tran before find vdiff at=29.9u

* avdd current once the stage is down, before dvdd returns
meas tran down_a avg vavdd#branch from=50.5u to=54.5u
let pd_current_ua = -down_a * 1e6

* output 50 to 55 us after the release
let drift = abs(vdiff - before)
meas tran wake_v max drift from=110u to=115u
let wake_err_mv = wake_v * 1000
meas tran back_at when drift=0.88m fall=last
let wake_us = (back_at - 60u) * 1e6
let before_mv = before * 1000

echo "before_mv = $&before_mv"
echo "pd_current_ua = $&pd_current_ua"
echo "wake_err_mv = $&wake_err_mv"
echo "wake_us = $&wake_us"
.endc
.end
