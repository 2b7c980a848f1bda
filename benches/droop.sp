droop: held output drift over 100 us, one copy holding 2.45 V and one holding 0.55 V
.include spice/tg.spice
.include spice/amp2.spice
.include spice/ladder.spice
.include spice/bias.spice
.include spice/hold.spice

* switching instants: every edge 1 ns, break before make with 10 ns where every changing switch is open
.param t_pre = 1u
.param t_level = 1.5u
.param t_unhook = 2u
.param t_sample = {t_unhook + 11n}
.param t_bottom = {t_sample + 1u}
.param t_top = {t_bottom + 100n}
.param t_release = {t_top + 11n}
.param t_flip = {t_release + 11n}
.param t_stop = {t_flip + 102u}

* switch enables, shared by both copies; the post script finds the flip on v(fa)
vpre pre_source 0 pwl(0 {vdd} {t_pre} {vdd} {t_pre + 1n} 0)
rpre pre_source pre 100
vpre_b pre_b_source 0 pwl(0 0 {t_pre} 0 {t_pre + 1n} {vdd})
rpre_b pre_b_source pre_b 100
vfa fa_source 0 pwl(0 {vdd} {t_unhook} {vdd} {t_unhook + 1n} 0 {t_flip} 0 {t_flip + 1n} {vdd})
rfa fa_source fa 100
vfa_b fa_b_source 0 pwl(0 0 {t_unhook} 0 {t_unhook + 1n} {vdd} {t_flip} {vdd} {t_flip + 1n} 0)
rfa_b fa_b_source fa_b 100
vfb fb_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
rfb fb_source fb 100
vfb_b fb_b_source 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
rfb_b fb_b_source fb_b 100
vsat sat_source 0 pwl(0 0 {t_sample} 0 {t_sample + 1n} {vdd} {t_top} {vdd} {t_top + 1n} 0)
rsat sat_source sat 100
vsat_b sat_b_source 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample + 1n} 0 {t_top} 0 {t_top + 1n} {vdd})
rsat_b sat_b_source sat_b 100
vsab sab_source 0 pwl(0 0 {t_sample} 0 {t_sample + 1n} {vdd} {t_bottom} {vdd} {t_bottom + 1n} 0)
rsab sab_source sab 100
vsab_b sab_b_source 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample + 1n} 0 {t_bottom} 0 {t_bottom + 1n} {vdd})
rsab_b sab_b_source sab_b 100
* capacitor b samples nothing here: its sampling switches stay open
vopen open 0 0
vopen_b open_b 0 {vdd}

* hi: 2.45 V, a high code
vsupply_hi vdd_hi 0 {vdd}
vreference_hi reference_hi 0 2.000
rreference_hi reference_hi vref_hi 10
xladder_hi vref_hi vcm_hi vcm_g_hi vs_hi_hi vs_lo_hi vlo_hi 0 ladder
xbias_hi ib_ota1_hi ib_ota2_hi ib_int_hi ib_buf_hi vdd_hi 0 bias
* unused bias outputs into diodes, so the operating point converges
xunused1_hi ib_ota1_hi ib_ota1_hi 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xunused2_hi ib_ota2_hi ib_ota2_hi 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xunused3_hi ib_int_hi ib_int_hi 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
vint_source_hi int_source_hi 0 pwl(0 1.5 {t_level} 1.5 {t_level + 1n} 2.45)
rint_hi int_source_hi vint_hi 1k
xhold_hi vint_hi vcm_hi vcm_g_hi vlo_hi vout_hi ib_buf_hi sat sat_b sab sab_b open open_b open open_b
+ fa fa_b fb fb_b pre pre_b vdd_hi 0 hold
cload_hi vout_hi 0 10p
rload_hi vout_hi 0 1meg

* lo: 0.55 V, a low code
vsupply_lo vdd_lo 0 {vdd}
vreference_lo reference_lo 0 2.000
rreference_lo reference_lo vref_lo 10
xladder_lo vref_lo vcm_lo vcm_g_lo vs_hi_lo vs_lo_lo vlo_lo 0 ladder
xbias_lo ib_ota1_lo ib_ota2_lo ib_int_lo ib_buf_lo vdd_lo 0 bias
xunused1_lo ib_ota1_lo ib_ota1_lo 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xunused2_lo ib_ota2_lo ib_ota2_lo 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xunused3_lo ib_int_lo ib_int_lo 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
vint_source_lo int_source_lo 0 pwl(0 1.5 {t_level} 1.5 {t_level + 1n} 0.55)
rint_lo int_source_lo vint_lo 1k
xhold_lo vint_lo vcm_lo vcm_g_lo vlo_lo vout_lo ib_buf_lo sat sat_b sab sab_b open open_b open open_b
+ fa fa_b fb fb_b pre pre_b vdd_lo 0 hold
cload_lo vout_lo 0 10p
rload_lo vout_lo 0 1meg

* 100 ns steps at most through the hold, so the 1 us samples interpolate between close points
.tran 1n {t_stop} 0 100n
.save v(vout_hi) v(vout_lo) v(fa) i(vsupply_hi) i(vsupply_lo)

.control
set noaskquit
set wr_singlescale
set wr_vecnames
run
wrdata droop.txt v(vout_hi) v(vout_lo) v(fa) i(vsupply_hi) i(vsupply_lo)
.endc
.end
