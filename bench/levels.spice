* GALIA TIA, replica and PA1 levels

.include spice/photodiode.spice
.include spice/galia_rx.spice

* supplies and inputs, powered up
.include bench/inputs.inc
vpdsource pdsource 0 0

* photodiode carrying a DC current set in uA
xpd vbench in signal galia_photodiode
vsignal signal 0 0

* receiver with its output load
xrx in dout range turbo pd trim3 trim2 trim1 trim0 vdd 0 galia_rx
xload doutload dout vbench 0 sg13g2_buf_1
cload dout 0 20f

.csparam fast={fast}
.csparam turbo_range={turbo}
.control
* sweep the photocurrent in 1 uA steps, each point starting from the last
dc vsignal 0 200 1
let threshold = 2 + 8 * fast + (18 - 8 * fast) * turbo_range
let twice = 2 * threshold
let tia_in = v(in)
let tia_out = v(xrx.xopen.xcore.out)
let replica_out = v(xrx.xopen.xcore.rout)
let reference = v(xrx.xopen.xcore.ref)
let tail = v(xrx.xopen.xcore.pa1_tail)

* levels at 0, the threshold, twice the threshold and 200 uA
let in_0u_mv = tia_in[0] * 1000
let in_200u_mv = tia_in[200] * 1000
let out_0u_mv = tia_out[0] * 1000
let out_thr_mv = tia_out[threshold] * 1000
let out_2thr_mv = tia_out[twice] * 1000
let out_200u_mv = tia_out[200] * 1000
let rout_mv = replica_out[0] * 1000
let ref_mv = reference[0] * 1000
let tail_0u_mv = tail[0] * 1000
let tail_thr_mv = tail[threshold] * 1000
let tail_200u_mv = tail[200] * 1000

* reference against the middle of the eye at the minimum input
let eye_offset_mv = ref_mv - (out_0u_mv + out_2thr_mv) / 2

* input current at which the TIA output crosses the reference
let crossing = tia_out - reference
meas dc crossing_current when crossing=0
let crossing_ua = crossing_current

* report
echo "in_0u_mv = $&in_0u_mv"
echo "in_200u_mv = $&in_200u_mv"
echo "out_0u_mv = $&out_0u_mv"
echo "out_thr_mv = $&out_thr_mv"
echo "out_2thr_mv = $&out_2thr_mv"
echo "out_200u_mv = $&out_200u_mv"
echo "rout_mv = $&rout_mv"
echo "ref_mv = $&ref_mv"
echo "tail_0u_mv = $&tail_0u_mv"
echo "tail_thr_mv = $&tail_thr_mv"
echo "tail_200u_mv = $&tail_200u_mv"
echo "eye_offset_mv = $&eye_offset_mv"
echo "crossing_ua = $&crossing_ua"
.endc
.end
