comparator input offset after offset storage, by a binary search of single decisions
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/comparator.sp
.param vdd=3.3
.option method=gear reltol=1e-4 trtol=1

vdd avdd 0 {vdd}
vcm cm 0 {vdd/2}

* stage outputs, low impedance so that the search sees the offset and not the input kick
vdp sp cm dc 0
vdn sn cm dc 0
rsp sp inp 200
rsn sn inn 200
cip inp 0 2p
cin inn 0 2p

* converter stand-in sinking 5 uA
ibias ibias 0 5u

* each run starts from the operating point with clk high, which is the stored state after a
* settled high phase, and decides once on the falling edge at 0.1 us
vclk clk 0 pulse({vdd} 0 0.1u 5n 5n 3u 6u)
vclkb clkb 0 pulse(0 {vdd} 0.1u 5n 5n 3u 6u)

xdut inp inn clk clkb q qb ibias 0 avdd 0 comparator
cq q 0 20f
cqb qb 0 20f

.control
save v(q)

* threshold between -8 and +8 mv, halved eleven times to 8 uv
set low = -8e-3
set high = 8e-3
repeat 11
  let middle = ($low + $high) / 2
  let side = middle / 2
  let other = -middle / 2
  alter vdp dc = $&side
  alter vdn dc = $&other
  tran 10n 2.2u
  meas tran decision find v(q) at=2.15u
  if decision gt 1.65
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  destroy all
end

* a threshold at either end of the window is outside it, so no figure
let threshold = ($low + $high) / 2
let outside = abs(threshold) gt 7.9e-3
if outside
  echo "threshold outside +-8 mv"
else
  let offset_mv = threshold * 1e3
  echo "offset_mv = $&offset_mv"
end
.endc
.end
