idac linearity over every code
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/idac.sp
.param vdd=3.3
.option method=gear reltol=1e-4 abstol=1e-14

Vdd avdd 0 {vdd}

* stands for the converter's ladder sink
Iref iref 0 23.5u

* mirror input potential
Vout iout 0 {vdd-1.0}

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
let viref = v(iref)
let vgate = v(x1.vg)
echo "v_iref = $&viref"
echo "v_gate = $&vgate"
dc vcode 0 255 1
let icode = -i(vout)
let lsb = (icode[255]-icode[0])/255
let step = icode[1,255] - icode[0,254]
let dnlv = abs(step/lsb - 1)
let ramp = vector(256)
let inlv = abs((icode-icode[0])/lsb - ramp)
let dnl = vecmax(dnlv)
let inl = vecmax(inlv)
let ifull = icode[255]*1e6
let izero = icode[0]*1e9
let fullerr = 100*(icode[255]/(23.5e-6*255/256) - 1)
echo "dnl_lsb = $&dnl"
echo "inl_lsb = $&inl"
echo "i_full_ua = $&ifull"
echo "i_zero_na = $&izero"
echo "full_err_pct = $&fullerr"
.endc
.end
