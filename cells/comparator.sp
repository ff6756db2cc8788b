.subckt comparator inp inn clk clkb q qb ibias avdd avss

* bias from the converter's 5 uA sink
XMB1 ibias ibias avdd avdd sg13_hv_pmos w=4u l=2u $ long l, copies track
XMB2 nbias ibias avdd avdd sg13_hv_pmos w=8u l=2u ng=2 $ 10 uA into the nmos diode
XMB3 nbias nbias avss avss sg13_hv_nmos w=4u l=2u
XMT tail nbias avss avss sg13_hv_nmos w=16u l=2u ng=4 $ 40 uA tail

* preamp, resistor loads keep the output near avdd - 1 V for the latch pair
XMP1 pa inp tail avss sg13_hv_nmos w=16u l=1u ng=4 $ large area for offset
XMP2 pb inn tail avss sg13_hv_nmos w=16u l=1u ng=4
XRL1 avdd pa avss rppd w=1u l=192u $ 50 kohm, gain near 20, wide because the loads set much of the offset
XRL2 avdd pb avss rppd w=1u l=192u
Cw1 pa avss 5f $ wire load estimate
Cw2 pb avss 5f $ wire load estimate

* strongarm latch, evaluates while clkb is high
XML0 ltail clkb avss avss sg13_hv_nmos w=4u l=0.45u
XML1 da pb ltail avss sg13_hv_nmos w=4u l=0.45u $ pb drives the side that must fall for q = 1
XML2 db pa ltail avss sg13_hv_nmos w=4u l=0.45u
XML3 xa xb da avss sg13_hv_nmos w=2u l=0.45u
XML4 xb xa db avss sg13_hv_nmos w=2u l=0.45u
XML5 xa xb avdd avdd sg13_hv_pmos w=2u l=0.4u
XML6 xb xa avdd avdd sg13_hv_pmos w=2u l=0.4u
XMR1 xa clkb avdd avdd sg13_hv_pmos w=1u l=0.4u $ reset, clears the memory of the last decision
XMR2 xb clkb avdd avdd sg13_hv_pmos w=1u l=0.4u
XMR3 da clkb avdd avdd sg13_hv_pmos w=1u l=0.4u
XMR4 db clkb avdd avdd sg13_hv_pmos w=1u l=0.4u

* inverters give both latch outputs the same load whatever the sr state
XMI1 sa xa avss avss sg13_hv_nmos w=0.5u l=0.45u
XMI2 sa xa avdd avdd sg13_hv_pmos w=1u l=0.4u
XMI3 sb xb avss avss sg13_hv_nmos w=0.5u l=0.45u
XMI4 sb xb avdd avdd sg13_hv_pmos w=1u l=0.4u

* nor sr latch holds the bit through the reset phase
XMN1 qb sa avss avss sg13_hv_nmos w=1u l=0.45u
XMN2 qb q avss avss sg13_hv_nmos w=1u l=0.45u
XMN3 qb q n1 avdd sg13_hv_pmos w=2u l=0.4u
XMN4 n1 sa avdd avdd sg13_hv_pmos w=2u l=0.4u
XMN5 q sb avss avss sg13_hv_nmos w=1u l=0.45u
XMN6 q qb avss avss sg13_hv_nmos w=1u l=0.45u
XMN7 q qb n2 avdd sg13_hv_pmos w=2u l=0.4u
XMN8 n2 sb avdd avdd sg13_hv_pmos w=2u l=0.4u
Cw3 q avss 3f $ wire load estimate
Cw4 qb avss 3f $ wire load estimate
.ends comparator
