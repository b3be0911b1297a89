* GALIA core

.subckt galia_core IN GATE RGATE RIN OUTP OUTN VGF VGS VGT IBPA1 FT FT_B SLOW SLOW_B TURB TURB_B PD_B VDD VSS

* signal TIA and its replica, one cell for both
xtia IN GATE out VGF VGS VGT FT FT_B SLOW SLOW_B TURB PD_B VDD VSS galia_tia
xrep RIN RGATE rout VGF VGS VGT FT FT_B SLOW SLOW_B TURB PD_B VDD VSS galia_tia

* replica filter and the replica input load
xrcf rout ref RIN VSS galia_rcf

* first post-amplifier, reference on the positive input so OUTP rises for light
xpa1 ref out OUTP OUTN IBPA1 FT_B TURB_B VDD VSS pa1_tail galia_pa

.ends galia_core
