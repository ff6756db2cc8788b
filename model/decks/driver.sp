model block: driver current gain, both signs

Vdd avdd 0 {vdd}

* mirror output at full code, cascode bias from the converter
Iin avdd feed {iref*255/2560}
Vmeas feed iin 0
Vvb vb 0 {vb}

* injection nodes at the common mode
Vinjp injp 0 {vdd/2}
Vinjn injn 0 {vdd/2}
Vsgn sgn 0 0
Vsgnb sgnb 0 {vdd}

XDR iin sgn sgnb injp injn vb avdd 0 driver

.control
op
let vh = v(avdd)
let iin = i(vmeas)
let vin = v(iin)
let src0 = i(vinjp) / iin
let snk0 = -i(vinjn) / iin
echo "i_in_a = $&iin"
echo "v_in = $&vin"
echo "gain_src0 = $&src0"
echo "gain_snk0 = $&snk0"
set iin = "$&iin"
set src0 = "$&src0"
set snk0 = "$&snk0"
set vh = "$&vh"
let vup = $vh/2 + 0.1
let vdown = $vh/2 - 0.1
alter vinjp dc = $&vup
alter vinjn dc = $&vdown
op
let rsrc = abs(0.1 / (i(vinjp) - $src0*$iin))
let rsnk = abs(0.1 / (-i(vinjn) - $snk0*$iin))
echo "rout_src_ohm = $&rsrc"
echo "rout_snk_ohm = $&rsnk"
let vmid = $vh/2
alter vinjp dc = $&vmid
alter vinjn dc = $&vmid
alter vsgn dc = $vh
alter vsgnb dc = 0
op
let src1 = i(vinjn) / $iin
let snk1 = -i(vinjp) / $iin
echo "gain_src1 = $&src1"
echo "gain_snk1 = $&snk1"
.endc
.end
