v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -760 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -720 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -680 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -640 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -600 0 0 {name=p5 lab=IBN}
C {ipin.sym} -400 -520 0 0 {name=p7 lab=FT_B}
C {ipin.sym} -400 -500 0 0 {name=p11 lab=TURB_B}
C {iopin.sym} -400 -480 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=VSS}
C {opin.sym} -400 -400 0 0 {name=p10 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=IBN}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=IBN}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=DMID}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=VSS}
T {diode for IBN, stacked like the tail} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l5 lab=DMID}
C {lab_pin.sym} -20 700 0 0 {name=l6 lab=IBN}
C {lab_pin.sym} 20 730 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l8 lab=VSS}
T {lower half of the diode} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M4 l=0.3u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 1180 400 0 0 {name=l10 lab=IBN}
C {lab_pin.sym} 1220 430 0 1 {name=l11 lab=TMID}
C {lab_pin.sym} 1220 400 0 1 {name=l12 lab=VSS}
T {tail, 14 unit fingers of M3, 280 uA FAST and 70 uA SLOW} 1260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M8 l=0.3u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l13 lab=TMID}
C {lab_pin.sym} 1180 700 0 0 {name=l14 lab=IBN}
C {lab_pin.sym} 1220 730 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=l16 lab=VSS}
T {stacked under M4, the tail then leaks about 80 nA at ff_hot in power-down} 1260 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=OUTN}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=VSS}
T {L 0.3u has 0.1 V less VT than minimum length at ss_cold, narrow to load the TIA output less, WL 7.2 um2 for 2.1 mV offset} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M2 l=0.3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 1180 100 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 1220 130 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 1220 100 0 1 {name=l24 lab=VSS}
T {matched to M1} 1260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=1e-6 l=11.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l25 lab=MIDN}
C {lab_pin.sym} 0 -170 0 0 {name=l26 lab=OUTN}
T {2.95 kOhm, about 0.42 V drop at the FAST tail current} 30 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=R2 w=1e-6 l=11.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l27 lab=MIDP}
C {lab_pin.sym} 1200 -170 0 0 {name=l28 lab=OUTP}
T {matched to R1} 1230 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=R3 w=1e-6 l=7.44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 0 0 {name=lr3_0 lab=VDD}
C {lab_pin.sym} 0 -470 0 0 {name=lr3_1 lab=R3_1}
C {sg13g2_pr/rppd.sym} 60 -500 0 0 {name=R3B w=1e-6 l=7.44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -530 0 0 {name=lr3_2 lab=R3_1}
C {lab_pin.sym} 60 -470 0 0 {name=lr3_3 lab=R3_2}
C {sg13g2_pr/rppd.sym} 120 -500 0 0 {name=R3C w=1e-6 l=7.44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -530 0 0 {name=lr3_4 lab=R3_2}
C {lab_pin.sym} 120 -470 0 0 {name=lr3_5 lab=R3_3}
C {sg13g2_pr/rppd.sym} 180 -500 0 0 {name=R3D w=1e-6 l=7.44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -530 0 0 {name=lr3_6 lab=R3_3}
C {lab_pin.sym} 180 -470 0 0 {name=lr3_7 lab=R3_4}
C {sg13g2_pr/rppd.sym} 240 -500 0 0 {name=R3E w=1e-6 l=7.44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -530 0 0 {name=lr3_8 lab=R3_4}
C {lab_pin.sym} 240 -470 0 0 {name=lr3_9 lab=MIDN}
T {9.67 kOhm, makes the SLOW load four times the FAST load; five strips in series, as drawn} 30 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -500 0 0 {name=R4 w=1e-6 l=7.44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -530 0 0 {name=lr4_0 lab=VDD}
C {lab_pin.sym} 1200 -470 0 0 {name=lr4_1 lab=R4_1}
C {sg13g2_pr/rppd.sym} 1260 -500 0 0 {name=R4B w=1e-6 l=7.44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -530 0 0 {name=lr4_2 lab=R4_1}
C {lab_pin.sym} 1260 -470 0 0 {name=lr4_3 lab=R4_2}
C {sg13g2_pr/rppd.sym} 1320 -500 0 0 {name=R4C w=1e-6 l=7.44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -530 0 0 {name=lr4_4 lab=R4_2}
C {lab_pin.sym} 1320 -470 0 0 {name=lr4_5 lab=R4_3}
C {sg13g2_pr/rppd.sym} 1380 -500 0 0 {name=R4D w=1e-6 l=7.44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 -530 0 0 {name=lr4_6 lab=R4_3}
C {lab_pin.sym} 1380 -470 0 0 {name=lr4_7 lab=R4_4}
C {sg13g2_pr/rppd.sym} 1440 -500 0 0 {name=R4E w=1e-6 l=7.44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -530 0 0 {name=lr4_8 lab=R4_4}
C {lab_pin.sym} 1440 -470 0 0 {name=lr4_9 lab=MIDP}
T {matched to R3} 1230 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=M5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 380 -500 0 0 {name=l34 lab=FT_B}
C {lab_pin.sym} 420 -470 0 1 {name=l35 lab=MIDN}
C {lab_pin.sym} 420 -500 0 1 {name=l36 lab=VDD}
T {shorts R3 in FAST and TURBO, about 200 Ohm with the full gate drive near VDD} 460 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=M6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1580 -500 0 0 {name=l38 lab=FT_B}
C {lab_pin.sym} 1620 -470 0 1 {name=l39 lab=MIDP}
C {lab_pin.sym} 1620 -500 0 1 {name=l40 lab=VDD}
T {matched to M5} 1660 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -200 0 0 {name=C1 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -230 0 0 {name=l41 lab=INP}
C {lab_pin.sym} 2400 -170 0 0 {name=l42 lab=OUTP}
T {18 fF cross-coupled, cancels the Miller multiple of the M1 overlap} 2430 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 100 0 0 {name=C2 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 70 0 0 {name=l43 lab=INN}
C {lab_pin.sym} 2400 130 0 0 {name=l44 lab=OUTN}
T {matched to C1} 2430 90 0 0 0.2 0.2 {}
T {TURBO load, in parallel with R1 and R2 for about 1.9 kOhm} 0 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=R5 w=1e-6 l=18.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 0 {name=lr5_a lab=TN}
C {lab_pin.sym} 0 -770 0 0 {name=lr5_b lab=OUTN}
T {4.9 kOhm, with M9 and R1 the TURBO load, so the pole stays above 1 GHz with the tail of 430 uA} 30 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -800 0 0 {name=R6 w=1e-6 l=18.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -830 0 0 {name=lr6_a lab=TP}
C {lab_pin.sym} 1200 -770 0 0 {name=lr6_b lab=OUTP}
T {matched to R5} 1230 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=M9 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=lm9_d lab=VDD}
C {lab_pin.sym} 380 -800 0 0 {name=lm9_g lab=TURB_B}
C {lab_pin.sym} 420 -770 0 1 {name=lm9_s lab=TN}
C {lab_pin.sym} 420 -800 0 1 {name=lm9_b lab=VDD}
T {connects R5 in TURBO, about 400 Ohm} 440 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -800 0 0 {name=M10 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=lm10_d lab=VDD}
C {lab_pin.sym} 1580 -800 0 0 {name=lm10_g lab=TURB_B}
C {lab_pin.sym} 1620 -770 0 1 {name=lm10_s lab=TP}
C {lab_pin.sym} 1620 -800 0 1 {name=lm10_b lab=VDD}
T {matched to M9} 1640 -810 0 0 0.2 0.2 {}
