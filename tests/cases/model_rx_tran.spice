* Receiver model settled on a long pulse, with breakpoints every 0.2 ns
.model rxtest galia_rx
+ zt_fast=6.7k fn_fast=470meg q_fast=0.72 vt_fast=0.34 ith_fast=9.8u a1_fast=4.35 fp1_fast=714meg vp1_fast=0.64
+ a2_fast=4.35 fp2_fast=1.2g vp2_fast=0.78 vcm_fast=0.78
+ zt_slow=38k fn_slow=233meg q_slow=0.34 vt_slow=0.35 ith_slow=1.95u a1_slow=6.3 fp1_slow=270meg vp1_slow=0.78
+ a2_slow=5.65 fp2_slow=332meg vp2_slow=0.76 vcm_slow=0.76
vdd vdd 0 1.2
vfast fast 0 1.2
vturbo turbo 0 0
ven en 0 1.2
iin 0 in pwl(0 0 40n 0 40.2n 20u 70n 20u 70.2n 0)

* a file source that sets a breakpoint at each sample, disconnected
awobble %v([wobble]) wobblesource
.model wobblesource filesource (file="wobble.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
gwobble 0 in wobble 0 0

nrx in fast turbo en outp outn vdd 0 rxtest
.control
tran 0.2n 200n
let response = v(outp) - v(outn)
meas tran high find response at=69n
meas tran low find response at=190n
echo "high = $&high"
echo "low = $&low"
.endc
.end
