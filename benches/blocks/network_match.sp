network unit match, two neighbouring units of the inp string and r1a against r_vi
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/network.sp
.param vdd=3.3

Vdd avdd 0 {vdd}

* 100 ua down the inp string from inp to outn, gain 8 selected
Iin 0 inp 100u
Vout outn 0 {vdd/2 - 0.3}
Vinn inn 0 {vdd/2}
Voutp outp 0 {vdd/2}
Vg32h g32h 0 0
Vg32hb g32hb 0 {vdd}

* r_vi carries 100 ua as well
Ivi 0 rvi 100u

Xnet inp inn injp injn vgp vgn outp outn rvi g32h g32hb avdd 0 network

.control
op
let r1a = (v(inp) - v(injp)) / 100u
let r1b1 = (v(injp) - v(xnet.r1bp_1)) / 100u
let rvi = v(rvi) / 100u
* the difference of two units has sqrt(2) times the unit sigma
let unit_match_pct = (r1a / r1b1 - 1) / sqrt(2) * 100
let vi_ratio_pct = (17 * r1a / rvi - 1) * 100
echo "unit_match_pct = $&unit_match_pct"
echo "vi_ratio_pct = $&vi_ratio_pct"
.endc
.end
