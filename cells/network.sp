* typed out by cells/network_gen.py, edit the script and run it again
.subckt network inp inn injp injn vgp vgn outp outn rvi g32h g32hb avdd avss
* every resistor is a string of units (rppd w=2u l=22.94u, about 3.0k at tt)
* layout order: 5 rows of 43 units with a dummy at each row end, p and n units
* alternating as p n n p along each row so that both strings share one centroid,
* and the 17 r_vi units in the middle of the third row

* string from inp to outn
XR1ap1 inp injp avss rppd w=2u l=22.94u
XR1bp1 injp r1bp_1 avss rppd w=2u l=22.94u
XR1bp2 r1bp_1 t1p avss rppd w=2u l=22.94u
XRap1 t1p rap_1 avss rppd w=2u l=22.94u
XRap2 rap_1 rap_2 avss rppd w=2u l=22.94u
XRap3 rap_2 rap_3 avss rppd w=2u l=22.94u
XRap4 rap_3 rap_4 avss rppd w=2u l=22.94u
XRap5 rap_4 rap_5 avss rppd w=2u l=22.94u
XRap6 rap_5 rap_6 avss rppd w=2u l=22.94u
XRap7 rap_6 rap_7 avss rppd w=2u l=22.94u
XRap8 rap_7 t2p avss rppd w=2u l=22.94u
XRbp1 t2p rbp_1 avss rppd w=2u l=22.94u
XRbp2 rbp_1 rbp_2 avss rppd w=2u l=22.94u
XRbp3 rbp_2 rbp_3 avss rppd w=2u l=22.94u
XRbp4 rbp_3 rbp_4 avss rppd w=2u l=22.94u
XRbp5 rbp_4 rbp_5 avss rppd w=2u l=22.94u
XRbp6 rbp_5 rbp_6 avss rppd w=2u l=22.94u
XRbp7 rbp_6 rbp_7 avss rppd w=2u l=22.94u
XRbp8 rbp_7 rbp_8 avss rppd w=2u l=22.94u
XRbp9 rbp_8 rbp_9 avss rppd w=2u l=22.94u
XRbp10 rbp_9 rbp_10 avss rppd w=2u l=22.94u
XRbp11 rbp_10 rbp_11 avss rppd w=2u l=22.94u
XRbp12 rbp_11 rbp_12 avss rppd w=2u l=22.94u
XRbp13 rbp_12 rbp_13 avss rppd w=2u l=22.94u
XRbp14 rbp_13 rbp_14 avss rppd w=2u l=22.94u
XRbp15 rbp_14 rbp_15 avss rppd w=2u l=22.94u
XRbp16 rbp_15 rbp_16 avss rppd w=2u l=22.94u
XRbp17 rbp_16 rbp_17 avss rppd w=2u l=22.94u
XRbp18 rbp_17 rbp_18 avss rppd w=2u l=22.94u
XRbp19 rbp_18 rbp_19 avss rppd w=2u l=22.94u
XRbp20 rbp_19 rbp_20 avss rppd w=2u l=22.94u
XRbp21 rbp_20 rbp_21 avss rppd w=2u l=22.94u
XRbp22 rbp_21 rbp_22 avss rppd w=2u l=22.94u
XRbp23 rbp_22 rbp_23 avss rppd w=2u l=22.94u
XRbp24 rbp_23 rbp_24 avss rppd w=2u l=22.94u
XRbp25 rbp_24 rbp_25 avss rppd w=2u l=22.94u
XRbp26 rbp_25 rbp_26 avss rppd w=2u l=22.94u
XRbp27 rbp_26 rbp_27 avss rppd w=2u l=22.94u
XRbp28 rbp_27 rbp_28 avss rppd w=2u l=22.94u
XRbp29 rbp_28 rbp_29 avss rppd w=2u l=22.94u
XRbp30 rbp_29 rbp_30 avss rppd w=2u l=22.94u
XRbp31 rbp_30 rbp_31 avss rppd w=2u l=22.94u
XRbp32 rbp_31 rbp_32 avss rppd w=2u l=22.94u
XRbp33 rbp_32 rbp_33 avss rppd w=2u l=22.94u
XRbp34 rbp_33 rbp_34 avss rppd w=2u l=22.94u
XRbp35 rbp_34 rbp_35 avss rppd w=2u l=22.94u
XRbp36 rbp_35 rbp_36 avss rppd w=2u l=22.94u
XRbp37 rbp_36 rbp_37 avss rppd w=2u l=22.94u
XRbp38 rbp_37 rbp_38 avss rppd w=2u l=22.94u
XRbp39 rbp_38 rbp_39 avss rppd w=2u l=22.94u
XRbp40 rbp_39 rbp_40 avss rppd w=2u l=22.94u
XRbp41 rbp_40 rbp_41 avss rppd w=2u l=22.94u
XRbp42 rbp_41 rbp_42 avss rppd w=2u l=22.94u
XRbp43 rbp_42 rbp_43 avss rppd w=2u l=22.94u
XRbp44 rbp_43 rbp_44 avss rppd w=2u l=22.94u
XRbp45 rbp_44 rbp_45 avss rppd w=2u l=22.94u
XRbp46 rbp_45 rbp_46 avss rppd w=2u l=22.94u
XRbp47 rbp_46 rbp_47 avss rppd w=2u l=22.94u
XRbp48 rbp_47 rbp_48 avss rppd w=2u l=22.94u
XRbp49 rbp_48 rbp_49 avss rppd w=2u l=22.94u
XRbp50 rbp_49 rbp_50 avss rppd w=2u l=22.94u
XRbp51 rbp_50 rbp_51 avss rppd w=2u l=22.94u
XRbp52 rbp_51 rbp_52 avss rppd w=2u l=22.94u
XRbp53 rbp_52 rbp_53 avss rppd w=2u l=22.94u
XRbp54 rbp_53 rbp_54 avss rppd w=2u l=22.94u
XRbp55 rbp_54 rbp_55 avss rppd w=2u l=22.94u
XRbp56 rbp_55 rbp_56 avss rppd w=2u l=22.94u
XRbp57 rbp_56 rbp_57 avss rppd w=2u l=22.94u
XRbp58 rbp_57 rbp_58 avss rppd w=2u l=22.94u
XRbp59 rbp_58 rbp_59 avss rppd w=2u l=22.94u
XRbp60 rbp_59 rbp_60 avss rppd w=2u l=22.94u
XRbp61 rbp_60 rbp_61 avss rppd w=2u l=22.94u
XRbp62 rbp_61 rbp_62 avss rppd w=2u l=22.94u
XRbp63 rbp_62 rbp_63 avss rppd w=2u l=22.94u
XRbp64 rbp_63 rbp_64 avss rppd w=2u l=22.94u
XRbp65 rbp_64 rbp_65 avss rppd w=2u l=22.94u
XRbp66 rbp_65 rbp_66 avss rppd w=2u l=22.94u
XRbp67 rbp_66 rbp_67 avss rppd w=2u l=22.94u
XRbp68 rbp_67 rbp_68 avss rppd w=2u l=22.94u
XRbp69 rbp_68 rbp_69 avss rppd w=2u l=22.94u
XRbp70 rbp_69 rbp_70 avss rppd w=2u l=22.94u
XRbp71 rbp_70 rbp_71 avss rppd w=2u l=22.94u
XRbp72 rbp_71 rbp_72 avss rppd w=2u l=22.94u
XRbp73 rbp_72 rbp_73 avss rppd w=2u l=22.94u
XRbp74 rbp_73 rbp_74 avss rppd w=2u l=22.94u
XRbp75 rbp_74 rbp_75 avss rppd w=2u l=22.94u
XRbp76 rbp_75 rbp_76 avss rppd w=2u l=22.94u
XRbp77 rbp_76 rbp_77 avss rppd w=2u l=22.94u
XRbp78 rbp_77 rbp_78 avss rppd w=2u l=22.94u
XRbp79 rbp_78 rbp_79 avss rppd w=2u l=22.94u
XRbp80 rbp_79 rbp_80 avss rppd w=2u l=22.94u
XRbp81 rbp_80 rbp_81 avss rppd w=2u l=22.94u
XRbp82 rbp_81 rbp_82 avss rppd w=2u l=22.94u
XRbp83 rbp_82 rbp_83 avss rppd w=2u l=22.94u
XRbp84 rbp_83 rbp_84 avss rppd w=2u l=22.94u
XRbp85 rbp_84 rbp_85 avss rppd w=2u l=22.94u
XRbp86 rbp_85 rbp_86 avss rppd w=2u l=22.94u
XRbp87 rbp_86 rbp_87 avss rppd w=2u l=22.94u
XRbp88 rbp_87 outn avss rppd w=2u l=22.94u

