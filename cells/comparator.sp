.subckt comparator inp inn clk clkb q qb ibias pdh avdd avss

* bias from the converter's 5 uA sink
XMB1 ibias ibias avdd avdd sg13_hv_pmos w=4u l=2u $ long l, copies track
XMB2 nbias ibias avdd avdd sg13_hv_pmos w=8u l=2u ng=2 $ 10 uA into the nmos diode
XMB3 nbias nbias avss avss sg13_hv_nmos w=4u l=2u
XMT tail nbias avss avss sg13_hv_nmos w=8u l=2u ng=2 $ 20 uA tail
XMQ nbias pdh avss avss sg13_hv_nmos w=1u l=0.45u $ preamp off in power-down

* input switches on delayed phases, so the latch-side plates are already open when gp leaves outn
XMI5 ckn clk avss avss sg13_hv_nmos w=2u l=0.45u $ fast fall on the rising edge, where the order of the switches does not matter
XMI6 ckn clk avdd avdd sg13_hv_pmos w=1u l=2u $ weak pull-up with its own cap delays the falling-edge phase by about 20 ns
XCK ckn avss cap_cmim w=7u l=7u
XMI7 ckd ckn avss avss sg13_hv_nmos w=1u l=0.45u
XMI8 ckd ckn avdd avdd sg13_hv_pmos w=2u l=0.4u
XMI9 ckdb ckd avss avss sg13_hv_nmos w=1u l=0.45u
XMI10 ckdb ckd avdd avdd sg13_hv_pmos w=2u l=0.4u
XSAN inp ckdb gp avss sg13_hv_nmos w=1u l=0.45u $ outp to gp while amplifying
XSAP inp ckd gp avdd sg13_hv_pmos w=2u l=0.4u
XSSN gp ckd gn avss sg13_hv_nmos w=1u l=0.45u $ gp onto gn while the offset is stored
XSSP gp ckdb gn avdd sg13_hv_pmos w=2u l=0.4u
XSBN inn avdd gn avss sg13_hv_nmos w=1u l=0.45u $ always on, gives gn the path that gp has
XSBP inn avss gn avdd sg13_hv_pmos w=2u l=0.4u

* preamp, offset stored at its outputs, so its own match no longer matters
XMP1 pa gp tail avss sg13_hv_nmos w=32u l=1u ng=8 $ wide for gm/id near weak inversion
XMP2 pb gn tail avss sg13_hv_nmos w=32u l=1u ng=8
XRL1 avdd pa avss rppd w=1u l=576u $ 150 kohm, 1.5 v drop sets a gain near 20
XRL2 avdd pb avss rppd w=1u l=576u
XCL1 pa avss cap_cmim w=25u l=25u $ about 0.12 us with the load, band-limits the stage noise
XCL2 pb avss cap_cmim w=25u l=25u

* storage capacitors, latch-side plates held at vb while clk is high
XCS1 pa la cap_cmim w=18u l=18u $ 0.5 pf against about 40 ff of latch gate
XCS2 pb lb cap_cmim w=18u l=18u
XSL1 la clkb vb avdd sg13_hv_pmos w=1u l=0.4u $ opens on the rising clkb edge, before the input switches move
XSL2 lb clkb vb avdd sg13_hv_pmos w=1u l=0.4u
XMV vtop pdh avdd avdd sg13_hv_pmos w=1u l=0.4u $ opens the divider in power-down, a few kohm against 600k
XRV1 vtop vb avss rppd w=0.5u l=1170u $ vb near 0.6 avdd for about 2 ua
XRV2 vb avss avss rppd w=0.5u l=1755u
XCV vb avss cap_cmim w=20u l=20u

* strobe delay, the rc restarts from zero at every rising clk edge
XRD clkb dly avss rppd w=0.5u l=1345u $ 690 kohm
XCD dly avss cap_cmim w=45u l=45u $ 3 pf, 1.25 us to the inverter threshold at tt
XMD dly clk avss avss sg13_hv_nmos w=1u l=0.45u
XMS1 dlyb dly avss avss sg13_hv_nmos w=1u l=1u $ one inverter: fewer fast nodes for the solver than three
XMS2 dlyb dly avdd avdd sg13_hv_pmos w=2u l=1u
XCDB dlyb avss cap_cmim w=4u l=4u $ about 25 ff, so the inverter's output falls over tens of ns rather than in one step
XMS3 sn1 clk avdd avdd sg13_hv_pmos w=4u l=0.4u $ nor of clk and dlyb, so reset follows clk at once
XMS4 strobe dlyb sn1 avdd sg13_hv_pmos w=4u l=0.4u
XMS5 strobe clk avss avss sg13_hv_nmos w=1u l=0.45u
XMS6 strobe dlyb avss avss sg13_hv_nmos w=1u l=0.45u
XCST strobe avss cap_cmim w=4u l=4u $ about 25 ff, so the latch tail turns on over a few ns; a sharper edge let trims stop in nan as the latch fired at ss_cold

* strongarm latch, evaluates while strobe is high
XML0 ltail strobe avss avss sg13_hv_nmos w=4u l=0.45u
XML1 da lb ltail avss sg13_hv_nmos w=8u l=1u $ lb drives the side that must fall for q = 1
XML2 db la ltail avss sg13_hv_nmos w=8u l=1u
XML3 xa xb da avss sg13_hv_nmos w=2u l=0.45u
XML4 xb xa db avss sg13_hv_nmos w=2u l=0.45u
XML5 xa xb avdd avdd sg13_hv_pmos w=2u l=0.4u
XML6 xb xa avdd avdd sg13_hv_pmos w=2u l=0.4u
XMR1 xa strobe avdd avdd sg13_hv_pmos w=1u l=0.4u $ reset, clears the memory of the last decision
XMR2 xb strobe avdd avdd sg13_hv_pmos w=1u l=0.4u
XMR3 da strobe avdd avdd sg13_hv_pmos w=1u l=0.4u
XMR4 db strobe avdd avdd sg13_hv_pmos w=1u l=0.4u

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
Cw1 pa avss 5f $ wire load estimate
Cw2 pb avss 5f $ wire load estimate
Cw3 q avss 3f $ wire load estimate
Cw4 qb avss 3f $ wire load estimate
Cw5 gp avss 3f $ wire load estimate
Cw6 gn avss 3f $ wire load estimate
Cw7 la avss 3f $ wire load estimate
Cw8 lb avss 3f $ wire load estimate
Cw9 xa avss 5f $ wire load estimate
Cw10 xb avss 5f $ wire load estimate
Cw11 da avss 5f $ wire load estimate
Cw12 db avss 5f $ wire load estimate
Cw13 sa avss 5f $ wire load estimate
Cw14 sb avss 5f $ wire load estimate
Cw15 ltail avss 5f $ wire load estimate
Cw16 n1 avss 5f $ wire load estimate
Cw17 n2 avss 5f $ wire load estimate
Cw18 dlyb avss 5f $ wire load estimate
Cw19 strobe avss 5f $ wire load estimate
Cw20 sn1 avss 5f $ wire load estimate
Cw21 ckd avss 5f $ wire load estimate
Cw22 ckdb avss 5f $ wire load estimate
.ends comparator
