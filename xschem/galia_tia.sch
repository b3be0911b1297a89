v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverter TIA with switched feedback sets} 0 -360 0 0 0.4 0.4 {}
C {iopin.sym} 0 -280 0 0 {name=p1 lab=IN}
C {ipin.sym} 0 -250 0 0 {name=p2 lab=GATE}
C {opin.sym} 0 -220 0 0 {name=p3 lab=OUT}
C {ipin.sym} 0 -190 0 0 {name=p4 lab=VGF}
C {ipin.sym} 0 -160 0 0 {name=p5 lab=VGS}
C {ipin.sym} 0 -145 0 0 {name=p14 lab=VGT}
C {ipin.sym} 0 -130 0 0 {name=p6 lab=FT}
C {ipin.sym} 0 -100 0 0 {name=p7 lab=FT_B}
C {ipin.sym} 0 -70 0 0 {name=p8 lab=SLOW}
C {ipin.sym} 0 -40 0 0 {name=p9 lab=SLOW_B}
C {ipin.sym} 0 -10 0 0 {name=p15 lab=TURB}
C {ipin.sym} 0 20 0 0 {name=p11 lab=PD_B}
C {iopin.sym} 0 50 0 0 {name=p12 lab=VDD}
C {iopin.sym} 0 80 0 0 {name=p13 lab=VSS}
T {inverter, footer and power-down clamp} 200 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=M1 l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} 180 -240 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 220 -270 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -240 0 1 {name=l4 lab=VDD}
T {L 0.2 um is near the most current per um at ss_cold, narrow because its overlap is most of C_F} 240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=M2 l=0.4u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 180 -120 0 0 {name=l6 lab=GATE}
C {lab_pin.sym} 220 -90 0 1 {name=l7 lab=FOOT}
C {lab_pin.sym} 220 -120 0 1 {name=l8 lab=VSS}
T {L 0.4 um has the most current per um at ss_cold; 20 um gives the inverter the gm that TURBO needs there, and its gate sits on IN, not in C_F} 240 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M3 l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=FOOT}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=PD_B}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
T {footer, under 15 mV drop at ff_hot and about 0.1 uA off-leakage} 240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l13 lab=GATE}
C {lab_pin.sym} 180 120 0 0 {name=l14 lab=PD_B}
C {lab_pin.sym} 220 90 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 220 120 0 1 {name=l16 lab=VDD}
T {pulls GATE to VDD in power-down, small to spare IN capacitance} 240 110 0 0 0.2 0.2 {}
T {SLOW feedback set, its rppd stays connected in both ranges} 900 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -240 0 0 {name=R1 w=0.5e-6 l=15.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -270 0 0 {name=lr1_0 lab=IN}
C {lab_pin.sym} 900 -210 0 0 {name=lr1_1 lab=R1_1}
C {sg13g2_pr/rppd.sym} 960 -240 0 0 {name=R1B w=0.5e-6 l=15.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -270 0 0 {name=lr1_2 lab=R1_1}
C {lab_pin.sym} 960 -210 0 0 {name=lr1_3 lab=R1_2}
C {sg13g2_pr/rppd.sym} 1020 -240 0 0 {name=R1C w=0.5e-6 l=15.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -270 0 0 {name=lr1_4 lab=R1_2}
C {lab_pin.sym} 1020 -210 0 0 {name=lr1_5 lab=R1_3}
C {sg13g2_pr/rppd.sym} 1080 -240 0 0 {name=R1D w=0.5e-6 l=15.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -270 0 0 {name=lr1_6 lab=R1_3}
C {lab_pin.sym} 1080 -210 0 0 {name=lr1_7 lab=R1_4}
C {sg13g2_pr/rppd.sym} 1140 -240 0 0 {name=R1E w=0.5e-6 l=15.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -270 0 0 {name=lr1_8 lab=R1_4}
C {lab_pin.sym} 1140 -210 0 0 {name=lr1_9 lab=OUT}
T {SLOW resistor, about 40 kOhm, carries the SLOW transfer to 6 uA; five strips of 15.6 um in series, as drawn, short enough for 70 MHz of SLOW bandwidth at ss_hot on the extracted core} 1170 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=M5 l=2u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 880 -120 0 0 {name=l20 lab=GS}
C {lab_pin.sym} 920 -150 0 1 {name=l21 lab=IN}
C {lab_pin.sym} 920 -120 0 1 {name=l22 lab=IN}
T {triode trim to 35 kOhm, long channel for a low threshold, own n-well on IN} 940 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l23 lab=GS}
C {lab_pin.sym} 880 0 0 0 {name=l24 lab=SLOW}
C {lab_pin.sym} 920 30 0 1 {name=l25 lab=VGS}
C {lab_pin.sym} 920 0 0 1 {name=l26 lab=VSS}
T {passes VGS, which sits near VSS} 940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 1 {name=l27 lab=GS}
C {lab_pin.sym} 880 120 0 0 {name=l28 lab=SLOW}
C {lab_pin.sym} 920 90 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 920 120 0 1 {name=l30 lab=VDD}
T {holds the SLOW PMOS gate at VDD outside SLOW} 940 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 0 {name=M8 l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 210 0 1 {name=l31 lab=IN}
C {lab_pin.sym} 880 240 0 0 {name=l32 lab=DS}
C {lab_pin.sym} 920 270 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 920 240 0 1 {name=l34 lab=VSS}
T {SLOW clamp diode, L 0.3 um for a higher threshold so SLOW stays linear at ff_hot} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=M9 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l35 lab=DS}
C {lab_pin.sym} 880 360 0 0 {name=l36 lab=SLOW}
C {lab_pin.sym} 920 390 0 1 {name=l37 lab=IN}
C {lab_pin.sym} 920 360 0 1 {name=l38 lab=VSS}
T {gate switch, kept weak because its lag holds the clamp on while IN recovers} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 480 0 0 {name=M10 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 1 {name=l39 lab=DS}
C {lab_pin.sym} 880 480 0 0 {name=l40 lab=SLOW_B}
C {lab_pin.sym} 920 450 0 1 {name=l41 lab=IN}
C {lab_pin.sym} 920 480 0 1 {name=l42 lab=VDD}
T {gate switch, PMOS half, conducts at ss_cold} 940 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l43 lab=DS}
C {lab_pin.sym} 880 600 0 0 {name=l44 lab=SLOW_B}
C {lab_pin.sym} 920 630 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l46 lab=VSS}
T {grounds the SLOW diode gate outside SLOW} 940 590 0 0 0.2 0.2 {}
T {FAST feedback set, on in FAST and TURBO (FT)} 1700 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -240 0 0 {name=R2 w=0.5e-6 l=17.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -270 0 0 {name=l47 lab=IN}
C {lab_pin.sym} 1700 -210 0 0 {name=l48 lab=XF}
T {FAST resistor, about 9.2 kOhm, carries the transfer and the recovery current} 1730 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -120 0 0 {name=M12 l=0.3u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -150 0 1 {name=l49 lab=XF}
C {lab_pin.sym} 1680 -120 0 0 {name=l50 lab=FT}
C {lab_pin.sym} 1720 -90 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} 1720 -120 0 1 {name=l52 lab=VSS}
T {series switch at the OUT end, L 0.3 um for a low threshold, narrow because its channel adds a pole to the FAST feedback} 1740 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M13 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 1680 0 0 0 {name=l54 lab=GF}
C {lab_pin.sym} 1720 -30 0 1 {name=l55 lab=IN}
C {lab_pin.sym} 1720 0 0 1 {name=l56 lab=IN}
T {triode trim to 7 kOhm, matched to the VGF diode, own n-well on IN} 1740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 120 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 90 0 1 {name=l57 lab=GF}
C {lab_pin.sym} 1680 120 0 0 {name=l58 lab=FT}
C {lab_pin.sym} 1720 150 0 1 {name=l59 lab=VGF}
C {lab_pin.sym} 1720 120 0 1 {name=l60 lab=VSS}
T {passes VGF, which sits near VSS} 1740 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 240 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l61 lab=GF}
C {lab_pin.sym} 1680 240 0 0 {name=l62 lab=FT}
C {lab_pin.sym} 1720 210 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1720 240 0 1 {name=l64 lab=VDD}
T {holds the FAST PMOS gate at VDD outside FAST} 1740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 360 0 0 {name=M16 l=0.5u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 330 0 1 {name=l65 lab=IN}
C {lab_pin.sym} 1680 360 0 0 {name=l66 lab=DF}
C {lab_pin.sym} 1720 390 0 1 {name=l67 lab=OUT}
C {lab_pin.sym} 1720 360 0 1 {name=l68 lab=VSS}
T {FAST clamp diode, L 0.5 um lowers its threshold and shortens the recovery after 200 uA, narrow because its overlap through DF adds to C_F} 1740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 480 0 0 {name=M17 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 450 0 1 {name=l69 lab=DF}
C {lab_pin.sym} 1680 480 0 0 {name=l70 lab=FT}
C {lab_pin.sym} 1720 510 0 1 {name=l71 lab=IN}
C {lab_pin.sym} 1720 480 0 1 {name=l72 lab=VSS}
T {gate switch, kept weak because its lag holds the clamp on while IN recovers} 1740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=M18 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 630 0 1 {name=l73 lab=DF}
C {lab_pin.sym} 1680 600 0 0 {name=l74 lab=FT_B}
C {lab_pin.sym} 1720 570 0 1 {name=l75 lab=IN}
C {lab_pin.sym} 1720 600 0 1 {name=l76 lab=VDD}
T {gate switch, PMOS half, conducts at ss_cold, wider so DF follows a rising IN and IN overshoots less at 200 uA} 1740 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 720 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 690 0 1 {name=l77 lab=DF}
C {lab_pin.sym} 1680 720 0 0 {name=l78 lab=FT_B}
C {lab_pin.sym} 1720 750 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1720 720 0 1 {name=l80 lab=VSS}
T {grounds the FAST diode gate outside FAST} 1740 710 0 0 0.2 0.2 {}
T {TURBO feedback set, in parallel with the FAST set; the FAST diode clamps both} 2500 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 -240 0 0 {name=R3 w=0.5e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -270 0 0 {name=lr3_a lab=IN}
C {lab_pin.sym} 2500 -210 0 0 {name=lr3_b lab=XT}
T {TURBO resistor, about 1.6 kOhm; with the FAST set 1.4 kOhm of transimpedance at tt, low enough that a 400 uA one recovers within the UI at ss_cold} 2530 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -120 0 0 {name=M20 l=0.3u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -150 0 1 {name=lm20_d lab=XT}
C {lab_pin.sym} 2480 -120 0 0 {name=lm20_g lab=TURB}
C {lab_pin.sym} 2520 -90 0 1 {name=lm20_s lab=OUT}
C {lab_pin.sym} 2520 -120 0 1 {name=lm20_b lab=VSS}
T {series switch at the OUT end, as the FAST one so both match in the layout} 2540 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=lm21_d lab=IN}
C {lab_pin.sym} 2480 0 0 0 {name=lm21_g lab=GT}
C {lab_pin.sym} 2520 30 0 1 {name=lm21_s lab=OUT}
C {lab_pin.sym} 2520 0 0 1 {name=lm21_b lab=IN}
T {triode trim on VGT, two units of the FAST PMOS, own n-well on IN} 2540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 120 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 90 0 1 {name=lm22_d lab=GT}
C {lab_pin.sym} 2480 120 0 0 {name=lm22_g lab=TURB}
C {lab_pin.sym} 2520 150 0 1 {name=lm22_s lab=VGT}
C {lab_pin.sym} 2520 120 0 1 {name=lm22_b lab=VSS}
T {passes VGT, which sits near VSS} 2540 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 240 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 210 0 1 {name=lm23_d lab=VDD}
C {lab_pin.sym} 2480 240 0 0 {name=lm23_g lab=TURB}
C {lab_pin.sym} 2520 270 0 1 {name=lm23_s lab=GT}
C {lab_pin.sym} 2520 240 0 1 {name=lm23_b lab=VDD}
T {holds the TURBO PMOS gate at VDD outside TURBO} 2540 230 0 0 0.2 0.2 {}
