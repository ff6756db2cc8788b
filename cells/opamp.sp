.subckt opamp inp inn outp outn sensep sensen ibias pdh pdhb avdd avss

* bias from the ibias sink, about 10 ua
XMpb0 ibias ibias avdd avdd sg13_hv_pmos w=20u l=4u ng=2 $ 10 ua unit
XMpb1 nbn ibias avdd avdd sg13_hv_pmos w=20u l=4u ng=2
XMnb1 nbn nbn avss avss sg13_hv_nmos w=20u l=4u ng=2
XMpb2 vbnc ibias avdd avdd sg13_hv_pmos w=20u l=4u ng=2
XMnb2 vbnc vbnc avss avss sg13_hv_nmos w=1u l=3u $ weak diode, about 0.5 v across the sinks
XMnb3 vbpc nbn avss avss sg13_hv_nmos w=20u l=4u ng=2
XMpb3 vbpc vbpc avdd avdd sg13_hv_pmos w=2u l=2u $ weak diode sets the cascode headroom

* class-ab bias stacks
XMpb4 vbnab ibias avdd avdd sg13_hv_pmos w=36u l=4u ng=2
XMnab2 vbnab vbnab nd1 avss sg13_hv_nmos w=4u l=0.5u
XMnab1 nd1 nd1 avss avss sg13_hv_nmos w=2u l=0.5u $ output nmos over 5
XMnb4 vbpab nbn avss avss sg13_hv_nmos w=36u l=4u ng=2
XMpab2 vbpab vbpab pd1 avdd sg13_hv_pmos w=10u l=0.5u
XMpab1 pd1 pd1 avdd avdd sg13_hv_pmos w=6u l=0.5u $ output pmos over 5

* input pair
XMin1 foldp inp tail avss sg13_hv_nmos w=80u l=2u ng=4 $ area for offset and flicker noise
XMin2 foldn inn tail avss sg13_hv_nmos w=80u l=2u ng=4 $ area for offset and flicker noise
XMdummy1 avss avss avss avss sg13_hv_nmos w=20u l=2u $ one finger at each end of the row
XMdummy2 avss avss avss avss sg13_hv_nmos w=20u l=2u
XMtail tail nbn avss avss sg13_hv_nmos w=200u l=4u ng=20

* folded cascode, side driving outp
XMtopp foldp ibias avdd avdd sg13_hv_pmos w=170u l=4u ng=17 $ long l for flicker noise
XMcasp ap vbpc foldp avdd sg13_hv_pmos w=40u l=0.5u ng=2
XMabnp ap vbnab bp avss sg13_hv_nmos w=4u l=0.5u
XMabpp bp vbpab ap avdd sg13_hv_pmos w=10u l=0.5u
XMcanp bp vbnc yp avss sg13_hv_nmos w=20u l=0.5u ng=2
XMsinkp yp nbn avss avss sg13_hv_nmos w=60u l=4u ng=6 $ long l for flicker noise
XMcmp yp vcmfb avss avss sg13_hv_nmos w=10u l=4u $ half the diode, slows the cm loop

* folded cascode, side driving outn
XMtopn foldn ibias avdd avdd sg13_hv_pmos w=170u l=4u ng=17 $ long l for flicker noise
XMcasn an vbpc foldn avdd sg13_hv_pmos w=40u l=0.5u ng=2
XMabnn an vbnab bn avss sg13_hv_nmos w=4u l=0.5u
XMabpn bn vbpab an avdd sg13_hv_pmos w=10u l=0.5u
XMcann bn vbnc yn avss sg13_hv_nmos w=20u l=0.5u ng=2
XMsinkn yn nbn avss avss sg13_hv_nmos w=60u l=4u ng=6 $ long l for flicker noise
XMcmn yn vcmfb avss avss sg13_hv_nmos w=10u l=4u $ half the diode, slows the cm loop

* output stages
XMoutpp outp ap avdd avdd sg13_hv_pmos w=30u l=0.5u ng=2
XMoutpn outp bp avss avss sg13_hv_nmos w=10u l=0.5u $ about 95 ua quiescent
XMoutnp outn an avdd avdd sg13_hv_pmos w=30u l=0.5u ng=2
XMoutnn outn bn avss avss sg13_hv_nmos w=10u l=0.5u

* miller compensation
XCcap outp zap cap_cmim w=22u l=22u $ about 0.7 pf, gbw near 45 mhz at tt
XRzap zap ap avss rppd w=1u l=5u $ about 1.3k, above 1/gm of the output stage
XCcbp outp zbp cap_cmim w=22u l=22u
XRzbp zbp bp avss rppd w=1u l=5u
XCcan outn zan cap_cmim w=22u l=22u
XRzan zan an avss rppd w=1u l=5u
XCcbn outn zbn cap_cmim w=22u l=22u
XRzbn zbn bn avss rppd w=1u l=5u

* common-mode sense
* keep the pcell's l, which is one stripe as the model counts it. the kit's klayout lvs
* reports a longer l that simulates about 10% high.
XRsp sensep vcms avss rppd w=1u l=17.24u b=9 ps=0.18u $ about 47k, light against the 9k load
XRsn sensen vcms avss rppd w=1u l=17.24u b=9 ps=0.18u
XCsp sensep vcms cap_cmim w=12u l=12u $ bypass keeps the sense pole out of the cm loop
XCsn sensen vcms cap_cmim w=12u l=12u

* vocm divider
XMdvp divhigh pdh avdd avdd sg13_hv_pmos w=24u l=0.5u ng=2 $ about 4 mv at 17 ua, the same drop as xmdvn so vocm stays put
XRdt divhigh vocm avss rppd w=1u l=17.93u b=19 ps=0.18u $ about 17 ua at 3.3 v
XRdb vocm divlow avss rppd w=1u l=17.93u b=19 ps=0.18u
XMdvn divlow pdhb avss avss sg13_hv_nmos w=6u l=0.5u ng=2 $ a quarter of xmdvp for the same drop
XCdv vocm avss cap_cmim w=20u l=20u

* cmfb amplifier
XMcft cmt ibias avdd avdd sg13_hv_pmos w=40u l=4u ng=4
XMcf1 vcmfb vcms cmt avdd sg13_hv_pmos w=12u l=1u $ low gm holds the cm crossover under the differential one
XMcf2 cfd2 vocm cmt avdd sg13_hv_pmos w=12u l=1u
XMcfd1 vcmfb vcmfb avss avss sg13_hv_nmos w=20u l=4u ng=2
XMcfd2 cfd2 cfd2 avss avss sg13_hv_nmos w=20u l=4u ng=2

* power-down, output gates to their rails and class-ab bias off
* ibias has no pull of its own, because the converter's sink leaks too little to turn the copies on
XMoffap ap pdhb avdd avdd sg13_hv_pmos w=1u l=0.5u $ small, on the miller node
XMoffan an pdhb avdd avdd sg13_hv_pmos w=1u l=0.5u $ small, on the miller node
XMoffbp bp pdh avss avss sg13_hv_nmos w=1u l=0.5u $ small, on the miller node
XMoffbn bn pdh avss avss sg13_hv_nmos w=1u l=0.5u $ small, on the miller node
XMoffnab vbnab pdh avss avss sg13_hv_nmos w=2u l=0.5u ng=2 $ class-ab pair off, else it conducts between the pulled gates
XMoffpab vbpab pdhb avdd avdd sg13_hv_pmos w=2u l=0.5u ng=2 $ class-ab pair off, else it conducts between the pulled gates

.ends opamp
