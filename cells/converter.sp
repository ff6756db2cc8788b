.subckt converter vref rvi iref iref_out iref_in ibias_amp ibias_cmp vb pdh pdhb exth exthb avdd avss

* error amplifier
XA1 oa vref tail avss sg13_hv_nmos w=20u l=2u $ wide pair in weak inversion, tail stays above 0.3 v at 1.2 v input
XA2 gate rvi tail avss sg13_hv_nmos w=20u l=2u
XA3 oa oa avdd avdd sg13_hv_pmos w=4u l=2u
XA4 gate oa avdd avdd sg13_hv_pmos w=4u l=2u
XA5 tail nd ts avss sg13_hv_nmos w=4u l=4u
XA6 tail nd ts avss sg13_hv_nmos w=4u l=4u
XA7 ts exthb avss avss sg13_hv_nmos w=4u l=0.45u $ tail off on an external reference, a few mv across it otherwise
XC1 gate avss cap_cmim w=30u l=30u $ dominant pole of the loop

* pass device on r_vi
XP1 pd gate rvi avss sg13_hv_nmos w=20u l=1u

* pmos mirror, ten units carry iref
XPM1 pm pd avdd avdd sg13_hv_pmos w=4u l=2u
XPC1 pd vb pm avdd sg13_hv_pmos w=4u l=2u
XPM2 pm pd avdd avdd sg13_hv_pmos w=4u l=2u
XPC2 pd vb pm avdd sg13_hv_pmos w=4u l=2u
XPM3 pm pd avdd avdd sg13_hv_pmos w=4u l=2u
XPC3 pd vb pm avdd sg13_hv_pmos w=4u l=2u
XPM4 pm pd avdd avdd sg13_hv_pmos w=4u l=2u
XPC4 pd vb pm avdd sg13_hv_pmos w=4u l=2u
XPM5 pm pd avdd avdd sg13_hv_pmos w=4u l=2u
XPC5 pd vb pm avdd sg13_hv_pmos w=4u l=2u
XPM6 pm pd avdd avdd sg13_hv_pmos w=4u l=2u
XPC6 pd vb pm avdd sg13_hv_pmos w=4u l=2u
XPM7 pm pd avdd avdd sg13_hv_pmos w=4u l=2u
XPC7 pd vb pm avdd sg13_hv_pmos w=4u l=2u
XPM8 pm pd avdd avdd sg13_hv_pmos w=4u l=2u
XPC8 pd vb pm avdd sg13_hv_pmos w=4u l=2u
XPM9 pm pd avdd avdd sg13_hv_pmos w=4u l=2u
XPC9 pd vb pm avdd sg13_hv_pmos w=4u l=2u
XPM10 pm pd avdd avdd sg13_hv_pmos w=4u l=2u
XPC10 pd vb pm avdd sg13_hv_pmos w=4u l=2u

* copy into the nmos diode, four units
* four rather than two, so the start-up charges the gates of 39 sink units within the supply ramp;
* a stack of small diodes on it gives the iref_out cascode its gate from the same current
XPM11 pn pd avdd avdd sg13_hv_pmos w=4u l=2u
XPC11 vcn vb pn avdd sg13_hv_pmos w=4u l=2u
XPM12 pn pd avdd avdd sg13_hv_pmos w=4u l=2u
XPC12 vcn vb pn avdd sg13_hv_pmos w=4u l=2u
XPM13 pn pd avdd avdd sg13_hv_pmos w=4u l=2u
XPC13 vcn vb pn avdd sg13_hv_pmos w=4u l=2u
XPM14 pn pd avdd avdd sg13_hv_pmos w=4u l=2u
XPC14 vcn vb pn avdd sg13_hv_pmos w=4u l=2u
XNK1 vcn vcn nd avss sg13_hv_nmos w=1u l=1u $ same density as xnoc, small so vcn charges fast
XNK2 vcn vcn nd avss sg13_hv_nmos w=1u l=1u
XNK3 vcn vcn nd avss sg13_hv_nmos w=1u l=1u
XNK4 vcn vcn nd avss sg13_hv_nmos w=1u l=1u
XND1 nd nd avss avss sg13_hv_nmos w=4u l=4u
XND2 nd nd avss avss sg13_hv_nmos w=4u l=4u
XND3 nd nd avss avss sg13_hv_nmos w=4u l=4u
XND4 nd nd avss avss sg13_hv_nmos w=4u l=4u

