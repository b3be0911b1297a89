* extracted core excerpt with parallel copies
.subckt core IN OUT GATE BIAS VDD VSS
X0 OUT GATE VSS VSS sg13_lv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.3u pre_layout=1
X1 VSS GATE OUT VSS sg13_lv_nmos ad=0.6p pd=3u as=0.2p ps=1u w=2u l=0.3u pre_layout=1
X2 OUT GATE VSS VSS sg13_lv_nmos ad=0.3p pd=1.5u as=0.7p ps=3.5u
+ w=2u l=0.3u pre_layout=1
X3 IN GATE VSS VSS sg13_lv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.3u pre_layout=1
X4 OUT GATE VSS VSS sg13_lv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.4u pre_layout=1
X5 OUT IN VSS VSS sg13_lv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.3u pre_layout=1
X6 OUT GATE VDD VDD sg13_lv_pmos ad=1p pd=5u as=1.2p ps=6u w=5u l=0.2u pre_layout=1
X7 OUT GATE VDD VDD sg13_lv_pmos ad=1.4p pd=7u as=1.6p ps=8u w=5u l=0.2u pre_layout=1
X8 VSS VSS VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0 ps=0 w=3u l=0.13u pre_layout=1
X9 VDD VDD VDD VDD sg13_lv_pmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=0.2u pre_layout=1
X10 OUT VSS VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=1
X11 VDD VSS VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=1
X12 IN BIAS OUT VSS sg13_lv_nmos w=1u l=0.13u ng=2 pre_layout=1
X13 OUT BIAS IN VSS sg13_lv_nmos w=1u l=0.13u ng=2 pre_layout=1
X14 IN BIAS OUT VSS sg13_lv_nmos w=1u l=0.13u ng=2 pre_layout=1
X15 IN OUT VSS rppd l=17u w=0.5u
C0 IN OUT 1.2e-15
.ends
