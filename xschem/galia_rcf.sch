v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica filter and replica input load} 0 -360 0 0 0.4 0.4 {}
C {ipin.sym} 0 -280 0 0 {name=p1 lab=A}
C {opin.sym} 0 -250 0 0 {name=p2 lab=Y}
C {iopin.sym} 0 -220 0 0 {name=p3 lab=RIN}
C {iopin.sym} 0 -190 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R1 w=0.5e-6 l=16.475e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=lr1_0 lab=A}
C {lab_pin.sym} 200 -170 0 0 {name=lr1_1 lab=R1_1}
C {sg13g2_pr/rppd.sym} 260 -200 0 0 {name=R1B w=0.5e-6 l=16.475e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -230 0 0 {name=lr1_2 lab=R1_1}
C {lab_pin.sym} 260 -170 0 0 {name=lr1_3 lab=R1_2}
C {sg13g2_pr/rppd.sym} 320 -200 0 0 {name=R1C w=0.5e-6 l=16.475e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -230 0 0 {name=lr1_4 lab=R1_2}
C {lab_pin.sym} 320 -170 0 0 {name=lr1_5 lab=R1_3}
C {sg13g2_pr/rppd.sym} 380 -200 0 0 {name=R1D w=0.5e-6 l=16.475e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 -230 0 0 {name=lr1_6 lab=R1_3}
C {lab_pin.sym} 380 -170 0 0 {name=lr1_7 lab=Y}
T {about 34 kOhm in four strips in series, as drawn; with C1 a 10 ns time constant that removes the replica noise and settles within the wake-up} 410 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -60 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -90 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 200 -30 0 0 {name=l4 lab=VSS}
T {about 296 fF} 230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 80 0 0 {name=C2 model=cap_cmim w=11.97e-6 l=11.97e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 50 0 0 {name=l5 lab=RIN}
C {lab_pin.sym} 200 110 0 0 {name=l6 lab=VSS}
T {matches the 217 fF photodiode so the replica loop has the TIA phase margin} 230 70 0 0 0.2 0.2 {}
