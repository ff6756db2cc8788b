trim current path range
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/converter.sp
.include ../../cells/idac.sp
.include ../../cells/mirror.sp
.include ../../cells/driver.sp
.param vdd=3.3
.option method=gear reltol=1e-4 abstol=1e-14

Vdd avdds 0 {vdd}
Rdd avdds avdd 1
Vref vrefs 0 1.2
Rref vrefs vref 1k
Vcm cm 0 {vdd/2}

XCV vref rvi iref iref_out iref_in ibias_amp ibias_cmp vb 0 avdd 0 avdd avdd 0 converter
XDA iref b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 ioutd 0 avdd 0 idac
Vmi mri ioutd 0
XMR mri mro vb avdd 0 mirror
Vmo mro imr 0
XDR imr sgn sgnb drp drn vb avdd 0 driver

* r_vi stand-in, 17 units
XR1 rvi r1 0 rppd w=2u l=22.94u
XR2 r1 r2 0 rppd w=2u l=22.94u
XR3 r2 r3 0 rppd w=2u l=22.94u
XR4 r3 r4 0 rppd w=2u l=22.94u
XR5 r4 r5 0 rppd w=2u l=22.94u
XR6 r5 r6 0 rppd w=2u l=22.94u
XR7 r6 r7 0 rppd w=2u l=22.94u
XR8 r7 r8 0 rppd w=2u l=22.94u
XR9 r8 r9 0 rppd w=2u l=22.94u
XR10 r9 r10 0 rppd w=2u l=22.94u
XR11 r10 r11 0 rppd w=2u l=22.94u
XR12 r11 r12 0 rppd w=2u l=22.94u
XR13 r12 r13 0 rppd w=2u l=22.94u
XR14 r13 r14 0 rppd w=2u l=22.94u
XR15 r14 r15 0 rppd w=2u l=22.94u
XR16 r15 r16 0 rppd w=2u l=22.94u
XR17 r16 0 0 rppd w=2u l=22.94u

* op-amp and comparator bias diodes
Vamp ibias_amp 0 {vdd-1.0}
Vcmp ibias_cmp 0 {vdd-1.0}

* injection nodes: r1a to the input through 20 ohm, r1b to the op-amp virtual ground
Vsp drp injp 0
Vsn drn injn 0
XRAP injp inp 0 rppd w=2u l=22.94u
Rsp inp cm 20
XRBP1 injp rbp 0 rppd w=2u l=22.94u
XRBP2 rbp vgp 0 rppd w=2u l=22.94u
Vvgp vgp 0 {vdd/2}
XRAN injn inn 0 rppd w=2u l=22.94u
Rsn inn cm 20
XRBN1 injn rbn 0 rppd w=2u l=22.94u
XRBN2 rbn vgn 0 rppd w=2u l=22.94u
Vvgn vgn 0 {vdd/2}

* code
Vb7 b7 0 0
Vb6 b6 0 0
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vbb7 bb7 0 {vdd}
Vbb6 bb6 0 {vdd}
Vbb5 bb5 0 {vdd}
Vbb4 bb4 0 {vdd}
Vbb3 bb3 0 {vdd}
Vbb2 bb2 0 {vdd}
Vbb1 bb1 0 {vdd}
Vbb0 bb0 0 {vdd}
Vsgn sgn 0 0
Vsgnb sgnb 0 {vdd}

* The input-referred shift is the input step that drives the same current
* into the virtual ground, (R1A + R1B + 20)/R1B times the drop on R1B.
.control
op
let vh = v(avdd)
set vhs = "$&vh"
set kr = 1.50333
let shift0 = 1000*$kr*((v(injp)-v(vgp)) - (v(injn)-v(vgn)))
let i0 = 1e9*abs(i(vsp))
echo "i_zero_na = $&i0"
set s0 = "$&shift0"
let k = 0
while k < 8
  alter vb$&k dc = $vhs
  alter vbb$&k dc = 0
  let k = k + 1
end
op
let shiftp = 1000*$kr*((v(injp)-v(vgp)) - (v(injn)-v(vgn))) - $s0
let rp = abs(shiftp)
let isrc = 1e6*i(vsp)
let isnk = -1e6*i(vsn)
let mism = 100*(isrc-isnk)/isnk
let isup = 1e6*(-i(vdd) - i(vamp) - i(vcmp))
echo "range_pos_mv = $&rp"
echo "i_src_ua = $&isrc"
echo "i_snk_ua = $&isnk"
echo "src_sink_mismatch_pct = $&mism"
echo "i_supply_ua = $&isup"
let ratio = 100*(10*i(vmo)/i(vmi) - 1)
let vmin = v(mri)
let vleg = v(xda.d7)
let vgl = v(xda.vg)
echo "mirror_ratio_err_pct = $&ratio"
echo "v_mirror_in = $&vmin"
echo "v_leg7_drain = $&vleg"
echo "v_ladder_gate = $&vgl"
alter vsgn dc = $vhs
alter vsgnb dc = 0
op
let shiftn = 1000*$kr*((v(injp)-v(vgp)) - (v(injn)-v(vgn))) - $s0
let rn = abs(shiftn)
let isrcn = 1e6*i(vsn)
echo "range_neg_mv = $&rn"
echo "i_src_neg_ua = $&isrcn"
set isrc1 = "$&isrcn"
let isnk1 = -1e6*i(vsp)
set isnk1 = "$&isnk1"

* full swing of the injection nodes, sign 1
alter vcm dc = 1.27
alter vvgp dc = 1.27
alter vvgn dc = 1.27
op
let vlo = v(injn)
set vlos = "$&vlo"
let ilo_src = 1e6*i(vsn)
let ilo_snk = -1e6*i(vsp)
set ilo_src = "$&ilo_src"
set ilo_snk = "$&ilo_snk"
alter vcm dc = 1.73
alter vvgp dc = 1.73
alter vvgn dc = 1.73
op
let dv = v(injn) - $vlos
let rsrc = abs(dv/(1e6*i(vsn) - $ilo_src))
let rsnk = abs(dv/(-1e6*i(vsp) - $ilo_snk))
echo "rout_src_mohm = $&rsrc"
echo "rout_snk_mohm = $&rsnk"
.endc
.end
