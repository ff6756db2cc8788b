converter iref_out into a following stage's converter, one mismatch sample a run
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/converter.sp
.param vdd=3.3
.option method=gear reltol=1e-4

Vdd avdd 0 {vdd}
Vref vrefs 0 1.2
Rref vrefs vref 1k

* leader on its own reference, iref_out into the follower's iref_in
XL vref rvil irefl iref_out iref_in_l ampl cmpl vbl 0 avdd 0 avdd avdd 0 converter
Vcopy iref_out iref_in 0

* follower with ext_ref high; its r_vi carries nothing
XF vref rvif ireff iref_out_f iref_in ampf cmpf vbf 0 avdd avdd 0 avdd 0 converter

* r_vi stand-ins, 17 units each
XRL1 rvil l1 0 rppd w=2u l=22.94u
XRL2 l1 l2 0 rppd w=2u l=22.94u
XRL3 l2 l3 0 rppd w=2u l=22.94u
XRL4 l3 l4 0 rppd w=2u l=22.94u
XRL5 l4 l5 0 rppd w=2u l=22.94u
XRL6 l5 l6 0 rppd w=2u l=22.94u
XRL7 l6 l7 0 rppd w=2u l=22.94u
XRL8 l7 l8 0 rppd w=2u l=22.94u
XRL9 l8 l9 0 rppd w=2u l=22.94u
XRL10 l9 l10 0 rppd w=2u l=22.94u
XRL11 l10 l11 0 rppd w=2u l=22.94u
XRL12 l11 l12 0 rppd w=2u l=22.94u
XRL13 l12 l13 0 rppd w=2u l=22.94u
XRL14 l13 l14 0 rppd w=2u l=22.94u
XRL15 l14 l15 0 rppd w=2u l=22.94u
XRL16 l15 l16 0 rppd w=2u l=22.94u
XRL17 l16 0 0 rppd w=2u l=22.94u
XRF1 rvif f1 0 rppd w=2u l=22.94u
XRF2 f1 f2 0 rppd w=2u l=22.94u
XRF3 f2 f3 0 rppd w=2u l=22.94u
XRF4 f3 f4 0 rppd w=2u l=22.94u
XRF5 f4 f5 0 rppd w=2u l=22.94u
XRF6 f5 f6 0 rppd w=2u l=22.94u
XRF7 f6 f7 0 rppd w=2u l=22.94u
XRF8 f7 f8 0 rppd w=2u l=22.94u
XRF9 f8 f9 0 rppd w=2u l=22.94u
XRF10 f9 f10 0 rppd w=2u l=22.94u
XRF11 f10 f11 0 rppd w=2u l=22.94u
XRF12 f11 f12 0 rppd w=2u l=22.94u
XRF13 f12 f13 0 rppd w=2u l=22.94u
XRF14 f13 f14 0 rppd w=2u l=22.94u
XRF15 f14 f15 0 rppd w=2u l=22.94u
XRF16 f15 f16 0 rppd w=2u l=22.94u
XRF17 f16 0 0 rppd w=2u l=22.94u

* ladder inputs and bias diodes as in converter_dc.sp
Virefl irefl 0 0.7
Vampl ampl 0 {vdd-1.0}
Vcmpl cmpl 0 {vdd-1.0}
Vireff ireff 0 0.7
Vampf ampf 0 {vdd-1.0}
Vcmpf cmpf 0 {vdd-1.0}

.control
op
let ladder = -i(Virefl)
let copy = -i(Vcopy)
let follower = -i(Vireff)
let copy_err_pct = 100 * (copy - ladder) / ladder
let follower_err_pct = 100 * (follower - ladder) / ladder
let iref_out_ua = copy * 1e6
let iref_in_v = v(iref_in)
let rvi_follower_mv = v(rvif) * 1000
let nd_v = v(xl.nd)
let xo_v = v(xl.xo)
let supply_follower = -i(Vdd)
echo "copy_err_pct = $&copy_err_pct"
echo "follower_err_pct = $&follower_err_pct"
echo "iref_out_ua = $&iref_out_ua"
echo "iref_in_v = $&iref_in_v"
echo "rvi_follower_mv = $&rvi_follower_mv"
echo "nd_v = $&nd_v"
echo "xo_v = $&xo_v"
.endc
.end
