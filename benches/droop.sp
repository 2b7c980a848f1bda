droop: held output drift over 100 us, one copy holding 2.45 V and one holding 0.55 V, word and null in series
.include spice/tg.spice
.include spice/amp2.spice
.include spice/ladder.spice
.include spice/bias.spice
.include spice/hold.spice

* switching instants: every edge 1 ns, break before make with 10 ns where every changing switch is open;
* null capacitor 1 samples 1.5 V, word capacitor 1 the held level, each vcm side opening 100 ns before its vint side
.param t_null = 1u
.param t_null_bottom = {t_null + 1u}
.param t_null_top = {t_null_bottom + 100n}
.param t_level = {t_null_top + 100n}
.param t_word = {t_level + 100n}
.param t_word_bottom = {t_word + 1u}
.param t_word_top = {t_word_bottom + 100n}
.param t_release = {t_word_top + 11n}
.param t_flip = {t_release + 11n}
.param t_stop = {t_flip + 102u}

* switch enables, shared by both copies; the post script finds the flip on v(fw1)
vpr pr_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
rpr pr_source pr 100
vfw0 fw0_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
rfw0 fw0_source fw0 100
vfw0_b fw0_b_source 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
rfw0_b fw0_b_source fw0_b 100
vfn0 fn0_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
rfn0 fn0_source fn0 100
vfn0_b fn0_b_source 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
rfn0_b fn0_b_source fn0_b 100
vfw1 fw1_source 0 pwl(0 0 {t_flip} 0 {t_flip + 1n} {vdd})
rfw1 fw1_source fw1 100
vfw1_b fw1_b_source 0 pwl(0 {vdd} {t_flip} {vdd} {t_flip + 1n} 0)
rfw1_b fw1_b_source fw1_b 100
vfn1 fn1_source 0 pwl(0 0 {t_flip} 0 {t_flip + 1n} {vdd})
rfn1 fn1_source fn1 100
vfn1_b fn1_b_source 0 pwl(0 {vdd} {t_flip} {vdd} {t_flip + 1n} 0)
rfn1_b fn1_b_source fn1_b 100
vnt1 nt1_source 0 pwl(0 0 {t_null} 0 {t_null + 1n} {vdd} {t_null_top} {vdd} {t_null_top + 1n} 0)
rnt1 nt1_source nt1 100
vnt1_b nt1_b_source 0 pwl(0 {vdd} {t_null} {vdd} {t_null + 1n} 0 {t_null_top} 0 {t_null_top + 1n} {vdd})
rnt1_b nt1_b_source nt1_b 100
vnb1 nb1_source 0 pwl(0 0 {t_null} 0 {t_null + 1n} {vdd} {t_null_bottom} {vdd} {t_null_bottom + 1n} 0)
rnb1 nb1_source nb1 100
vwt1 wt1_source 0 pwl(0 0 {t_word} 0 {t_word + 1n} {vdd} {t_word_top} {vdd} {t_word_top + 1n} 0)
rwt1 wt1_source wt1 100
vwt1_b wt1_b_source 0 pwl(0 {vdd} {t_word} {vdd} {t_word + 1n} 0 {t_word_top} 0 {t_word_top + 1n} {vdd})
rwt1_b wt1_b_source wt1_b 100
vwb1 wb1_source 0 pwl(0 0 {t_word} 0 {t_word + 1n} {vdd} {t_word_bottom} {vdd} {t_word_bottom + 1n} 0)
rwb1 wb1_source wb1 100
* capacitors 0 sample nothing here: their sampling switches stay open
vopen open 0 0
vopen_b open_b 0 {vdd}

* hi: 2.45 V, a high code; supplies and reference ramp up from zero, where the operating point is trivial
vsupply_hi vdd_hi 0 pwl(0 0 0.1u 0 0.5u {vdd})
vreference_hi reference_hi 0 pwl(0 0 0.1u 0 0.5u 2.0)
rreference_hi reference_hi vref_hi 10
xladder_hi vref_hi vcm_hi vcm_h_hi vcm_g_hi vs_hi_hi vs_lo_hi 0 ladder
xbias_hi ib_ota1_hi ib_ota2_hi ib_int_hi ib_buf_hi vdd_hi 0 bias
* unused bias outputs into diodes, so the operating point converges
xunused1_hi ib_ota1_hi ib_ota1_hi 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xunused2_hi ib_ota2_hi ib_ota2_hi 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xunused3_hi ib_int_hi ib_int_hi 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
vint_source_hi int_source_hi 0 pwl(0 1.5 {t_level} 1.5 {t_level + 1n} 2.45)
rint_hi int_source_hi vint_hi 1k
xhold_hi vint_hi vcm_hi vcm_h_hi vref_hi vout_hi ib_buf_hi
+ open open_b open open_b wt1 wt1_b wb1 wb1_b open open_b open open_b nt1 nt1_b nb1 nb1_b
+ fw0 fw0_b fw1 fw1_b fn0 fn0_b fn1 fn1_b pr vdd_hi 0 hold
cload_hi vout_hi 0 10p
rload_hi vout_hi 0 1meg

* lo: 0.55 V, a low code
vsupply_lo vdd_lo 0 pwl(0 0 0.1u 0 0.5u {vdd})
vreference_lo reference_lo 0 pwl(0 0 0.1u 0 0.5u 2.0)
rreference_lo reference_lo vref_lo 10
xladder_lo vref_lo vcm_lo vcm_h_lo vcm_g_lo vs_hi_lo vs_lo_lo 0 ladder
xbias_lo ib_ota1_lo ib_ota2_lo ib_int_lo ib_buf_lo vdd_lo 0 bias
xunused1_lo ib_ota1_lo ib_ota1_lo 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xunused2_lo ib_ota2_lo ib_ota2_lo 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xunused3_lo ib_int_lo ib_int_lo 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
vint_source_lo int_source_lo 0 pwl(0 1.5 {t_level} 1.5 {t_level + 1n} 0.55)
rint_lo int_source_lo vint_lo 1k
xhold_lo vint_lo vcm_lo vcm_h_lo vref_lo vout_lo ib_buf_lo
+ open open_b open open_b wt1 wt1_b wb1 wb1_b open open_b open open_b nt1 nt1_b nb1 nb1_b
+ fw0 fw0_b fw1 fw1_b fn0 fn0_b fn1 fn1_b pr vdd_lo 0 hold
cload_lo vout_lo 0 10p
rload_lo vout_lo 0 1meg

* 10 ns steps at most: the 1 us samples interpolate between close points, and at ff_cold 110 C a
* 100 ns limit let a 4 ns step land on the high copy's output as it slewed past its level after
* the flip, where the transient stopped with its timestep too small (notes/droop-flip-timestep.md)
.tran 1n {t_stop} 0 10n
.save v(vout_hi) v(vout_lo) v(fw1) i(vsupply_hi) i(vsupply_lo)

.control
set noaskquit
set wr_singlescale
set wr_vecnames
run
wrdata droop.txt v(vout_hi) v(vout_lo) v(fw1) i(vsupply_hi) i(vsupply_lo)
.endc
.end
