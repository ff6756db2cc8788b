.subckt driver iin sgn sgnb injp injn vb avdd avss

* input diode, stacked to give the cascode gate
XN1 iin iin na avss sg13_hv_nmos w=10u l=6u $ long for low flicker noise at full code, wide for headroom at 1.27 v
XN2 na na avss avss sg13_hv_nmos w=10u l=6u

* copy into the pmos diode
XN3 nc1 na avss avss sg13_hv_nmos w=10u l=6u
XN4 pg iin nc1 avss sg13_hv_nmos w=10u l=6u
XP1 pp pg avdd avdd sg13_hv_pmos w=4u l=6u
XP2 pg vb pp avdd sg13_hv_pmos w=4u l=6u

* source copy
XP3 ps pg avdd avdd sg13_hv_pmos w=4u l=6u
XP4 src vb ps avdd sg13_hv_pmos w=4u l=6u

* sink copy
XN5 nc2 na avss avss sg13_hv_nmos w=10u l=6u
XN6 snk iin nc2 avss sg13_hv_nmos w=10u l=6u

* polarity
XW1 injp sgn src avdd sg13_hv_pmos w=2u l=0.5u
XW2 injn sgnb src avdd sg13_hv_pmos w=2u l=0.5u
XW3 injn sgnb snk avss sg13_hv_nmos w=2u l=0.5u
XW4 injp sgn snk avss sg13_hv_nmos w=2u l=0.5u

.ends driver
