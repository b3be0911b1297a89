* GALIA input-referred noise at the threshold current

.include spice/photodiode.spice
.include spice/galia_rx.spice

* supplies and inputs, powered up
.include bench/inputs.inc
vpdsource pdsource 0 0

* photodiode dark, input current from a source at IN
xpd vbench in signal galia_photodiode
vsignal signal 0 0
iinput vbench in dc 0 ac 1

* receiver
xrx in dout range turbo pd trim3 trim2 trim1 trim0 vdd 0 galia_rx
xload doutload dout vbench 0 sg13g2_buf_1
cload dout 0 20f

.control
* find the input current that puts the TIA output on the threshold
dc iinput 0 40u 0.05u
let difference = v(xrx.xopen.xcore.out) - v(xrx.xopen.xcore.ref)
meas dc threshold when difference=0
let threshold_ua = threshold * 1e6
print threshold_ua

* noise to the PA2 output at that current
alter iinput dc=$&threshold
noise v(xrx.xopen.outp2, xrx.xopen.outn2) iinput dec 20 1k 20g
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