* string from inn to outp
XR1an1 inn injn avss rppd w=2u l=22.94u
XR1bn1 injn r1bn_1 avss rppd w=2u l=22.94u
XR1bn2 r1bn_1 t1n avss rppd w=2u l=22.94u
XRan1 t1n ran_1 avss rppd w=2u l=22.94u
XRan2 ran_1 ran_2 avss rppd w=2u l=22.94u
XRan3 ran_2 ran_3 avss rppd w=2u l=22.94u
XRan4 ran_3 ran_4 avss rppd w=2u l=22.94u
XRan5 ran_4 ran_5 avss rppd w=2u l=22.94u
XRan6 ran_5 ran_6 avss rppd w=2u l=22.94u
XRan7 ran_6 ran_7 avss rppd w=2u l=22.94u
XRan8 ran_7 t2n avss rppd w=2u l=22.94u
XRbn1 t2n rbn_1 avss rppd w=2u l=22.94u
XRbn2 rbn_1 rbn_2 avss rppd w=2u l=22.94u
XRbn3 rbn_2 rbn_3 avss rppd w=2u l=22.94u
XRbn4 rbn_3 rbn_4 avss rppd w=2u l=22.94u
XRbn5 rbn_4 rbn_5 avss rppd w=2u l=22.94u
XRbn6 rbn_5 rbn_6 avss rppd w=2u l=22.94u
XRbn7 rbn_6 rbn_7 avss rppd w=2u l=22.94u
XRbn8 rbn_7 rbn_8 avss rppd w=2u l=22.94u
XRbn9 rbn_8 rbn_9 avss rppd w=2u l=22.94u
XRbn10 rbn_9 rbn_10 avss rppd w=2u l=22.94u
XRbn11 rbn_10 rbn_11 avss rppd w=2u l=22.94u
XRbn12 rbn_11 rbn_12 avss rppd w=2u l=22.94u
XRbn13 rbn_12 rbn_13 avss rppd w=2u l=22.94u
XRbn14 rbn_13 rbn_14 avss rppd w=2u l=22.94u
XRbn15 rbn_14 rbn_15 avss rppd w=2u l=22.94u
XRbn16 rbn_15 rbn_16 avss rppd w=2u l=22.94u
XRbn17 rbn_16 rbn_17 avss rppd w=2u l=22.94u
XRbn18 rbn_17 rbn_18 avss rppd w=2u l=22.94u
XRbn19 rbn_18 rbn_19 avss rppd w=2u l=22.94u
XRbn20 rbn_19 rbn_20 avss rppd w=2u l=22.94u
XRbn21 rbn_20 rbn_21 avss rppd w=2u l=22.94u
XRbn22 rbn_21 rbn_22 avss rppd w=2u l=22.94u
XRbn23 rbn_22 rbn_23 avss rppd w=2u l=22.94u
XRbn24 rbn_23 rbn_24 avss rppd w=2u l=22.94u
XRbn25 rbn_24 rbn_25 avss rppd w=2u l=22.94u
XRbn26 rbn_25 rbn_26 avss rppd w=2u l=22.94u
XRbn27 rbn_26 rbn_27 avss rppd w=2u l=22.94u
XRbn28 rbn_27 rbn_28 avss rppd w=2u l=22.94u
XRbn29 rbn_28 rbn_29 avss rppd w=2u l=22.94u
XRbn30 rbn_29 rbn_30 avss rppd w=2u l=22.94u
XRbn31 rbn_30 rbn_31 avss rppd w=2u l=22.94u
XRbn32 rbn_31 rbn_32 avss rppd w=2u l=22.94u
XRbn33 rbn_32 rbn_33 avss rppd w=2u l=22.94u
XRbn34 rbn_33 rbn_34 avss rppd w=2u l=22.94u
XRbn35 rbn_34 rbn_35 avss rppd w=2u l=22.94u
XRbn36 rbn_35 rbn_36 avss rppd w=2u l=22.94u
XRbn37 rbn_36 rbn_37 avss rppd w=2u l=22.94u
XRbn38 rbn_37 rbn_38 avss rppd w=2u l=22.94u
XRbn39 rbn_38 rbn_39 avss rppd w=2u l=22.94u
XRbn40 rbn_39 rbn_40 avss rppd w=2u l=22.94u
XRbn41 rbn_40 rbn_41 avss rppd w=2u l=22.94u
XRbn42 rbn_41 rbn_42 avss rppd w=2u l=22.94u
XRbn43 rbn_42 rbn_43 avss rppd w=2u l=22.94u
XRbn44 rbn_43 rbn_44 avss rppd w=2u l=22.94u
XRbn45 rbn_44 rbn_45 avss rppd w=2u l=22.94u
XRbn46 rbn_45 rbn_46 avss rppd w=2u l=22.94u
XRbn47 rbn_46 rbn_47 avss rppd w=2u l=22.94u
XRbn48 rbn_47 rbn_48 avss rppd w=2u l=22.94u
XRbn49 rbn_48 rbn_49 avss rppd w=2u l=22.94u
XRbn50 rbn_49 rbn_50 avss rppd w=2u l=22.94u
XRbn51 rbn_50 rbn_51 avss rppd w=2u l=22.94u
XRbn52 rbn_51 rbn_52 avss rppd w=2u l=22.94u
XRbn53 rbn_52 rbn_53 avss rppd w=2u l=22.94u
XRbn54 rbn_53 rbn_54 avss rppd w=2u l=22.94u
XRbn55 rbn_54 rbn_55 avss rppd w=2u l=22.94u
XRbn56 rbn_55 rbn_56 avss rppd w=2u l=22.94u
XRbn57 rbn_56 rbn_57 avss rppd w=2u l=22.94u
XRbn58 rbn_57 rbn_58 avss rppd w=2u l=22.94u
XRbn59 rbn_58 rbn_59 avss rppd w=2u l=22.94u
XRbn60 rbn_59 rbn_60 avss rppd w=2u l=22.94u
XRbn61 rbn_60 rbn_61 avss rppd w=2u l=22.94u
XRbn62 rbn_61 rbn_62 avss rppd w=2u l=22.94u
XRbn63 rbn_62 rbn_63 avss rppd w=2u l=22.94u
XRbn64 rbn_63 rbn_64 avss rppd w=2u l=22.94u
XRbn65 rbn_64 rbn_65 avss rppd w=2u l=22.94u
XRbn66 rbn_65 rbn_66 avss rppd w=2u l=22.94u
XRbn67 rbn_66 rbn_67 avss rppd w=2u l=22.94u
XRbn68 rbn_67 rbn_68 avss rppd w=2u l=22.94u
XRbn69 rbn_68 rbn_69 avss rppd w=2u l=22.94u
XRbn70 rbn_69 rbn_70 avss rppd w=2u l=22.94u
XRbn71 rbn_70 rbn_71 avss rppd w=2u l=22.94u
XRbn72 rbn_71 rbn_72 avss rppd w=2u l=22.94u
XRbn73 rbn_72 rbn_73 avss rppd w=2u l=22.94u
XRbn74 rbn_73 rbn_74 avss rppd w=2u l=22.94u
XRbn75 rbn_74 rbn_75 avss rppd w=2u l=22.94u
XRbn76 rbn_75 rbn_76 avss rppd w=2u l=22.94u
XRbn77 rbn_76 rbn_77 avss rppd w=2u l=22.94u
XRbn78 rbn_77 rbn_78 avss rppd w=2u l=22.94u
XRbn79 rbn_78 rbn_79 avss rppd w=2u l=22.94u
XRbn80 rbn_79 rbn_80 avss rppd w=2u l=22.94u
XRbn81 rbn_80 rbn_81 avss rppd w=2u l=22.94u
XRbn82 rbn_81 rbn_82 avss rppd w=2u l=22.94u
XRbn83 rbn_82 rbn_83 avss rppd w=2u l=22.94u
XRbn84 rbn_83 rbn_84 avss rppd w=2u l=22.94u
XRbn85 rbn_84 rbn_85 avss rppd w=2u l=22.94u
XRbn86 rbn_85 rbn_86 avss rppd w=2u l=22.94u
XRbn87 rbn_86 rbn_87 avss rppd w=2u l=22.94u
XRbn88 rbn_87 outp avss rppd w=2u l=22.94u

