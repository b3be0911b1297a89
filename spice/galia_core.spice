* GALIA core

.subckt galia_core IN GATE RGATE RIN OUTP OUTN VGF VGS IBPA1 FAST FAST_B SLOW SLOW_B PD_B VDD VSS

* signal TIA and its replica, one cell for both
xtia IN GATE out VGF VGS FAST FAST_B SLOW SLOW_B PD_B VDD VSS galia_tia
xrep RIN RGATE rout VGF VGS FAST FAST_B SLOW SLOW_B PD_B VDD VSS galia_tia

* replica filter and the replica input load
xrcf rout ref RIN VSS galia_rcf

* first post-amplifier, reference on the positive input so OUTP rises for light
xpa1 ref out OUTP OUTN IBPA1 FAST_B VDD VSS pa1_tail galia_pa

.ends galia_core
