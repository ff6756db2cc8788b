model block: converter, ladder sink current against vref over r_vi

Vdd avdd 0 {vdd}
Vref vrefs 0 1.2
Rref vrefs vref 1

* r_vi of the network, the strings parked at the common mode
Vcm cm 0 {vdd/2}
Vg32h g32h 0 0
Vg32hb g32hb 0 {vdd}
Xnet cm cm injp injn vgp vgn cm cm rvi g32h g32hb avdd 0 network
X1 vref rvi iref iref_out iref_in ibias_amp ibias_cmp vb 0 avdd 0 avdd avdd 0 converter

* ladder input and the bias diodes of the op-amp and comparator
Viref iref 0 0.7
Vamp ibias_amp 0 {vdd - 1.0}
Vcmp ibias_cmp 0 {vdd - 1.0}

.control
op
let iref = -i(Viref)
let vrvi = v(rvi)
let vbias = v(vb)
echo "iref_a = $&iref"
echo "v_rvi = $&vrvi"
echo "vb = $&vbias"
.endc
.end
