model block: ladder output current at every code

Vdd avdd 0 {vdd}

* converter sink current, mirror input potential
Vmeas iref sink 0
Iref sink 0 {iref}
Vout iout 0 {v_mirror_in}

* code from a swept source, bits at avdd levels
Vcode code 0 0
Bb7 b7 0 v = {vdd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
Bb6 b6 0 v = {vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
Bb5 b5 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Bb4 b4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bb3 b3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bb2 b2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bb1 b1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bb0 b0 0 v = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
Bbb7 bb7 0 v = {vdd} - v(b7)
Bbb6 bb6 0 v = {vdd} - v(b6)
Bbb5 bb5 0 v = {vdd} - v(b5)
Bbb4 bb4 0 v = {vdd} - v(b4)
Bbb3 bb3 0 v = {vdd} - v(b3)
Bbb2 bb2 0 v = {vdd} - v(b2)
Bbb1 bb1 0 v = {vdd} - v(b1)
Bbb0 bb0 0 v = {vdd} - v(b0)

X1 iref b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 iout 0 avdd 0 idac

.control
op
let vref_node = v(iref)
echo "v_iref = $&vref_node"
dc vcode 0 255 1
let fraction = -i(vout) / i(vmeas)
let full = fraction[255] * 256 / 255
echo "full_gain = $&full"
wrdata codes.txt fraction
.endc
.end
