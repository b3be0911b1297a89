* Wiring budgets of the drawn core as loads on its nets, for the schematic
* run before the core is drawn (GALIA architecture, Core layout): 15 fF on
* each inverter output, 10 fF on each TIA input and gate, 1 fF of that
* coupled from input and gate to the output, 15 fF on REF and 10 fF on each
* PA1 output; the replica loop is closed here, so its input and gate are one

* TIA
cbudgetout xrx.xcore.out 0 14f
cbudgetin in 0 4.5f
cbudgetgate gate 0 4.5f
cbudgetinout in xrx.xcore.out 0.5f
cbudgetgateout gate xrx.xcore.out 0.5f

* replica and its filter
cbudgetrout xrx.xcore.rout 0 14f
cbudgetrin replica 0 9f
cbudgetrinout replica xrx.xcore.rout 1f
cbudgetref xrx.xcore.ref 0 15f

* PA1 outputs, beyond the wire loads between the blocks
cbudgetoutp xrx.outp1 0 10f
cbudgetoutn xrx.outn1 0 10f
