model block: range mirror ratio

Vdd avdd 0 {vdd}
Vvb vb 0 {vb}

* full-code ladder current in, driver input potential at the output
Vmeas iin sink 0
Iin sink 0 {iref*255/256}
Vout iout 0 {v_driver_in}

XMR iin iout vb avdd 0 mirror

.control
op
let ratio = 10 * i(vout) / i(vmeas)
let vin = v(iin)
echo "ratio = $&ratio"
echo "v_in = $&vin"
.endc
.end
