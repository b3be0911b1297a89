v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Range and power-down decode} 0 -320 0 0 0.4 0.4 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=PD}
C {ipin.sym} 0 -210 0 0 {name=p2 lab=RANGE}
C {opin.sym} 0 -180 0 0 {name=p3 lab=PD_B}
C {opin.sym} 0 -150 0 0 {name=p4 lab=FAST}
C {opin.sym} 0 -120 0 0 {name=p5 lab=FAST_B}
C {opin.sym} 0 -90 0 0 {name=p6 lab=SLOW}
C {opin.sym} 0 -60 0 0 {name=p7 lab=SLOW_B}
C {opin.sym} 0 -30 0 0 {name=p8 lab=DOUT_EN}
C {iopin.sym} 0 0 0 0 {name=p9 lab=VDD}
C {iopin.sym} 0 30 0 0 {name=p10 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -240 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 160 -240 0 0 {name=l1 lab=PD}
C {lab_pin.sym} 240 -240 0 1 {name=l2 lab=PD_B}
T {drive 1, about 0.2 pF of footer and switch gates settles in a few ns of the 300 ns wake-up} 260 -250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -160 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 160 -160 0 0 {name=l3 lab=RANGE}
C {lab_pin.sym} 240 -160 0 1 {name=l4 lab=RANGE_B}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 420 -120 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 -140 0 0 {name=l5 lab=RANGE_B}
C {lab_pin.sym} 360 -100 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 480 -120 0 1 {name=l7 lab=FAST}
T {FAST only while powered up, drive 1 for a few switch gates} 440 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 -120 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 600 -120 0 0 {name=l8 lab=FAST}
C {lab_pin.sym} 680 -120 0 1 {name=l9 lab=FAST_B}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 420 0 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 -20 0 0 {name=l10 lab=RANGE}
C {lab_pin.sym} 360 20 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 480 0 0 1 {name=l12 lab=SLOW}
T {SLOW only while powered up, drive 1 for a few switch gates} 440 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 0 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 600 0 0 0 {name=l13 lab=SLOW}
C {lab_pin.sym} 680 0 0 1 {name=l14 lab=SLOW_B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 80 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 160 80 0 0 {name=l15 lab=PD}
C {lab_pin.sym} 240 80 0 1 {name=l16 lab=DOUT_EN}
T {own inverter so the output gate loads no bias line, drive 1} 260 70 0 0 0.2 0.2 {}
