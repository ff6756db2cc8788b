.subckt agatrim inp inn outp outn vref iref_in iref_out code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk pd ext_ref
+ dec dvdd avdd avss
xstage inp inn outp outn outp outn vref iref_in iref_out code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk pd
+ ext_ref dec dvdd avdd avss
+ agatrim_open
.ends agatrim

* the stage with the op-amp drains (drvp, drvn) apart from the output nets, so that the
* stability bench breaks both loops in this very netlist; agatrim ties them together
.subckt agatrim_open inp inn drvp drvn outp outn vref iref_in iref_out code8 code7 code6 code5 code4 code3 code2 code1 code0 g32
+ cmpclk pd ext_ref dec dvdd avdd avss

* signal path
xnetwork inp inn injp injn vgp vgn outp outn rvi g32h g32hb avdd avss network
xopamp vgp vgn drvp drvn outp outn ibias_amp pdh pdhb avdd avss opamp

* trim current path
xconverter vref rvi iref iref_out iref_in ibias_amp ibias_cmp vb pdh pdhb exth exthb avdd avss converter
xidac iref b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 iout pdh avdd avss idac
xmirror iout iin vb avdd avss mirror
xdriver iin sgn sgnb injp injn vb avdd avss driver

* decision and logic interface
xcomparator outp outn clk clkb q qb ibias_cmp pdh avdd avss comparator
xlevel_shift code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk pd ext_ref dec
+ b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 sgn sgnb g32h g32hb clk clkb pdh pdhb exth exthb q qb
+ dvdd avdd avss level_shift

* wires between the blocks
Cw1 injp avss 10f $ wire load estimate
Cw2 injn avss 10f $ wire load estimate
Cw3 rvi avss 15f $ wire load estimate
Cw4 iref avss 20f $ wire load estimate
Cw5 iout avss 20f $ wire load estimate
Cw6 iin avss 10f $ wire load estimate
Cw7 vb avss 20f $ wire load estimate
Cw8 ibias_amp avss 15f $ wire load estimate
Cw9 ibias_cmp avss 20f $ wire load estimate
Cw10 clk avss 20f $ wire load estimate
Cw11 clkb avss 20f $ wire load estimate
Cw12 sgn avss 10f $ wire load estimate
Cw13 sgnb avss 10f $ wire load estimate
Cw14 g32h avss 15f $ wire load estimate
Cw15 g32hb avss 15f $ wire load estimate
Cw16 pdh avss 20f $ wire load estimate
Cw17 pdhb avss 20f $ wire load estimate
Cw18 exth avss 20f $ wire load estimate
Cw19 exthb avss 20f $ wire load estimate
Cw20 iref_in avss 15f $ wire load estimate
Cw21 iref_out avss 15f $ wire load estimate
.ends agatrim_open
