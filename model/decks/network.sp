model block: network resistors and r_vi

Vdd avdd 0 {vdd}

* 5 ua down the inp string around the common mode, r_vi at its own current
Iin 0 inp 5u
Vout outn 0 {vdd/2 - 0.75}
Vinn inn 0 {vdd/2}
Voutp outp 0 {vdd/2}
Vg32h g32h 0 0
Vg32hb g32hb 0 {vdd}
Ivi 0 rvi {1.2/51k}
Ivg 0 vgp 0

Xnet inp inn injp injn vgp vgn outp outn rvi g32h g32hb avdd 0 network

.control
op
let r1a = (v(inp) - v(injp)) / 5u
let r1b_ra = (v(injp) - v(vgp)) / 5u
let rb = (v(vgp) - v(outn)) / 5u
let rvi = v(rvi) / (1.2/51k)
echo "r1a_ohm = $&r1a"
echo "rb_ohm = $&rb"
echo "rvi_ohm = $&rvi"
set r1b_ra = "$&r1b_ra"
set rb = "$&rb"
let vh = v(avdd)
alter vg32h dc = $&vh
alter vg32hb dc = 0
op
let r1b = (v(injp) - v(vgp)) / 5u
let ra = $r1b_ra - r1b
let vg0 = v(vgp) - v(injp)
echo "r1b_ohm = $&r1b"
echo "ra_ohm = $&ra"
set vg0 = "$&vg0"

* 0.5 ua into the op-amp input runs through the gain-32 tap switch to t1, then down ra and rb.
* the current in r1b stays that of the source at inp, so injp follows t1
alter ivg dc = 0.5u
op
let rsw = (v(vgp) - v(injp) - $vg0) / 0.5u
echo "r_switch_ohm = $&rsw"
.endc
.end
