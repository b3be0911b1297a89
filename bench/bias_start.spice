GALIA bias start-up

* release PD at 20 ns, or ramp the supply over ramp_us with PD low
.param pd_high = {ramp_us > 0 ? 0 : vdd}
.param t_release = {ramp_us > 0 ? ramp_us*1u : 20n}
.param t_ramp = {max(ramp_us, 1e-3)*1u}

* supply and control sources
vsup vdd 0 pwl(0 {ramp_us > 0 ? 0 : vdd} {t_ramp} {vdd})
vss vss 0 0
vpd pd_src 0 pwl(0 {pd_high} 20n {pd_high} 20.2n 0)
vrange range_src 0 pwl(0 {ramp_us > 0 ? 0 : vdd} {t_ramp} {vdd})
xbpd pd pd_src vdd vss sg13g2_buf_1
xbrange range range_src vdd vss sg13g2_buf_1
vturbo turbo_src 0 0
xbturbo turbo turbo_src vdd vss sg13g2_buf_1

* trim code, 8 unless a row sets another; its bits follow the supply
.param trim=8
vtrim3 trim3_src 0 pwl(0 {ramp_us > 0 ? 0 : vdd*floor(trim/8)} {t_ramp} {vdd*floor(trim/8)})
vtrim2 trim2_src 0 pwl(0 {ramp_us > 0 ? 0 : vdd*(floor(trim/4)-2*floor(trim/8))} {t_ramp} {vdd*(floor(trim/4)-2*floor(trim/8))})
vtrim1 trim1_src 0 pwl(0 {ramp_us > 0 ? 0 : vdd*(floor(trim/2)-2*floor(trim/4))} {t_ramp} {vdd*(floor(trim/2)-2*floor(trim/4))})
vtrim0 trim0_src 0 pwl(0 {ramp_us > 0 ? 0 : vdd*(trim-2*floor(trim/2))} {t_ramp} {vdd*(trim-2*floor(trim/2))})
xbtrim3 trim3 trim3_src vdd vss sg13g2_buf_1
xbtrim2 trim2 trim2_src vdd vss sg13g2_buf_1
xbtrim1 trim1 trim1_src vdd vss sg13g2_buf_1
xbtrim0 trim0 trim0_src vdd vss sg13g2_buf_1

* control, bias and VGF/VGS generator
xctrl pd range turbo trim3 trim2 trim1 trim0 pd_b ft ft_b slow slow_b turb turb_b dout_en tr3 tr2 tr1 tr0 vdd vss galia_ctrl
xbias pd pd_b ft ft_b turb turb_b tr3 tr2 tr1 tr0 ibvg irep ibpa1 ibpa2 ibbuf vdd vss galia_bias
vmvg ibvg ibvg_load 0
xvgen ibvg_load vgf vgs vgt pd_b vdd vss galia_vgen

* threshold current into a replica input held at 0.55 V
vamm irep rin 0
vrin rin vss 0.55

* post-amplifier and buffer tail diodes
vmpa1 ibpa1 pa1_load 0
vmpa2 ibpa2 pa2_load 0
vmbuf ibbuf buf_load 0
xlpa1 pa1_load pa1_load vss vss sg13_lv_nmos w=2u l=1u ng=1
xlpa2 pa2_load pa2_load vss vss sg13_lv_nmos w=2u l=1u ng=1
xlbuf buf_load buf_load vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* carry the release time into the control section as a node voltage in ns
vrelease release_ns 0 {t_release*1e9}

.options method=gear reltol=1e-4

* start a supply ramp from every node at 0 V, as the chip does, since the
* operating point at zero supply does not converge at ss_cold
.if (ramp_us > 0)
.tran 0.5n {t_release + 1u} uic
.else
.tran 0.5n {t_release + 1u}
.endif

.control
run

* take the final IREP from the last point
let irep = i(vamm)
let count = length(irep)
let final = irep[count - 1]
let release = v(release_ns)[0]
let irep_ua = final * 1e6

* find the last sample outside the 5% band
if abs(final) < 1e-7
  let settle_ns = time[count - 1] * 1e9 - release
else
  let outside = abs(irep / final - 1) gt 0.05
  let index = vector(count)
  let last = vecmax(outside * index)
  let settle_ns = time[last + 1] * 1e9 - release
end

* count a band reached before the ramp ended as settled at its end
if settle_ns < 0
  let settle_ns = 0
end

print settle_ns
print irep_ua
.endc

.end
