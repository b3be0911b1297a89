v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} 0 -560 0 0 0.4 0.4 {}
C {ipin.sym} 0 -480 0 0 {name=p1 lab=PD}
C {ipin.sym} 0 -450 0 0 {name=p2 lab=PD_B}
C {ipin.sym} 0 -420 0 0 {name=p3 lab=FT}
C {ipin.sym} 0 -390 0 0 {name=p4 lab=FT_B}
C {ipin.sym} -150 -420 0 0 {name=p24 lab=TURB}
C {ipin.sym} -150 -390 0 0 {name=p25 lab=TURB_B}
C {ipin.sym} -300 -480 0 0 {name=p20 lab=TR3}
C {ipin.sym} -300 -450 0 0 {name=p21 lab=TR2}
C {ipin.sym} -300 -420 0 0 {name=p22 lab=TR1}
C {ipin.sym} -300 -390 0 0 {name=p23 lab=TR0}
C {opin.sym} 0 -360 0 0 {name=p5 lab=IBVG}
C {opin.sym} 0 -330 0 0 {name=p6 lab=IREP}
C {opin.sym} 0 -300 0 0 {name=p7 lab=IBPA1}
C {opin.sym} 0 -270 0 0 {name=p8 lab=IBPA2}
C {opin.sym} 0 -240 0 0 {name=p9 lab=IBBUF}
C {iopin.sym} 0 -210 0 0 {name=p10 lab=VDD}
C {iopin.sym} 0 -180 0 0 {name=p11 lab=VSS}
T {Core} 400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -460 0 0 {name=MN1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -490 0 1 {name=l1 lab=nb}
C {lab_pin.sym} 440 -460 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 480 -430 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 480 -460 0 1 {name=l4 lab=VSS}
T {one unit of the 1:8 pair, weak inversion near 0.12 uA/sq} 550 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -320 0 0 {name=MN2 l=1u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -350 0 1 {name=l5 lab=nd}
C {lab_pin.sym} 440 -320 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 480 -290 0 1 {name=l7 lab=ns}
C {lab_pin.sym} 480 -320 0 1 {name=l8 lab=VSS}
T {eight units, dVgs = UT ln 8 across the rsil} 550 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -180 0 0 {name=MC1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -210 0 1 {name=l9 lab=nc}
C {lab_pin.sym} 440 -180 0 0 {name=l10 lab=nc}
C {lab_pin.sym} 480 -150 0 1 {name=l11 lab=nb}
C {lab_pin.sym} 480 -180 0 1 {name=l12 lab=VSS}
T {lifts NC one Vgs above NB, minimum L for low PD leakage} 550 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -40 0 0 {name=MC2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -70 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 440 -40 0 0 {name=l14 lab=nc}
C {lab_pin.sym} 480 -10 0 1 {name=l15 lab=nd}
C {lab_pin.sym} 480 -40 0 1 {name=l16 lab=VSS}
T {holds MN2 drain at NB so DIBL cancels in the pair} 550 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MP1 l=2u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 440 100 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 480 130 0 1 {name=l19 lab=nc}
C {lab_pin.sym} 480 100 0 1 {name=l20 lab=VDD}
T {1 uA fingers, the unit of every PMOS output} 550 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 240 0 0 {name=MP2 l=2u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 210 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 440 240 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 480 270 0 1 {name=l23 lab=pb}
C {lab_pin.sym} 480 240 0 1 {name=l24 lab=VDD}
T {reference diode of IREP, about 5 uA} 550 230 0 0 0.2 0.2 {}
T {Threshold current} 1100 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -460 0 0 {name=MR0 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -490 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1140 -460 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 1180 -430 0 1 {name=l27 lab=IREP}
C {lab_pin.sym} 1180 -460 0 1 {name=l28 lab=VDD}
T {two fingers, 2 uA in both ranges} 1250 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -320 0 0 {name=MR1 l=2u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -350 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1140 -320 0 0 {name=l30 lab=pbf}
C {lab_pin.sym} 1180 -290 0 1 {name=l31 lab=IREP}
C {lab_pin.sym} 1180 -320 0 1 {name=l32 lab=VDD}
T {eight fingers added in FAST and TURBO for 10 uA} 1250 -330 0 0 0.2 0.2 {}
T {Distribution} 1800 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -460 0 0 {name=MX1 l=2u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -490 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1840 -460 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 1880 -430 0 1 {name=l35 lab=dx}
C {lab_pin.sym} 1880 -460 0 1 {name=l36 lab=VDD}
T {copies the core current, keeps the output array off PB} 1950 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -320 0 0 {name=MX2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -350 0 1 {name=l37 lab=dx}
C {lab_pin.sym} 1840 -320 0 0 {name=l38 lab=dx}
C {lab_pin.sym} 1880 -290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1880 -320 0 1 {name=l40 lab=VSS}
T {strong inversion so its Vds sits near the copy} 1950 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -180 0 0 {name=MX3 l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -210 0 1 {name=l41 lab=pbd}
C {lab_pin.sym} 1840 -180 0 0 {name=l42 lab=dx}
C {lab_pin.sym} 1880 -150 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1880 -180 0 1 {name=l44 lab=VSS}
T {times four, 20 uA into MX4} 1950 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -40 0 0 {name=MX4 l=2u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -70 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1840 -40 0 0 {name=l46 lab=pbd}
C {lab_pin.sym} 1880 -10 0 1 {name=l47 lab=pbd}
C {lab_pin.sym} 1880 -40 0 1 {name=l48 lab=VDD}
T {diode of PBD, its 20 uA sets the line time constant} 1950 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 100 0 0 {name=MA0 l=2u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 70 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1840 100 0 0 {name=l50 lab=pbd}
C {lab_pin.sym} 1880 130 0 1 {name=l51 lab=IBPA1}
C {lab_pin.sym} 1880 100 0 1 {name=l52 lab=VDD}
T {5 uA in both ranges} 1950 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 240 0 0 {name=MA1 l=2u w=15u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 210 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1840 240 0 0 {name=l54 lab=pbdf}
C {lab_pin.sym} 1880 270 0 1 {name=l55 lab=IBPA1}
C {lab_pin.sym} 1880 240 0 1 {name=l56 lab=VDD}
T {15 uA added in FAST and TURBO} 1950 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 380 0 0 {name=MB0 l=2u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 350 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1840 380 0 0 {name=l58 lab=pbd}
C {lab_pin.sym} 1880 410 0 1 {name=l59 lab=IBPA2}
C {lab_pin.sym} 1880 380 0 1 {name=l60 lab=VDD}
T {5 uA in both ranges} 1950 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 520 0 0 {name=MB1 l=2u w=15u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 490 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1840 520 0 0 {name=l62 lab=pbdf}
C {lab_pin.sym} 1880 550 0 1 {name=l63 lab=IBPA2}
C {lab_pin.sym} 1880 520 0 1 {name=l64 lab=VDD}
T {15 uA added in FAST and TURBO} 1950 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 660 0 0 {name=MF0 l=2u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 630 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1840 660 0 0 {name=l66 lab=pbd}
C {lab_pin.sym} 1880 690 0 1 {name=l67 lab=IBBUF}
C {lab_pin.sym} 1880 660 0 1 {name=l68 lab=VDD}
T {20 uA in both ranges} 1950 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 800 0 0 {name=MG0 l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 770 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1840 800 0 0 {name=l70 lab=pbd}
C {lab_pin.sym} 1880 830 0 1 {name=l71 lab=IBVG}
C {lab_pin.sym} 1880 800 0 1 {name=l72 lab=VDD}
T {10 uA in both ranges} 1950 790 0 0 0.2 0.2 {}
T {Range switches} 2500 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -460 0 0 {name=MT1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -490 0 1 {name=l73 lab=pbf}
C {lab_pin.sym} 2540 -460 0 0 {name=l74 lab=FT}
C {lab_pin.sym} 2580 -430 0 1 {name=l75 lab=pb}
C {lab_pin.sym} 2580 -460 0 1 {name=l76 lab=VSS}
T {L = 1u for a low Vt, PB is near 0.5 V at ss_cold} 2650 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -320 0 0 {name=MT2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -350 0 1 {name=l77 lab=pb}
C {lab_pin.sym} 2540 -320 0 0 {name=l78 lab=FT_B}
C {lab_pin.sym} 2580 -290 0 1 {name=l79 lab=pbf}
C {lab_pin.sym} 2580 -320 0 1 {name=l80 lab=VDD}
T {carries the gate line at ff, where PB is near 0.83 V} 2650 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -180 0 0 {name=MT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -210 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2540 -180 0 0 {name=l82 lab=FT}
C {lab_pin.sym} 2580 -150 0 1 {name=l83 lab=pbf}
C {lab_pin.sym} 2580 -180 0 1 {name=l84 lab=VDD}
T {parks the FAST fingers at VDD in SLOW} 2650 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -40 0 0 {name=MT4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -70 0 1 {name=l85 lab=pbdf}
C {lab_pin.sym} 2540 -40 0 0 {name=l86 lab=FT}
C {lab_pin.sym} 2580 -10 0 1 {name=l87 lab=pbd}
C {lab_pin.sym} 2580 -40 0 1 {name=l88 lab=VSS}
T {as MT1} 2650 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 100 0 0 {name=MT5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 70 0 1 {name=l89 lab=pbd}
C {lab_pin.sym} 2540 100 0 0 {name=l90 lab=FT_B}
C {lab_pin.sym} 2580 130 0 1 {name=l91 lab=pbdf}
C {lab_pin.sym} 2580 100 0 1 {name=l92 lab=VDD}
T {as MT2} 2650 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 240 0 0 {name=MT6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 210 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2540 240 0 0 {name=l94 lab=FT}
C {lab_pin.sym} 2580 270 0 1 {name=l95 lab=pbdf}
C {lab_pin.sym} 2580 240 0 1 {name=l96 lab=VDD}
T {as MT3} 2650 230 0 0 0.2 0.2 {}
T {Power-down} 3200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 -460 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -490 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 3240 -460 0 0 {name=l98 lab=PD_B}
C {lab_pin.sym} 3280 -430 0 1 {name=l99 lab=pb}
C {lab_pin.sym} 3280 -460 0 1 {name=l100 lab=VDD}
T {turns every PB mirror off} 3350 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 -320 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -350 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 3240 -320 0 0 {name=l102 lab=PD_B}
C {lab_pin.sym} 3280 -290 0 1 {name=l103 lab=pbd}
C {lab_pin.sym} 3280 -320 0 1 {name=l104 lab=VDD}
T {turns every PBD mirror off} 3350 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 -180 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 -210 0 1 {name=l105 lab=nb}
C {lab_pin.sym} 3240 -180 0 0 {name=l106 lab=PD}
C {lab_pin.sym} 3280 -150 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 3280 -180 0 1 {name=l108 lab=VSS}
T {start from NB at zero} 3350 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 -40 0 0 {name=MD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 -70 0 1 {name=l109 lab=nc}
C {lab_pin.sym} 3240 -40 0 0 {name=l110 lab=PD}
C {lab_pin.sym} 3280 -10 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3280 -40 0 1 {name=l112 lab=VSS}
T {turns MC2 off, cuts the MN2 branch leakage} 3350 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 100 0 0 {name=MD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 70 0 1 {name=l113 lab=dx}
C {lab_pin.sym} 3240 100 0 0 {name=l114 lab=PD}
C {lab_pin.sym} 3280 130 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 3280 100 0 1 {name=l116 lab=VSS}
T {turns MX3 off} 3350 90 0 0 0.2 0.2 {}
T {Start-up} 3900 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 -460 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -490 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 3940 -460 0 0 {name=l118 lab=PD_B}
C {lab_pin.sym} 3980 -430 0 1 {name=l119 lab=x}
C {lab_pin.sym} 3980 -460 0 1 {name=l120 lab=VDD}
T {presets X high in PD for a kick at release} 4050 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 -320 0 0 {name=MS2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -350 0 1 {name=l121 lab=w1}
C {lab_pin.sym} 3940 -320 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 3980 -290 0 1 {name=l123 lab=x}
C {lab_pin.sym} 3980 -320 0 1 {name=l124 lab=VDD}
T {trickle pull-up, 7 nA to 0.1 uA, no zero-current state} 4050 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 -180 0 0 {name=MS3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -210 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 3940 -180 0 0 {name=l126 lab=w1}
C {lab_pin.sym} 3980 -150 0 1 {name=l127 lab=w1}
C {lab_pin.sym} 3980 -180 0 1 {name=l128 lab=VDD}
T {diode drop that keeps the trickle in the nA range} 4050 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 -40 0 0 {name=MS4 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 -70 0 1 {name=l129 lab=x}
C {lab_pin.sym} 3940 -40 0 0 {name=l130 lab=nb}
C {lab_pin.sym} 3980 -10 0 1 {name=l131 lab=sx}
C {lab_pin.sym} 3980 -40 0 1 {name=l132 lab=VSS}
T {same L as MN1, sinks about I0/4 once NB is up} 4050 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 100 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 70 0 1 {name=l133 lab=sx}
C {lab_pin.sym} 3940 100 0 0 {name=l134 lab=PD_B}
C {lab_pin.sym} 3980 130 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 3980 100 0 1 {name=l136 lab=VSS}
T {stacks MS4 off in PD, minimum L leaks least} 4050 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 240 0 0 {name=MS6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 210 0 1 {name=l137 lab=pb}
C {lab_pin.sym} 3940 240 0 0 {name=l138 lab=x}
C {lab_pin.sym} 3980 270 0 1 {name=l139 lab=sw}
C {lab_pin.sym} 3980 240 0 1 {name=l140 lab=VSS}
T {kick from PB into NB, weakens as NB rises} 4050 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 380 0 0 {name=MS7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 350 0 1 {name=l141 lab=sw}
C {lab_pin.sym} 3940 380 0 0 {name=l142 lab=PD_B}
C {lab_pin.sym} 3980 410 0 1 {name=l143 lab=nb}
C {lab_pin.sym} 3980 380 0 1 {name=l144 lab=VSS}
T {keeps the kick off in PD} 4050 370 0 0 0.2 0.2 {}
T {Bias resistor} 4600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 4660 -460 0 0 {name=R1 w=0.5e-6 l=112.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4660 -490 0 0 {name=l145 lab=ns}
C {lab_pin.sym} 4660 -430 0 0 {name=l146 lab=r1}
C {sg13g2_pr/rsil.sym} 4660 -360 0 0 {name=R2 w=0.5e-6 l=112.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4660 -390 0 0 {name=l147 lab=r1}
C {lab_pin.sym} 4660 -330 0 0 {name=l148 lab=r2}
C {sg13g2_pr/rsil.sym} 4660 -260 0 0 {name=R3 w=0.5e-6 l=112.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4660 -290 0 0 {name=l149 lab=r2}
C {lab_pin.sym} 4660 -230 0 0 {name=l150 lab=r3}
C {sg13g2_pr/rsil.sym} 4660 -160 0 0 {name=R4 w=0.5e-6 l=112.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4660 -190 0 0 {name=l151 lab=r3}
C {lab_pin.sym} 4660 -130 0 0 {name=l152 lab=r4}
C {sg13g2_pr/rsil.sym} 4660 -60 0 0 {name=R5 w=0.5e-6 l=112.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4660 -90 0 0 {name=l153 lab=r4}
C {lab_pin.sym} 4660 -30 0 0 {name=l154 lab=r5}
C {sg13g2_pr/rsil.sym} 4660 40 0 0 {name=R6 w=0.5e-6 l=112.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4660 10 0 0 {name=l155 lab=r5}
C {lab_pin.sym} 4660 70 0 0 {name=l156 lab=r6}
T {rsil for its +3100 ppm/K, which cancels most of the PTAT slope of dVgs} 4720 -470 0 0 0.2 0.2 {}
T {six 112.5 um segments and the trim units, 12.5 kOhm and 4.9 uA at tt with code 8} 4720 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4660 420 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4660 390 0 0 {name=l161 lab=x}
C {lab_pin.sym} 4660 450 0 0 {name=l162 lab=VDD}
T {96 fF, X follows a supply ramp so the kick fires with PD low} 4750 410 0 0 0.2 0.2 {}
T {Wire loads, estimated} 4600 540 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 4660 640 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4660 610 0 0 {name=l163 lab=pb}
C {lab_pin.sym} 4660 670 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4820 640 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4820 610 0 0 {name=l165 lab=pbf}
C {lab_pin.sym} 4820 670 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4980 640 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4980 610 0 0 {name=l167 lab=pbd}
C {lab_pin.sym} 4980 670 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5140 640 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5140 610 0 0 {name=l169 lab=pbdf}
C {lab_pin.sym} 5140 670 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5300 640 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5300 610 0 0 {name=l171 lab=nb}
C {lab_pin.sym} 5300 670 0 0 {name=l172 lab=VSS}
T {Trim} 5400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 5460 -460 0 0 {name=RT0 w=0.5e-6 l=31.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 -490 0 0 {name=l901 lab=r6}
C {lab_pin.sym} 5460 -430 0 0 {name=l902 lab=t1}
C {sg13g2_pr/rsil.sym} 5460 -360 0 0 {name=RT1A w=0.5e-6 l=31.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 -390 0 0 {name=l903 lab=t1}
C {lab_pin.sym} 5460 -330 0 0 {name=l904 lab=t1a}
C {sg13g2_pr/rsil.sym} 5460 -260 0 0 {name=RT1B w=0.5e-6 l=31.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 -290 0 0 {name=l905 lab=t1a}
C {lab_pin.sym} 5460 -230 0 0 {name=l906 lab=t2}
C {sg13g2_pr/rsil.sym} 5460 -160 0 0 {name=RT2A w=0.5e-6 l=31.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 -190 0 0 {name=l907 lab=t2}
C {lab_pin.sym} 5460 -130 0 0 {name=l908 lab=t2a}
C {sg13g2_pr/rsil.sym} 5460 -60 0 0 {name=RT2B w=0.5e-6 l=31.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 -90 0 0 {name=l909 lab=t2a}
C {lab_pin.sym} 5460 -30 0 0 {name=l910 lab=t2b}
C {sg13g2_pr/rsil.sym} 5460 40 0 0 {name=RT2C w=0.5e-6 l=31.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 10 0 0 {name=l911 lab=t2b}
C {lab_pin.sym} 5460 70 0 0 {name=l912 lab=t2c}
C {sg13g2_pr/rsil.sym} 5460 140 0 0 {name=RT2D w=0.5e-6 l=31.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 110 0 0 {name=l913 lab=t2c}
C {lab_pin.sym} 5460 170 0 0 {name=l914 lab=t3}
C {sg13g2_pr/rsil.sym} 5460 240 0 0 {name=RT3A w=0.5e-6 l=31.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 210 0 0 {name=l915 lab=t3}
C {lab_pin.sym} 5460 270 0 0 {name=l916 lab=t3a}
C {sg13g2_pr/rsil.sym} 5460 340 0 0 {name=RT3B w=0.5e-6 l=31.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 310 0 0 {name=l917 lab=t3a}
C {lab_pin.sym} 5460 370 0 0 {name=l918 lab=t3b}
C {sg13g2_pr/rsil.sym} 5460 440 0 0 {name=RT3C w=0.5e-6 l=31.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 410 0 0 {name=l919 lab=t3b}
C {lab_pin.sym} 5460 470 0 0 {name=l920 lab=t3c}
C {sg13g2_pr/rsil.sym} 5460 540 0 0 {name=RT3D w=0.5e-6 l=31.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 510 0 0 {name=l921 lab=t3c}
C {lab_pin.sym} 5460 570 0 0 {name=l922 lab=t3d}
C {sg13g2_pr/rsil.sym} 5460 640 0 0 {name=RT3E w=0.5e-6 l=31.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 610 0 0 {name=l923 lab=t3d}
C {lab_pin.sym} 5460 670 0 0 {name=l924 lab=t3e}
C {sg13g2_pr/rsil.sym} 5460 740 0 0 {name=RT3F w=0.5e-6 l=31.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 710 0 0 {name=l925 lab=t3e}
C {lab_pin.sym} 5460 770 0 0 {name=l926 lab=t3f}
C {sg13g2_pr/rsil.sym} 5460 840 0 0 {name=RT3G w=0.5e-6 l=31.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 810 0 0 {name=l927 lab=t3f}
C {lab_pin.sym} 5460 870 0 0 {name=l928 lab=t3g}
C {sg13g2_pr/rsil.sym} 5460 940 0 0 {name=RT3H w=0.5e-6 l=31.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 910 0 0 {name=l929 lab=t3g}
C {lab_pin.sym} 5460 970 0 0 {name=l930 lab=VSS}
T {unit of 446 Ohm, 3.57 % of the code 8 resistance; groups of 1, 2, 4 and 8 units in series} 5520 -470 0 0 0.2 0.2 {}
T {two 112.5 um segments equal 7 units, so code 8 keeps the untrimmed resistance} 5520 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -460 0 0 {name=MW0 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -490 0 1 {name=l931 lab=r6}
C {lab_pin.sym} 6180 -460 0 0 {name=l932 lab=TR0}
C {lab_pin.sym} 6220 -430 0 1 {name=l933 lab=t1}
C {lab_pin.sym} 6220 -460 0 1 {name=l934 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -320 0 0 {name=MW1 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -350 0 1 {name=l935 lab=t1}
C {lab_pin.sym} 6180 -320 0 0 {name=l936 lab=TR1}
C {lab_pin.sym} 6220 -290 0 1 {name=l937 lab=t2}
C {lab_pin.sym} 6220 -320 0 1 {name=l938 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -180 0 0 {name=MW2 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -210 0 1 {name=l939 lab=t2}
C {lab_pin.sym} 6180 -180 0 0 {name=l940 lab=TR2}
C {lab_pin.sym} 6220 -150 0 1 {name=l941 lab=t3}
C {lab_pin.sym} 6220 -180 0 1 {name=l942 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -40 0 0 {name=MW3 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -70 0 1 {name=l943 lab=t3}
C {lab_pin.sym} 6180 -40 0 0 {name=l944 lab=TR3}
C {lab_pin.sym} 6220 -10 0 1 {name=l945 lab=VSS}
C {lab_pin.sym} 6220 -40 0 1 {name=l946 lab=VSS}
T {shorts its group when TR is high; 19 Ohm at ss_cold, 4 % of a unit} 6290 -470 0 0 0.2 0.2 {}
T {minimum L for the lowest on-resistance; under 60 mV across, so it barely leaks} 6290 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6200 200 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 6200 170 0 0 {name=l947 lab=t3}
C {lab_pin.sym} 6200 230 0 0 {name=l948 lab=VSS}
T {wire load of the trim string} 6290 190 0 0 0.2 0.2 {}
T {TURBO fingers and switches} 1100 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1100 0 0 {name=MR2 l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1070 0 1 {name=lmr2_d lab=VDD}
C {lab_pin.sym} 1140 1100 0 0 {name=lmr2_g lab=pbt}
C {lab_pin.sym} 1180 1130 0 1 {name=lmr2_s lab=IREP}
C {lab_pin.sym} 1180 1100 0 1 {name=lmr2_b lab=VDD}
T {ten fingers added in TURBO for 20 uA} 1200 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 1100 0 0 {name=MA2 l=2u w=11u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 1070 0 1 {name=lma2_d lab=VDD}
C {lab_pin.sym} 1840 1100 0 0 {name=lma2_g lab=pbdt}
C {lab_pin.sym} 1880 1130 0 1 {name=lma2_s lab=IBPA1}
C {lab_pin.sym} 1880 1100 0 1 {name=lma2_b lab=VDD}
T {11 uA added in TURBO, 31 uA for a PA1 tail of about 430 uA} 1900 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 1240 0 0 {name=MB2 l=2u w=11u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 1210 0 1 {name=lmb2_d lab=VDD}
C {lab_pin.sym} 1840 1240 0 0 {name=lmb2_g lab=pbdt}
C {lab_pin.sym} 1880 1270 0 1 {name=lmb2_s lab=IBPA2}
C {lab_pin.sym} 1880 1240 0 1 {name=lmb2_b lab=VDD}
T {the same for PA2} 1900 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1100 0 0 {name=MT7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1070 0 1 {name=lmt7_d lab=pbt}
C {lab_pin.sym} 2540 1100 0 0 {name=lmt7_g lab=TURB}
C {lab_pin.sym} 2580 1130 0 1 {name=lmt7_s lab=pb}
C {lab_pin.sym} 2580 1100 0 1 {name=lmt7_b lab=VSS}
T {as MT1} 2600 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1240 0 0 {name=MT8 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1210 0 1 {name=lmt8_d lab=pb}
C {lab_pin.sym} 2540 1240 0 0 {name=lmt8_g lab=TURB_B}
C {lab_pin.sym} 2580 1270 0 1 {name=lmt8_s lab=pbt}
C {lab_pin.sym} 2580 1240 0 1 {name=lmt8_b lab=VDD}
T {as MT2} 2600 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1380 0 0 {name=MT9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1350 0 1 {name=lmt9_d lab=VDD}
C {lab_pin.sym} 2540 1380 0 0 {name=lmt9_g lab=TURB}
C {lab_pin.sym} 2580 1410 0 1 {name=lmt9_s lab=pbt}
C {lab_pin.sym} 2580 1380 0 1 {name=lmt9_b lab=VDD}
T {parks the TURBO fingers at VDD outside TURBO} 2600 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 1100 0 0 {name=MT10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 1070 0 1 {name=lmt10_d lab=pbdt}
C {lab_pin.sym} 3240 1100 0 0 {name=lmt10_g lab=TURB}
C {lab_pin.sym} 3280 1130 0 1 {name=lmt10_s lab=pbd}
C {lab_pin.sym} 3280 1100 0 1 {name=lmt10_b lab=VSS}
T {as MT1} 3300 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 1240 0 0 {name=MT11 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 1210 0 1 {name=lmt11_d lab=pbd}
C {lab_pin.sym} 3240 1240 0 0 {name=lmt11_g lab=TURB_B}
C {lab_pin.sym} 3280 1270 0 1 {name=lmt11_s lab=pbdt}
C {lab_pin.sym} 3280 1240 0 1 {name=lmt11_b lab=VDD}
T {as MT2} 3300 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 1380 0 0 {name=MT12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 1350 0 1 {name=lmt12_d lab=VDD}
C {lab_pin.sym} 3240 1380 0 0 {name=lmt12_g lab=TURB}
C {lab_pin.sym} 3280 1410 0 1 {name=lmt12_s lab=pbdt}
C {lab_pin.sym} 3280 1380 0 1 {name=lmt12_b lab=VDD}
T {as MT9} 3300 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4660 1100 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4660 1070 0 0 {name=lc8_a lab=pbt}
C {lab_pin.sym} 4660 1130 0 0 {name=lc8_b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4820 1100 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4820 1070 0 0 {name=lc9_a lab=pbdt}
C {lab_pin.sym} 4820 1130 0 0 {name=lc9_b lab=VSS}
T {wire loads of the TURBO gate lines, estimated} 4600 1000 0 0 0.2 0.2 {}