* r_vi for the converter
XRvi1 rvi rvi_1 avss rppd w=2u l=22.94u
XRvi2 rvi_1 rvi_2 avss rppd w=2u l=22.94u
XRvi3 rvi_2 rvi_3 avss rppd w=2u l=22.94u
XRvi4 rvi_3 rvi_4 avss rppd w=2u l=22.94u
XRvi5 rvi_4 rvi_5 avss rppd w=2u l=22.94u
XRvi6 rvi_5 rvi_6 avss rppd w=2u l=22.94u
XRvi7 rvi_6 rvi_7 avss rppd w=2u l=22.94u
XRvi8 rvi_7 rvi_8 avss rppd w=2u l=22.94u
XRvi9 rvi_8 rvi_9 avss rppd w=2u l=22.94u
XRvi10 rvi_9 rvi_10 avss rppd w=2u l=22.94u
XRvi11 rvi_10 rvi_11 avss rppd w=2u l=22.94u
XRvi12 rvi_11 rvi_12 avss rppd w=2u l=22.94u
XRvi13 rvi_12 rvi_13 avss rppd w=2u l=22.94u
XRvi14 rvi_13 rvi_14 avss rppd w=2u l=22.94u
XRvi15 rvi_14 rvi_15 avss rppd w=2u l=22.94u
XRvi16 rvi_15 rvi_16 avss rppd w=2u l=22.94u
XRvi17 rvi_16 avss avss rppd w=2u l=22.94u

