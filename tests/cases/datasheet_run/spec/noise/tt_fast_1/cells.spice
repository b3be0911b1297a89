* The cells of bench noise
* galia_core, extracted by the project
* galia_core
.subckt galia_core IN GATE RGATE RIN OUTP OUTN VGF VGS IBPA1 FAST FAST_B SLOW SLOW_B PD_B VDD VSS
.ends galia_core
