v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -760 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -720 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -680 0 0 {name=p3 lab=DOUT}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 -620 0 0 {name=p8 lab=TURB}
C {ipin.sym} -400 -600 0 0 {name=p5 lab=IBN}
C {iopin.sym} -400 -560 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l1 lab=IBN}
C {lab_pin.sym} -20 500 0 0 {name=l2 lab=IBN}
C {lab_pin.sym} 20 530 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l4 lab=VSS}
T {diode for IBN} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 980 500 0 0 {name=l6 lab=IBN}
C {lab_pin.sym} 1020 530 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1020 500 0 1 {name=l8 lab=VSS}
T {tail, 8 unit fingers of M1, 160 uA, minimum length because long devices leak more in this kit} 1060 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=XA}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {small pair, its offset is divided by the gain of PA1 and PA2} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M4 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l13 lab=XB}
C {lab_pin.sym} 980 200 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 1020 230 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 1020 200 0 1 {name=l16 lab=VSS}
T {matched to M3} 1060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=XA}
C {lab_pin.sym} 20 -70 0 1 {name=l19 lab=XA}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=VDD}
T {diode, short for a fast mirror pole} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l22 lab=XB}
C {lab_pin.sym} 1020 -70 0 1 {name=l23 lab=XB}
C {lab_pin.sym} 1020 -100 0 1 {name=l24 lab=VDD}
T {matched to M5} 1060 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l26 lab=XA}
C {lab_pin.sym} 20 -370 0 1 {name=l27 lab=Y}
C {lab_pin.sym} 20 -400 0 1 {name=l28 lab=VDD}
T {pulls Y up when INP is above INN} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 1020 -370 0 1 {name=l31 lab=XC}
C {lab_pin.sym} 1020 -400 0 1 {name=l32 lab=VDD}
T {feeds the NMOS mirror} 1060 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=M9 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l33 lab=XC}
C {lab_pin.sym} 1980 -100 0 0 {name=l34 lab=XC}
C {lab_pin.sym} 2020 -70 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2020 -100 0 1 {name=l36 lab=VSS}
T {NMOS mirror diode} 2060 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=M10 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l37 lab=Y}
C {lab_pin.sym} 1980 -400 0 0 {name=l38 lab=XC}
C {lab_pin.sym} 2020 -370 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2020 -400 0 1 {name=l40 lab=VSS}
T {1.12 times M9, makes up the extra mirror delay of the falling edge} 2060 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2980 -400 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 3020 -370 0 1 {name=l43 lab=Y}
C {lab_pin.sym} 3020 -400 0 1 {name=l44 lab=VDD}
T {holds Y at VDD when EN is low so no gate input floats} 3060 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2980 -100 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 3020 -70 0 1 {name=l47 lab=XA}
C {lab_pin.sym} 3020 -100 0 1 {name=l48 lab=VDD}
T {turns the PMOS mirrors fully off when EN is low} 3060 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -100 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -130 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 3980 -100 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 4020 -70 0 1 {name=l51 lab=XB}
C {lab_pin.sym} 4020 -100 0 1 {name=l52 lab=VDD}
T {matched to M18, stops the leakage that M10 would copy} 4060 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=l54 lab=Y}
C {lab_pin.sym} 20 -770 0 1 {name=l55 lab=DOUT_B}
C {lab_pin.sym} 20 -800 0 1 {name=l56 lab=VDD}
T {NAND of Y and EN} 60 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -800 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 980 -800 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 1020 -770 0 1 {name=l59 lab=DOUT_B}
C {lab_pin.sym} 1020 -800 0 1 {name=l60 lab=VDD}
T {NAND of Y and EN} 1060 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -800 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -830 0 1 {name=l61 lab=DOUT_B}
C {lab_pin.sym} 1980 -800 0 0 {name=l62 lab=Y}
C {lab_pin.sym} 2020 -770 0 1 {name=l63 lab=NS}
C {lab_pin.sym} 2020 -800 0 1 {name=l64 lab=VSS}
T {series pull-down sized up for equal edges} 2060 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -800 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -830 0 1 {name=l65 lab=NS}
C {lab_pin.sym} 2980 -800 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 3020 -770 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 3020 -800 0 1 {name=l68 lab=VSS}
T {series pull-down, off when EN is low} 3060 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1100 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} -20 -1100 0 0 {name=l70 lab=SB}
C {lab_pin.sym} 20 -1070 0 1 {name=l71 lab=DOUT}
C {lab_pin.sym} 20 -1100 0 1 {name=l72 lab=VDD}
T {edges of 25 to 55 ps into a buf_1 and 20 fF} 60 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1100 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1130 0 1 {name=l73 lab=DOUT}
C {lab_pin.sym} 980 -1100 0 0 {name=l74 lab=SB}
C {lab_pin.sym} 1020 -1070 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1020 -1100 0 1 {name=l76 lab=VSS}
T {half the PMOS width for equal edges} 1060 -1110 0 0 0.2 0.2 {}
T {Pulse shortening. The threshold sits at half the smallest swing, so a large one leaves DOUT_B about half a UI longer than a zero. The skewed stage MS1, RS, MS2 rises through RS into CD (and CF in FAST and SLOW) but falls at once, so every one starts a fixed time late and ends on time, and a short zero comes out longer by the same time instead of being filtered away. The delay is about twice as long in FAST and SLOW, where TURB is low, because a FAST bit is twice as long. Over the corners it is 0.17 ns to 0.31 ns in TURBO and 0.38 ns to 0.60 ns in FAST, from a transient of this stage alone with ideal edges (the deck is not in the project)} 0 -1900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1400 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1430 0 1 {name=l_MS1_top lab=VDD}
C {lab_pin.sym} -20 -1400 0 0 {name=l_MS1_g lab=DOUT_B}
C {lab_pin.sym} 20 -1370 0 1 {name=l_MS1_bot lab=SP}
C {lab_pin.sym} 20 -1400 0 1 {name=l_MS1_b lab=VDD}
T {pull-up of the skewed stage; RS rather than this device sets the rising time, so its drive matters little} 60 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -1400 0 0 {name=RS w=0.5e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -1430 0 0 {name=l_rs_1 lab=SP}
C {lab_pin.sym} 1000 -1370 0 0 {name=l_rs_2 lab=S}
T {about 7.5 kOhm, rppd for its small temperature coefficient; with CD 0.22 ns in TURBO at tt} 1060 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1400 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -1430 0 1 {name=l_MS2_top lab=S}
C {lab_pin.sym} 1980 -1400 0 0 {name=l_MS2_g lab=DOUT_B}
C {lab_pin.sym} 2020 -1370 0 1 {name=l_MS2_bot lab=VSS}
C {lab_pin.sym} 2020 -1400 0 1 {name=l_MS2_b lab=VSS}
T {fast pull-down straight onto S, so a one ends without the delay} 2060 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -1400 0 0 {name=CD model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -1430 0 0 {name=l_CD_1 lab=S}
C {lab_pin.sym} 3000 -1370 0 0 {name=l_CD_2 lab=VSS}
T {13 fF, the TURBO delay with RS} 3060 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -1400 0 0 {name=MSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -1430 0 1 {name=l_MSW_top lab=S}
C {lab_pin.sym} 3980 -1400 0 0 {name=l_MSW_g lab=TURB}
C {lab_pin.sym} 4020 -1370 0 1 {name=l_MSW_bot lab=SF}
C {lab_pin.sym} 4020 -1400 0 1 {name=l_MSW_b lab=VDD}
T {transmission gate that adds CF while TURB is low: the PMOS half passes the high levels} 4060 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -1400 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -1430 0 1 {name=l_MSN_top lab=SF}
C {lab_pin.sym} 4980 -1400 0 0 {name=l_MSN_g lab=TURBN}
C {lab_pin.sym} 5020 -1370 0 1 {name=l_MSN_bot lab=S}
C {lab_pin.sym} 5020 -1400 0 1 {name=l_MSN_b lab=VSS}
T {the NMOS half passes the low levels, so SF never floats in FAST or SLOW} 5060 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -1400 0 0 {name=MCL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -1430 0 1 {name=l_MCL_top lab=SF}
C {lab_pin.sym} 5980 -1400 0 0 {name=l_MCL_g lab=TURB}
C {lab_pin.sym} 6020 -1370 0 1 {name=l_MCL_bot lab=VSS}
C {lab_pin.sym} 6020 -1400 0 1 {name=l_MCL_b lab=VSS}
T {holds SF at VSS in TURBO, where the gate is off, so no node floats at DC} 6060 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7000 -1400 0 0 {name=CF model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7000 -1430 0 0 {name=l_CF_1 lab=SF}
C {lab_pin.sym} 7000 -1370 0 0 {name=l_CF_2 lab=VSS}
T {37 fF added in FAST and SLOW, for 0.46 ns at tt} 7060 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1700 0 0 {name=MT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1730 0 1 {name=l_MT1_top lab=VDD}
C {lab_pin.sym} -20 -1700 0 0 {name=l_MT1_g lab=TURB}
C {lab_pin.sym} 20 -1670 0 1 {name=l_MT1_bot lab=TURBN}
C {lab_pin.sym} 20 -1700 0 1 {name=l_MT1_b lab=VDD}
T {local inverter for the NMOS half of the gate, so the block needs TURB alone} 60 -1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1700 0 0 {name=MT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1730 0 1 {name=l_MT2_top lab=TURBN}
C {lab_pin.sym} 980 -1700 0 0 {name=l_MT2_g lab=TURB}
C {lab_pin.sym} 1020 -1670 0 1 {name=l_MT2_bot lab=VSS}
C {lab_pin.sym} 1020 -1700 0 1 {name=l_MT2_b lab=VSS}
T {local inverter, minimum size, static} 1060 -1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1700 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1730 0 1 {name=l_MR1_top lab=VDD}
C {lab_pin.sym} 1980 -1700 0 0 {name=l_MR1_g lab=S}
C {lab_pin.sym} 2020 -1670 0 1 {name=l_MR1_bot lab=SB}
C {lab_pin.sym} 2020 -1700 0 1 {name=l_MR1_b lab=VDD}
T {restores the slow rising edge of S, switching near VDD/2 so RS and CD set the delay} 2060 -1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -1700 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -1730 0 1 {name=l_MR2_top lab=SB}
C {lab_pin.sym} 2980 -1700 0 0 {name=l_MR2_g lab=S}
C {lab_pin.sym} 3020 -1670 0 1 {name=l_MR2_bot lab=VSS}
C {lab_pin.sym} 3020 -1700 0 1 {name=l_MR2_b lab=VSS}
T {half MR1, equal edges} 3060 -1710 0 0 0.2 0.2 {}