* dummies at the row ends, both terminals on avss
XRdummy1 avss avss avss rppd w=2u l=22.94u
XRdummy2 avss avss avss rppd w=2u l=22.94u
XRdummy3 avss avss avss rppd w=2u l=22.94u
XRdummy4 avss avss avss rppd w=2u l=22.94u
XRdummy5 avss avss avss rppd w=2u l=22.94u
XRdummy6 avss avss avss rppd w=2u l=22.94u
XRdummy7 avss avss avss rppd w=2u l=22.94u
XRdummy8 avss avss avss rppd w=2u l=22.94u
XRdummy9 avss avss avss rppd w=2u l=22.94u
XRdummy10 avss avss avss rppd w=2u l=22.94u

* lead capacitors
* one cap across a whole rb leaves beta steep near 5 mhz, so the line is split in two
XCbp1 t2p rbp_45 cap_cmim w=14.3u l=14.3u $ flattens beta past 5 mhz at gain 8
XCbp2 rbp_45 outn cap_cmim w=14.3u l=14.3u
XCbn1 t2n rbn_45 cap_cmim w=14.3u l=14.3u
XCbn2 rbn_45 outp cap_cmim w=14.3u l=14.3u
XCap t1p t2p cap_cmim w=7u l=7u $ lead for the gain-32 tap
XCan t1n t2n cap_cmim w=7u l=7u

* tap switches, which carry only the op-amp gate current
XMt1pn vgp g32h t1p avss sg13_hv_nmos w=1u l=0.45u
XMt1pp vgp g32hb t1p avdd sg13_hv_pmos w=1u l=0.4u
XMt2pn vgp g32hb t2p avss sg13_hv_nmos w=1u l=0.45u
XMt2pp vgp g32h t2p avdd sg13_hv_pmos w=1u l=0.4u
XMt1nn vgn g32h t1n avss sg13_hv_nmos w=1u l=0.45u
XMt1np vgn g32hb t1n avdd sg13_hv_pmos w=1u l=0.4u
XMt2nn vgn g32hb t2n avss sg13_hv_nmos w=1u l=0.45u
XMt2np vgn g32h t2n avdd sg13_hv_pmos w=1u l=0.4u
.ends network
