model block: trim path output current noise at 10 khz, three codes

Vdd avdd 0 {vdd}
Vref vrefs 0 1.2
Rref vrefs vref 1
Vcm cm 0 {vdd/2}
Vg32h g32h 0 0
Vg32hb g32hb 0 {vdd}

* converter with the network's r_vi, ladder, mirror and driver as in the stage
Xnet cm cm netp netn vgp vgn cm cm rvi g32h g32hb avdd 0 network
XCV vref rvi iref iref_out iref_in ibias_amp ibias_cmp vb 0 avdd 0 avdd avdd 0 converter
XDA iref b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 iout 0 avdd 0 idac
XMR iout imr vb avdd 0 mirror
XDR imr sgn sgnb injp injn vb avdd 0 driver
Vamp ibias_amp 0 {vdd - 1.0}
Vcmp ibias_cmp 0 {vdd - 1.0}
Vsgn sgn 0 0
Vsgnb sgnb 0 {vdd}

* injection nodes held at the common mode for dc, read across noiseless 2 kohm
Lp injp cm 1meg
Ln injn cm 1meg
Rp injp cm 2k noisy=0
Rn injn cm 2k noisy=0
Vdummy dummy 0 dc 0 ac 1
Rdummy dummy 0 1k noisy=0

Vcode code 0 255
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

* the klu solver gives wrong noise
.option sparse

.control
noise v(injp, injn) vdummy lin 1 10k 10k
let n255 = onoise_spectrum / 2000
echo "i_noise_255 = $&n255"
alter vcode dc = 64
noise v(injp, injn) vdummy lin 1 10k 10k
let n64 = onoise_spectrum / 2000
echo "i_noise_64 = $&n64"
alter vcode dc = 0
noise v(injp, injn) vdummy lin 1 10k 10k
let n0 = onoise_spectrum / 2000
echo "i_noise_0 = $&n0"
.endc
.end
