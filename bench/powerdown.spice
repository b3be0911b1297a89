* GALIA supply current in power-down

.include spice/photodiode.spice
.include spice/galia_rx.spice

* supplies and inputs, PD asserted in the FAST range
.param fast=1
.include bench/inputs.inc
vpdsource pdsource 0 {vdd}

* photodiode dark
xpd vbench in signal galia_photodiode
vsignal signal 0 0

* receiver
xrx in dout range turbo pd trim3 trim2 trim1 trim0 vdd 0 galia_rx
xload doutload dout vbench 0 sg13g2_buf_1
cload dout 0 20f

.control
* take the idle current from a transient, since a failed operating point would hide in one
tran 1n 2u
meas tran supply_current avg i(vdd) from=1.5u to=2u
let idd_ua = -supply_current * 1e6
print idd_ua
.endc
.end
