comparator decision at 0.25 lsb both ways after a large input, strobe delay, kick at the strobe
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/comparator.sp
.param vdd=3.3
.param quarter=0.44m big=50m
.option method=gear reltol=1e-4 trtol=1

vdd avdd 0 {vdd}
vcm cm 0 {vdd/2}

* stage outputs, stepped at each rising clock edge as the sar steps its code: +50 mV, then
* -0.25, +0.25 and -0.25 lsb
vdp sp cm pwl(0 {big/2} 4u {big/2} 4.02u {-quarter/2} 8u {-quarter/2} 8.02u {quarter/2}
+ 12u {quarter/2} 12.02u {-quarter/2})
vdn sn cm pwl(0 {-big/2} 4u {-big/2} 4.02u {quarter/2} 8u {quarter/2} 8.02u {-quarter/2}
+ 12u {-quarter/2} 12.02u {quarter/2})

* 100 kohm into 2 pF stands for the closed-loop stage at gain 32, which returns a charge kick
* with its loop bandwidth (about 0.8 MHz at ss_hot) rather than through its low dc resistance
rsp sp inp 100k
rsn sn inn 100k
cip inp 0 2p
cin inn 0 2p

* converter stand-in sinking 5 uA
ibias ibias 0 5u

* level-shifted cmpclk, 250 kHz, high while the code settles, falling edges at 2, 6, 10 and 14 us
vclk clk 0 pulse({vdd} 0 2u 5n 5n 2u 4u)
vclkb clkb 0 pulse(0 {vdd} 2u 5n 5n 2u 4u)

xdut inp inn clk clkb q qb ibias 0 avdd 0 comparator
cq q 0 20f
cqb qb 0 20f

.tran 10n 16u
.control
save v(avdd) v(q) v(inp) v(inn) v(sp) v(sn) v(xdut.strobe) v(xdut.pa) v(xdut.pb) i(vdd)
run
let half = v(avdd)[0] / 2
let kick = (v(inp) - v(inn)) - (v(sp) - v(sn))

* decisions read just before each rising edge
meas tran q1 find v(q) at=3.98u
meas tran q2 find v(q) at=7.98u
meas tran q3 find v(q) at=11.98u
meas tran q4 find v(q) at=15.98u
let errors = (q1 lt half) + (q2 gt half) + (q3 lt half) + (q4 gt half)

* strobe delay from the falling clock edge, and the kick just before the strobe
meas tran ts2 when v(xdut.strobe)=half rise=1 td=6u
meas tran ts3 when v(xdut.strobe)=half rise=1 td=10u
meas tran ts4 when v(xdut.strobe)=half rise=1 td=14u
let strobe_us = (ts3 - 10.0025u) * 1e6
meas tran tq3 when v(q)=half rise=1 td=10u
let decide_ns = (tq3 - ts3) * 1e9
let tk2 = ts2 - 10n
let tk3 = ts3 - 10n
let tk4 = ts4 - 10n
meas tran k2 find kick at=$&tk2
meas tran k3 find kick at=$&tk3
meas tran k4 find kick at=$&tk4
let kick_mv = max(max(abs(k2), abs(k3)), abs(k4)) * 1e3
let kick_abs = abs(kick)
meas tran kick_peak max kick_abs from=10u to=$&tk3
let kick_peak_mv = kick_peak * 1e3

* preamp gain and time constant in the +0.25 lsb cycle, and the time by which the kick has
* fallen under 0.25 lsb for good; the strobe must come after both
let amplified = v(xdut.pb) - v(xdut.pa)
meas tran stored find amplified at=9.98u
meas tran reached find amplified at=$&tk3
let gain = (reached - stored) / 0.44e-3
let mark = stored + 0.632 * (reached - stored)
meas tran ttau when amplified=$&mark rise=1 td=10u
let tau_ns = (ttau - 10.0025u) * 1e9
meas tran tkick when kick_abs=0.44e-3 fall=last from=10u to=$&tk3
let kick_us = (tkick - 10.0025u) * 1e6
let margin_us = strobe_us - 4 * tau_ns * 1e-3 - kick_us
let late_us = 1.9 - strobe_us

* idle current, clk high after a decision, as it rests between trims
meas tran iavg avg i(vdd) from=4.5u to=5.9u
let i_ua = -iavg * 1e6

echo "errors = $&errors"
echo "strobe_us = $&strobe_us"
echo "decide_ns = $&decide_ns"
echo "kick_mv = $&kick_mv"
echo "kick_peak_mv = $&kick_peak_mv"
echo "i_ua = $&i_ua"
echo "gain = $&gain"
echo "tau_ns = $&tau_ns"
echo "kick_us = $&kick_us"
echo "margin_us = $&margin_us"
echo "late_us = $&late_us"
.endc
.end
