v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VGF, VGS and VGT generator} 0 -360 0 0 0.4 0.4 {}
C {ipin.sym} 0 -280 0 0 {name=p1 lab=IBVG}
C {opin.sym} 0 -250 0 0 {name=p2 lab=VGF}
C {opin.sym} 0 -220 0 0 {name=p3 lab=VGS}
C {opin.sym} 0 -205 0 0 {name=p7 lab=VGT}
C {ipin.sym} 0 -190 0 0 {name=p4 lab=PD_B}
C {iopin.sym} 0 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -130 0 0 {name=p6 lab=VSS}
T {bias input and sinks} 200 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=M1 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l1 lab=IBVG}
C {lab_pin.sym} 180 -240 0 0 {name=l2 lab=IBVG}
C {lab_pin.sym} 220 -210 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 -240 0 1 {name=l4 lab=VSS}
T {receives IBVG of 10 uA, long channel for mirror accuracy} 240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=M2 l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l5 lab=VGF}
C {lab_pin.sym} 180 -120 0 0 {name=l6 lab=IBVG}
C {lab_pin.sym} 220 -90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -120 0 1 {name=l8 lab=VSS}
T {FAST diode current of about 1 uA, falls into triode and rests VGF near VSS where the drop would go below it} 240 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M3 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=VGS}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=IBVG}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
T {SLOW diode current of about 0.9 uA, same role for VGS} 240 -10 0 0 0.2 0.2 {}
T {quarter-size replica of the TIA inverter} 900 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -240 0 0 {name=M4 l=0.2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -210 0 1 {name=l13 lab=VT}
C {lab_pin.sym} 880 -240 0 0 {name=l14 lab=VT}
C {lab_pin.sym} 920 -270 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 920 -240 0 1 {name=l16 lab=VDD}
T {a quarter of the TIA PMOS, same length, so VT tracks the TIA trip point} 940 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -120 0 0 {name=M5 l=0.4u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l17 lab=VT}
C {lab_pin.sym} 880 -120 0 0 {name=l18 lab=VT}
C {lab_pin.sym} 920 -90 0 1 {name=l19 lab=FT}
C {lab_pin.sym} 920 -120 0 1 {name=l20 lab=VSS}
T {a quarter of the TIA NMOS, same length} 940 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M6 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l21 lab=FT}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=PD_B}
C {lab_pin.sym} 920 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l24 lab=VSS}
T {a quarter of the TIA footer, cuts the replica current in power-down} 940 -10 0 0 0.2 0.2 {}
T {diodes matched to the feedback PMOS} 1600 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -240 0 0 {name=M7 l=0.5u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -210 0 1 {name=l25 lab=VGF}
C {lab_pin.sym} 1580 -240 0 0 {name=l26 lab=VGF}
C {lab_pin.sym} 1620 -270 0 1 {name=l27 lab=VT}
C {lab_pin.sym} 1620 -240 0 1 {name=l28 lab=VT}
T {four units of the FAST feedback PMOS, own n-well on VT like the TIA device on IN} 1640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -120 0 0 {name=M8 l=2u w=1.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -90 0 1 {name=l29 lab=VGS}
C {lab_pin.sym} 1580 -120 0 0 {name=l30 lab=VGS}
C {lab_pin.sym} 1620 -150 0 1 {name=l31 lab=VT}
C {lab_pin.sym} 1620 -120 0 1 {name=l32 lab=VT}
T {four units of the SLOW feedback PMOS} 1640 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l33 lab=VGF}
C {lab_pin.sym} 1600 30 0 0 {name=l34 lab=VSS}
T {holds VGF against the gate charge of the TIA and replica feedback PMOS} 1630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 140 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 110 0 0 {name=l35 lab=VGS}
C {lab_pin.sym} 1600 170 0 0 {name=l36 lab=VSS}
T {holds VGS likewise} 1630 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M9 l=2u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=lm9_d lab=VGT}
C {lab_pin.sym} 180 120 0 0 {name=lm9_g lab=IBVG}
C {lab_pin.sym} 220 150 0 1 {name=lm9_s lab=VSS}
C {lab_pin.sym} 220 120 0 1 {name=lm9_b lab=VSS}
T {TURBO diode current, twice the FAST one for twice the width, so VGT sits at VGF} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -360 0 0 {name=M10 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -390 0 1 {name=lm10_d lab=VT}
C {lab_pin.sym} 1580 -360 0 0 {name=lm10_g lab=VGT}
C {lab_pin.sym} 1620 -330 0 1 {name=lm10_s lab=VGT}
C {lab_pin.sym} 1620 -360 0 1 {name=lm10_b lab=VT}
T {four units of the TURBO feedback PMOS} 1640 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 280 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 250 0 0 {name=lc3_a lab=VGT}
C {lab_pin.sym} 1600 310 0 0 {name=lc3_b lab=VSS}
T {holds VGT likewise} 1630 270 0 0 0.2 0.2 {}
