* extracted core excerpt with an element that the merge step does not know
.subckt core IN OUT VSS
X0 OUT IN VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.3u pre_layout=1
D0 VSS OUT dantenna l=0.78u w=0.78u
.ends
