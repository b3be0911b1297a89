* GALIA trimmed thresholds

.include spice/photodiode.spice
.include spice/galia_rx.spice

* supplies and inputs, powered up, searched in FAST
.param fast=1
.include bench/inputs.inc
vpdsource pdsource 0 0

* photodiode carrying the test current while searching, else a DC current in uA
xpd vbench in signal galia_photodiode
vsignal signal 0 {searching*test_ua}

* receiver with its output load
xrx in dout range turbo pd trim3 trim2 trim1 trim0 vdd 0 galia_rx
xload doutload dout vbench 0 sg13g2_buf_1
cload dout 0 20f

.include bench/trim_search.inc

* The threshold is where DOUT changes state, so PA1's and PA2's offsets count
* as they do in the search. Where the TIA output crosses the reference, as
* the levels bench measures it, is printed beside it.
.control
* FAST threshold at the corner's temperature and supply
dc vsignal 0 20 0.02
let half = $corner_vdd / 2
meas dc fast_switch when v(dout)=half
let crossing = v(xrx.xopen.xcore.out) - v(xrx.xopen.xcore.ref)
meas dc fast_crossing when crossing=0
let tail = v(xrx.xopen.xcore.pa1_tail)
let tail_0u = tail[0] * 1000
let tail_thr = tail[500] * 1000

* keep the figures, since the next sweep starts a new plot
set fast_ua = "$&fast_switch"
set fast_out_ua = "$&fast_crossing"
set tail_0u_mv = "$&tail_0u"
set tail_thr_mv = "$&tail_thr"

* SLOW threshold with the same code
alterparam fast = 0
reset
dc vsignal 0 4 0.004
let half = $corner_vdd / 2
meas dc slow_switch when v(dout)=half
let crossing = v(xrx.xopen.xcore.out) - v(xrx.xopen.xcore.ref)
meas dc slow_crossing when crossing=0
set slow_ua = "$&slow_switch"
set slow_out_ua = "$&slow_crossing"

* TURBO threshold with the same code
alterparam turbo = 1
reset
dc vsignal 0 40 0.04
let half = $corner_vdd / 2
meas dc turbo_switch when v(dout)=half
let crossing = v(xrx.xopen.xcore.out) - v(xrx.xopen.xcore.ref)
meas dc turbo_crossing when crossing=0

* report
echo "fast_ua = $fast_ua"
echo "fast_out_ua = $fast_out_ua"
echo "slow_ua = $slow_ua"
echo "slow_out_ua = $slow_out_ua"
echo "turbo_ua = $&turbo_switch"
echo "turbo_out_ua = $&turbo_crossing"
echo "tail_0u_mv = $tail_0u_mv"
echo "tail_thr_mv = $tail_thr_mv"
.endc
.end
