.subckt idac iref b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 iout pdh avdd avss

* gate bias
XB1 vg pdh avdd avdd sg13_hv_pmos w=0.5u l=80u $ trickle for the bias stack, off in power-down
XB2 vg vg vm avss sg13_hv_nmos w=1.5u l=6u $ sets the ladder input near 0.7 v, enough for the converter sink
XB3 vm vm avss avss sg13_hv_nmos w=1.5u l=6u
XC1 vg avss cap_cmim w=10u l=10u $ holds vg against the drain steps of the legs

* series units
XR7 iref vg n6 avss sg13_hv_nmos w=19u l=4u $ w/l where the ff_cold and ss_cold systematic dnl balance near 0.47 lsb. a lower w/l spreads less under mismatch but leaves the msb leg short by more than it gains
XR6 n6 vg n5 avss sg13_hv_nmos w=19u l=4u
XR5 n5 vg n4 avss sg13_hv_nmos w=19u l=4u
XR4 n4 vg n3 avss sg13_hv_nmos w=19u l=4u
XR3 n3 vg n2 avss sg13_hv_nmos w=19u l=4u
XR2 n2 vg n1 avss sg13_hv_nmos w=19u l=4u
XR1 n1 vg n0 avss sg13_hv_nmos w=19u l=4u

* legs, two units each, drains saturated
XL7A m7 vg iref avss sg13_hv_nmos w=19u l=4u
XL7B d7 vg m7 avss sg13_hv_nmos w=19u l=4u
XL6A m6 vg n6 avss sg13_hv_nmos w=19u l=4u
XL6B d6 vg m6 avss sg13_hv_nmos w=19u l=4u
XL5A m5 vg n5 avss sg13_hv_nmos w=19u l=4u
XL5B d5 vg m5 avss sg13_hv_nmos w=19u l=4u
XL4A m4 vg n4 avss sg13_hv_nmos w=19u l=4u
XL4B d4 vg m4 avss sg13_hv_nmos w=19u l=4u
XL3A m3 vg n3 avss sg13_hv_nmos w=19u l=4u
XL3B d3 vg m3 avss sg13_hv_nmos w=19u l=4u
XL2A m2 vg n2 avss sg13_hv_nmos w=19u l=4u
XL2B d2 vg m2 avss sg13_hv_nmos w=19u l=4u
XL1A m1 vg n1 avss sg13_hv_nmos w=19u l=4u
XL1B d1 vg m1 avss sg13_hv_nmos w=19u l=4u
XL0A m0 vg n0 avss sg13_hv_nmos w=19u l=4u
XL0B d0 vg m0 avss sg13_hv_nmos w=19u l=4u
XLTA mt vg n0 avss sg13_hv_nmos w=19u l=4u
XLTB dt vg mt avss sg13_hv_nmos w=19u l=4u

* steering
XS7O iout b7 d7 avss sg13_hv_nmos w=16u l=0.5u $ wide for low vgs, keeps the leg drains high above pinch-off
XS7D avdd bb7 d7 avss sg13_hv_nmos w=16u l=0.5u
XS6O iout b6 d6 avss sg13_hv_nmos w=16u l=0.5u
XS6D avdd bb6 d6 avss sg13_hv_nmos w=16u l=0.5u
XS5O iout b5 d5 avss sg13_hv_nmos w=16u l=0.5u
XS5D avdd bb5 d5 avss sg13_hv_nmos w=16u l=0.5u
XS4O iout b4 d4 avss sg13_hv_nmos w=16u l=0.5u
XS4D avdd bb4 d4 avss sg13_hv_nmos w=16u l=0.5u
XS3O iout b3 d3 avss sg13_hv_nmos w=16u l=0.5u
XS3D avdd bb3 d3 avss sg13_hv_nmos w=16u l=0.5u
XS2O iout b2 d2 avss sg13_hv_nmos w=16u l=0.5u
XS2D avdd bb2 d2 avss sg13_hv_nmos w=16u l=0.5u
XS1O iout b1 d1 avss sg13_hv_nmos w=16u l=0.5u
XS1D avdd bb1 d1 avss sg13_hv_nmos w=16u l=0.5u
XS0O iout b0 d0 avss sg13_hv_nmos w=16u l=0.5u
XS0D avdd bb0 d0 avss sg13_hv_nmos w=16u l=0.5u
XSTD avdd avdd dt avss sg13_hv_nmos w=16u l=0.5u $ termination dumps through a matched switch

Cw1 iout avss 30f $ wire load estimate
Cw2 vg avss 20f $ wire load estimate
Cw3 iref avss 10f $ wire load estimate
.ends idac
