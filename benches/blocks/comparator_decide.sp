comparator decision, 1 lsb both ways, kickback
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/comparator.sp
.param vdd=3.3
.param lsb=1.76m
.option method=gear reltol=1e-4

vdd avdd 0 {vdd}
vcm cm 0 {vdd/2}

* stage outputs: +1, -1 and +1 lsb, through the op-amp's closed-loop output resistance
vdp sp cm pwl(0 {lsb/2} 5.9u {lsb/2} 6u {-lsb/2} 9.9u {-lsb/2} 10u {lsb/2})
vdn sn cm pwl(0 {-lsb/2} 5.9u {-lsb/2} 6u {lsb/2} 9.9u {lsb/2} 10u {-lsb/2})
rsp sp inp 200
rsn sn inn 200
cip inp 0 2p
cin inn 0 2p

* converter stand-in sinking 5 uA
ibias ibias 0 5u

* clock from the level shift, 250 kHz, falling edges at 2, 6 and 10 us
vclk clk 0 pulse(0 {vdd} 0 2n 2n 2u 4u)
vclkb clkb 0 pulse({vdd} 0 0 2n 2n 2u 4u)

xdut inp inn clk clkb q qb ibias avdd 0 comparator
cq q 0 20f
cqb qb 0 20f

.tran 2n 12u
.control
save v(q) v(inp) i(vdd)
run
meas tran tq1 when v(q)=1.5 rise=1 td=10u
meas tran tq2 when v(q)=1.5 fall=1 td=6u
let t_decide_ns = (tq1 - 10u) * 1e9
let t_decide2_ns = (tq2 - 6u) * 1e9
meas tran q_pos find v(q) at=11.9u
meas tran q_neg find v(q) at=7.9u
meas tran kick_max max v(inp) from=10u to=11u
meas tran kick_min min v(inp) from=10u to=11u
meas tran iavg avg i(vdd) from=0.5u to=1.9u
let kick_mv = (kick_max - kick_min) * 1e3
let i_ua = -iavg * 1e6
echo "decide_ns = $&t_decide_ns"
echo "decide_neg_ns = $&t_decide2_ns"
echo "q_pos = $&q_pos"
echo "q_neg = $&q_neg"
echo "kick_mv = $&kick_mv"
echo "i_ua = $&i_ua"
.endc
.end
