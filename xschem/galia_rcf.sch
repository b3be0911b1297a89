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
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R1 w=0.5e-6 l=65.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l1 lab=A}
C {lab_pin.sym} 200 -170 0 0 {name=l2 lab=Y}
T {about 34 kOhm, with C1 a 10 ns time constant that removes the replica noise and settles within the wake-up} 230 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -60 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -90 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 200 -30 0 0 {name=l4 lab=VSS}
T {about 296 fF} 230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 80 0 0 {name=C2 model=cap_cmim w=11.97e-6 l=11.97e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 50 0 0 {name=l5 lab=RIN}
C {lab_pin.sym} 200 110 0 0 {name=l6 lab=VSS}
T {matches the 217 fF photodiode so the replica loop has the TIA phase margin} 230 70 0 0 0.2 0.2 {}