* ladder sink, ten units
XNR1 iref nd avss avss sg13_hv_nmos w=4u l=4u
XNR2 iref nd avss avss sg13_hv_nmos w=4u l=4u
XNR3 iref nd avss avss sg13_hv_nmos w=4u l=4u
XNR4 iref nd avss avss sg13_hv_nmos w=4u l=4u
XNR5 iref nd avss avss sg13_hv_nmos w=4u l=4u
XNR6 iref nd avss avss sg13_hv_nmos w=4u l=4u
XNR7 iref nd avss avss sg13_hv_nmos w=4u l=4u
XNR8 iref nd avss avss sg13_hv_nmos w=4u l=4u
XNR9 iref nd avss avss sg13_hv_nmos w=4u l=4u
XNR10 iref nd avss avss sg13_hv_nmos w=4u l=4u

* copy for a following stage, ten units like the ladder sink
* cascoded, since a follower's mirror input sits 1.5 v above the ladder input and the bare
* sink copied 3% high at tt; the cascode holds the sink drains within about 60 mV of nd
XNOC iref_out vcn xo avss sg13_hv_nmos w=10u l=1u $ ten units' current at the stacked diode's density
XNO1 xo nd avss avss sg13_hv_nmos w=4u l=4u
XNO2 xo nd avss avss sg13_hv_nmos w=4u l=4u
XNO3 xo nd avss avss sg13_hv_nmos w=4u l=4u
XNO4 xo nd avss avss sg13_hv_nmos w=4u l=4u
XNO5 xo nd avss avss sg13_hv_nmos w=4u l=4u
XNO6 xo nd avss avss sg13_hv_nmos w=4u l=4u
XNO7 xo nd avss avss sg13_hv_nmos w=4u l=4u
XNO8 xo nd avss avss sg13_hv_nmos w=4u l=4u
XNO9 xo nd avss avss sg13_hv_nmos w=4u l=4u
XNO10 xo nd avss avss sg13_hv_nmos w=4u l=4u

* bias sinks
XNA1 ibias_amp nd avss avss sg13_hv_nmos w=4u l=4u
XNA2 ibias_amp nd avss avss sg13_hv_nmos w=4u l=4u
XNA3 ibias_amp nd avss avss sg13_hv_nmos w=4u l=4u
XNA4 ibias_amp nd avss avss sg13_hv_nmos w=4u l=4u
XNC1 ibias_cmp nd avss avss sg13_hv_nmos w=4u l=4u
XNC2 ibias_cmp nd avss avss sg13_hv_nmos w=4u l=4u

* cascode gate
XNB1 vb nd avss avss sg13_hv_nmos w=4u l=4u
XPB1 vb vb avdd avdd sg13_hv_pmos w=1u l=4u $ one eighth of a unit, about 0.4 v across each device of a cascoded unit

* start-up
XS1 su pdh avdd avdd sg13_hv_pmos w=0.5u l=80u $ trickle, on unless powered down, small against the xs2 pull-down
XS2 su rvi avss avss sg13_hv_nmos w=2u l=2u $ senses r_vi, not nd, so the start-up kick cannot switch itself off
XS3 pd su sk avss sg13_hv_nmos w=1u l=40u $ long, limits the kick while vref is still low
XS4 vb su avss avss sg13_hv_nmos w=1u l=40u $ long, limits the pull on vb against xpb1

* on an external reference only the pull on vb is left, since at rest vb sits at avdd and the
* cascodes block iref_in; su is then released by the diode's current, which the pull on vb
* cannot make by itself
XS5 sk exthb avss avss sg13_hv_nmos w=1u l=0.45u
XS6 su nd sx avss sg13_hv_nmos w=2u l=2u
XS7 sx exth avss avss sg13_hv_nmos w=1u l=0.45u

* power-down
* the start-up is held off as well, because a stopped converter is exactly the state it kicks
XQ1 pd pdhb avdd avdd sg13_hv_pmos w=1u l=0.4u $ mirror gates to avdd, every copy stops
XQ2 gate pdh avss avss sg13_hv_nmos w=1u l=0.45u $ pass device off
XQ3 nd pdh avss avss sg13_hv_nmos w=1u l=0.45u $ sinks and the error amplifier's tail off
XQ4 su pdh avss avss sg13_hv_nmos w=1u l=0.45u

* external reference
* a leader's sink pulls iref_in through both switches into the mirror's input; the error
* amplifier and the pass device are off, so r_vi carries nothing and rvi rests at 0 v
XE1 iref_in exthb ein avdd sg13_hv_pmos w=4u l=0.45u $ on only with ext_ref high
XE2 ein pdh pd avdd sg13_hv_pmos w=4u l=0.45u $ opens iref_in in power-down as well
XE3 gate exth avss avss sg13_hv_nmos w=1u l=0.45u $ pass device off

Cw1 pd avss 20f $ wire load estimate
Cw2 nd avss 20f $ wire load estimate
Cw3 vb avss 10f $ wire load estimate
Cw4 gate avss 5f $ wire load estimate
.ends converter
