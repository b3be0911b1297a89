* GALIA TIA loop gain with Tian's probe between IN and GATE

.include spice/photodiode.spice
.include spice/galia_rx.spice

* supplies and inputs, powered up
.include bench/inputs.inc
vpdsource pdsource 0 0

* photodiode carrying idc
xpd vbench in signal galia_photodiode
vsignal signal 0 {idc*1e6}

* probe, voltage run then current run
.param vac=1 iac=0
vprobe gate in dc 0 ac {vac}
iprobe 0 in dc 0 ac {iac}

* wiring budgets of the drawn core, on the schematic core alone
.param budget=0
.param budget_loads={budget}
.if (budget_loads == 1)
.include bench/budget.inc
.endif

* receiver with the replica loop closed
xrx in gate replica replica dout range turbo pd trim3 trim2 trim1 trim0 vdd 0 galia_rx_open
xload doutload dout vbench 0 sg13g2_buf_1
cload dout 0 20f

.control
ac dec 20 10k 1t
let loop_x = v(in)
let loop_y = v(gate)
write tian_v.raw loop_x loop_y
alterparam vac=0
alterparam iac=1
reset
ac dec 20 10k 1t
let loop_i = i(vprobe)
let tia_out = v(xrx.xcore.out)
write tian_i.raw loop_i tia_out
.endc
.end
