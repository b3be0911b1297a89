* Receiver model with round parameters
.model rxtest galia_rx
+ zt_fast=1k fn_fast=100meg q_fast=0.8 vt_fast=0.5 ith_fast=5u a1_fast=2 fp1_fast=100g vp1_fast=0.5
+ a2_fast=2 fp2_fast=100g vp2_fast=0.3 vcm_fast=0.6
+ zt_slow=10k fn_slow=20meg q_slow=0.6 vt_slow=0.5 ith_slow=1u a1_slow=1 fp1_slow=100g vp1_slow=0.5
+ a2_slow=1 fp2_slow=100g vp2_slow=0.3 vcm_slow=0.6
+ zt_turbo=500 fn_turbo=300meg q_turbo=0.7 vt_turbo=0.5 ith_turbo=10u a1_turbo=3 fp1_turbo=1000g vp1_turbo=0.5
+ a2_turbo=1 fp2_turbo=1000g vp2_turbo=0.4 vcm_turbo=0.7
vdd vdd 0 1.2
vfast fast 0 1.2
vturbo turbo 0 0
ven en 0 1.2
iin 0 in dc 5u ac 1
nrx in fast turbo en outp outn vdd 0 rxtest
.control
ac dec 40 1meg 10g
let response = v(outp) - v(outn)
write model_fast.raw response
dc iin -1m 1m 1u
let response = v(outp) - v(outn)
write model_dc.raw response
alter vfast dc=0
alter iin dc=1u
ac dec 40 1meg 10g
let response = v(outp) - v(outn)
write model_slow.raw response
alter ven dc=0
op
let disabled = v(outp) - v(outn)
let level = (v(outp) + v(outn)) / 2
echo "disabled = $&disabled"
echo "level = $&level"

* TURBO over SLOW, then over FAST, then its threshold and its disabled output
alter ven dc=1.2
alter vturbo dc=1.2
alter iin dc=10u
ac dec 40 1meg 10g
let response = v(outp) - v(outn)
write model_turbo_slow.raw response
alter vfast dc=1.2
ac dec 40 1meg 10g
let response = v(outp) - v(outn)
write model_turbo_fast.raw response
dc iin 0 40u 0.1u
let response = v(outp) - v(outn)
write model_turbo_dc.raw response
alter ven dc=0
op
let disabled = v(outp) - v(outn)
let level = (v(outp) + v(outn)) / 2
echo "turbo_disabled = $&disabled"
echo "turbo_level = $&level"
.endc
.end
