driver source and sink match at full code, both polarities
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/driver.sp
.param vdd=3.3
.option method=gear reltol=1e-4 abstol=1e-14

Vdd avdds 0 {vdd}
Rdd avdds avdd 1
Vss avsss 0 0
Rss avsss avss 1

* mirror output at full code into the input diode
Iin avdd iin 2.34u

* ideal stand-in for the converter's vb diode, 1.47 v below avdd at tt
Vvb vbs avss {vdd-1.47}
Rvb vbs vb 100k

* injection nodes held at mid-supply
Vinjp injp avss {vdd/2}
Vinjn injn avss {vdd/2}

Vsgn sgn avss 0
Vsgnb sgnb avss {vdd}

XDR iin sgn sgnb injp injn vb avdd avss driver

* sign 0 sources into injp and sinks from injn, sign 1 the other way round
.control
op
let src0 = 1e6*i(vinjp)
let snk0 = -1e6*i(vinjn)
let mis0 = abs(200*(src0-snk0)/(src0+snk0))
echo "i_src_sgn0_ua = $&src0"
echo "i_snk_sgn0_ua = $&snk0"
set mis0 = "$&mis0"
let vh = v(avdd)
set vhs = "$&vh"
alter vsgn dc = $vhs
alter vsgnb dc = 0
op
let src1 = 1e6*i(vinjn)
let snk1 = -1e6*i(vinjp)
let mis1 = abs(200*(src1-snk1)/(src1+snk1))
echo "i_src_sgn1_ua = $&src1"
echo "i_snk_sgn1_ua = $&snk1"
let worst = $mis0
if mis1 > worst
  let worst = mis1
end
echo "src_sink_mismatch_pct = $&worst"
.endc
.end
