.subckt mirror iin iout vb avdd avss

* input, ten units
XIM1 si iin avdd avdd sg13_hv_pmos w=8u l=4u $ four times the area of w=4u l=2u at the same w/l, for flicker noise at full code
XIC1 iin vb si avdd sg13_hv_pmos w=4u l=2u
XIM2 si iin avdd avdd sg13_hv_pmos w=8u l=4u
XIC2 iin vb si avdd sg13_hv_pmos w=4u l=2u
XIM3 si iin avdd avdd sg13_hv_pmos w=8u l=4u
XIC3 iin vb si avdd sg13_hv_pmos w=4u l=2u
XIM4 si iin avdd avdd sg13_hv_pmos w=8u l=4u
XIC4 iin vb si avdd sg13_hv_pmos w=4u l=2u
XIM5 si iin avdd avdd sg13_hv_pmos w=8u l=4u
XIC5 iin vb si avdd sg13_hv_pmos w=4u l=2u
XIM6 si iin avdd avdd sg13_hv_pmos w=8u l=4u
XIC6 iin vb si avdd sg13_hv_pmos w=4u l=2u
XIM7 si iin avdd avdd sg13_hv_pmos w=8u l=4u
XIC7 iin vb si avdd sg13_hv_pmos w=4u l=2u
XIM8 si iin avdd avdd sg13_hv_pmos w=8u l=4u
XIC8 iin vb si avdd sg13_hv_pmos w=4u l=2u
XIM9 si iin avdd avdd sg13_hv_pmos w=8u l=4u
XIC9 iin vb si avdd sg13_hv_pmos w=4u l=2u
XIM10 si iin avdd avdd sg13_hv_pmos w=8u l=4u
XIC10 iin vb si avdd sg13_hv_pmos w=4u l=2u

* output, one unit
XOM1 so iin avdd avdd sg13_hv_pmos w=8u l=4u
XOC1 iout vb so avdd sg13_hv_pmos w=4u l=2u

Cw1 iin avss 20f $ wire load estimate
.ends mirror
