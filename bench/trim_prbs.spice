* GALIA receiver on PRBS7 with the searched trim code

.include spice/photodiode.spice
.include spice/galia_rx.spice
.if (turbo == 1)
.include spice/prbs7_turbo.spice
.elseif (fast == 1)
.include spice/prbs7_fast.spice
.else
.include spice/prbs7_slow.spice
.endif

* supplies and inputs; PD held low and a DC test current while searching,
* else PD released at release_ns and the pattern scaled to ipp
.include bench/inputs.inc
.include spice/prbs7_times.spice
vpdsource pdsource 0 pwl(0 {vdd*(1-searching)} {release_ns*1n - 100p} {vdd*(1-searching)} {release_ns*1n} 0)
xpd vbench in signal galia_photodiode
bsignal signal 0 v={(1-searching)*ipp*1e6}*v(pattern) + {searching*test_ua}

* receiver with its output load
xrx in dout range turbo pd trim3 trim2 trim1 trim0 vdd 0 galia_rx
xload doutload dout vbench 0 sg13g2_buf_1
cload dout 0 20f

.include bench/trim_search.inc

* KLU solves these transients about a quarter faster than the default
* solver, to every printed digit of their figures (GALIA design failures,
* Benches); it stays out of .noise, which it breaks.
.options method=gear klu
* The maximum step is a twentieth of a UI unless a run sets another; fifty
* gave the same errors, wake-up, power and eye (GALIA design failures,
* Benches).
.param steps_per_ui=20
.csparam steps={steps_per_ui}
.csparam ui_ns={ui_ns}
.csparam release_ns={release_ns}
.csparam stop_ns={stop_ns}
.control
let step = ui_ns * 1e-9 / steps
let finish = stop_ns * 1e-9 + 30e-9
tran $&step $&finish

* measure in the transient's own plot
let window_start = release_ns * 1e-9 + 300e-9
let window_stop = stop_ns * 1e-9
let tia_out = v(xrx.xopen.xcore.out)
let tia_ref = v(xrx.xopen.xcore.ref)
write prbs.raw v(dout) tia_out tia_ref
meas tran supply_current avg i(vdd) from=$&window_start to=$&window_stop
let power_mw = -supply_current * $corner_vdd * 1000
print power_mw
.endc
.end
