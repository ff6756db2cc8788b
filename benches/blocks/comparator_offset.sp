comparator input offset, 1 mv staircase over +-16 mv, one decision a step
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/comparator.sp
.param vdd=3.3
.option method=gear reltol=1e-4

vdd avdd 0 {vdd}
vcm cm 0 {vdd/2}

* differential staircase from -16 to +15 mv, each step held for one clock period
vdp sp cm pwl(
+ 0u -8m 0.98u -8m 1u -7.5m 1.98u -7.5m 2u -7m 2.98u -7m 3u -6.5m 3.98u -6.5m
+ 4u -6m 4.98u -6m 5u -5.5m 5.98u -5.5m 6u -5m 6.98u -5m 7u -4.5m 7.98u -4.5m
+ 8u -4m 8.98u -4m 9u -3.5m 9.98u -3.5m 10u -3m 10.98u -3m 11u -2.5m 11.98u -2.5m
+ 12u -2m 12.98u -2m 13u -1.5m 13.98u -1.5m 14u -1m 14.98u -1m 15u -0.5m 15.98u -0.5m
+ 16u 0m 16.98u 0m 17u 0.5m 17.98u 0.5m 18u 1m 18.98u 1m 19u 1.5m 19.98u 1.5m
+ 20u 2m 20.98u 2m 21u 2.5m 21.98u 2.5m 22u 3m 22.98u 3m 23u 3.5m 23.98u 3.5m
+ 24u 4m 24.98u 4m 25u 4.5m 25.98u 4.5m 26u 5m 26.98u 5m 27u 5.5m 27.98u 5.5m
+ 28u 6m 28.98u 6m 29u 6.5m 29.98u 6.5m 30u 7m 30.98u 7m 31u 7.5m 31.98u 7.5m)
vdn sn cm pwl(
+ 0u 8m 0.98u 8m 1u 7.5m 1.98u 7.5m 2u 7m 2.98u 7m 3u 6.5m 3.98u 6.5m
+ 4u 6m 4.98u 6m 5u 5.5m 5.98u 5.5m 6u 5m 6.98u 5m 7u 4.5m 7.98u 4.5m
+ 8u 4m 8.98u 4m 9u 3.5m 9.98u 3.5m 10u 3m 10.98u 3m 11u 2.5m 11.98u 2.5m
+ 12u 2m 12.98u 2m 13u 1.5m 13.98u 1.5m 14u 1m 14.98u 1m 15u 0.5m 15.98u 0.5m
+ 16u 0m 16.98u 0m 17u -0.5m 17.98u -0.5m 18u -1m 18.98u -1m 19u -1.5m 19.98u -1.5m
+ 20u -2m 20.98u -2m 21u -2.5m 21.98u -2.5m 22u -3m 22.98u -3m 23u -3.5m 23.98u -3.5m
+ 24u -4m 24.98u -4m 25u -4.5m 25.98u -4.5m 26u -5m 26.98u -5m 27u -5.5m 27.98u -5.5m
+ 28u -6m 28.98u -6m 29u -6.5m 29.98u -6.5m 30u -7m 30.98u -7m 31u -7.5m 31.98u -7.5m)
rsp sp inp 200
rsn sn inn 200
cip inp 0 2p
cin inn 0 2p

* converter stand-in sinking 5 uA
ibias ibias 0 5u

* 1 mhz clock, evaluating while low, from 0.5 us into each step
vclk clk 0 pulse({vdd} 0 0.5u 2n 2n 0.5u 1u)
vclkb clkb 0 pulse(0 {vdd} 0.5u 2n 2n 0.5u 1u)

xdut inp inn clk clkb q qb ibias avdd 0 comparator
cq q 0 20f
cqb qb 0 20f

.tran 2n 32u
.control
save v(q)
run
let lows = 0
let k = 0
while k < 32
  let tk = (k + 0.95) * 1u
  meas tran qk find v(q) at=$&tk
  if qk < 1.5
    let lows = lows + 1
  end
  let k = k + 1
end

* a step with every decision low or high leaves the offset outside the staircase, so no figure
if lows > 0
  if lows < 32
    let offset_mv = -16.5 + lows
    echo "offset_mv = $&offset_mv"
  end
end
.endc
.end
