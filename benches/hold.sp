* hold: the hold at frame speed after the real integrator, nulls and words in turn, one null far from vcm
.include spice/tg.spice
.include spice/tg_dummy.spice
.include spice/lvlshift.spice
.include spice/driver.spice
.include spice/amp2.spice
.include spice/bias.spice
.include spice/ladder.spice
.include spice/integrator.spice
.include spice/hold.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and reference ramp up from zero, where the operating point is trivial
vdd vdd 0 pwl(0 0 0.1u 0 0.5u {vdd})
vddl vddl 0 pwl(0 0 0.1u 0 0.5u {vddl})
vref vref_s 0 pwl(0 0 0.1u 0 0.5u 2.0)
rref vref_s vref 10
cref vref 0 100p

* references and bias; unused bias outputs into diodes
xladder vref vcm vcm_h vcm_g vs_hi vs_lo 0 ladder
xbias ib_ota1 ib_ota2 ib_int ib_buf vdd 0 bias
xunused1 ib_ota1 ib_ota1 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xunused2 ib_ota2 ib_ota2 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* integrator: cy always in the feedback, never dumped; a charge step through cin sets vint - vcm
* to -step/4 in each frame, and the unity phase empties cy again
vi i 0 pwl(0 0 0.1u 0 0.5u {vdd})
vi_b i_b 0 0
vd d 0 0
vd_b d_b 0 pwl(0 0 0.1u 0 0.5u {vdd})
xint s vcm_g vcm_g vint vcm ib_int i i_b d d_b ir ir_b vdd 0 integrator
vstep step_s 0 pwl(0 0 1.62u 0 1.621u 0.12 2.02u 0.12 2.021u 0
+ 2.12u 0 2.121u 4.12 2.52u 4.12 2.521u 0
+ 2.62u 0 2.621u -3.8722 3.02u -3.8722 3.021u 0
+ 3.12u 0 3.121u 0.12 3.52u 0.12 3.521u 0
+ 3.62u 0 3.621u 3.6 4.02u 3.6 4.021u 0
+ 4.12u 0 4.121u 4.4 4.52u 4.4 4.521u 0
+ 4.62u 0 4.621u 2.4 5.02u 2.4 5.021u 0
+ 5.12u 0 5.121u 1.8 5.52u 1.8 5.521u 0
+ 5.62u 0 5.621u -2.0 6.02u -2.0 6.021u 0
+ 6.12u 0 6.121u -1.8 6.52u -1.8 6.521u 0)
rstep step_s step 1k
xcin step s cap_cmim w=36.5u l=36.5u

xhold vint vcm vcm_h vref vout ib_buf
+ wt0 wt0_b wb0 wb0_b wt1 wt1_b wb1 wb1_b nt0 nt0_b nb0 nb0_b nt1 nt1_b nb1 nb1_b
+ fw0 fw0_b fw1 fw1_b fn0 fn0_b fn1 fn1_b pr vdd 0 hold

* regulator input
creg vout 0 10p
rreg vout 0 1meg

* switch controls: vector, kit buffers, level shifters and drivers as in the DAC
astim [ir_d wt0_d wb0_d wt1_d wb1_d nt0_d nb0_d nt1_d nb1_d fw0_d fw1_d fn0_d fn1_d pr_d] stimulus
.model stimulus d_source(input_file="$ROOT/benches/hold.vec")
abridge [ir_d wt0_d wb0_d wt1_d wb1_d nt0_d nb0_d nt1_d nb1_d fw0_d fw1_d fn0_d fn1_d pr_d]
+ [ir_a wt0_a wb0_a wt1_a wb1_a nt0_a nb0_a nt1_a nb1_a fw0_a fw1_a fn0_a fn1_a pr_a] bridge
.model bridge dac_bridge out_low=0 out_high={vddl} t_rise=0.3n t_fall=0.3n

xbuf_ir c_ir ir_a vddl 0 sg13g2_buf_1
xbuf_wt0 c_wt0 wt0_a vddl 0 sg13g2_buf_1
xbuf_wb0 c_wb0 wb0_a vddl 0 sg13g2_buf_1
xbuf_wt1 c_wt1 wt1_a vddl 0 sg13g2_buf_1
xbuf_wb1 c_wb1 wb1_a vddl 0 sg13g2_buf_1
xbuf_nt0 c_nt0 nt0_a vddl 0 sg13g2_buf_1
xbuf_nb0 c_nb0 nb0_a vddl 0 sg13g2_buf_1
xbuf_nt1 c_nt1 nt1_a vddl 0 sg13g2_buf_1
xbuf_nb1 c_nb1 nb1_a vddl 0 sg13g2_buf_1
xbuf_fw0 c_fw0 fw0_a vddl 0 sg13g2_buf_1
xbuf_fw1 c_fw1 fw1_a vddl 0 sg13g2_buf_1
xbuf_fn0 c_fn0 fn0_a vddl 0 sg13g2_buf_1
xbuf_fn1 c_fn1 fn1_a vddl 0 sg13g2_buf_1
xbuf_pr c_pr pr_a vddl 0 sg13g2_buf_1

xdrv_ir c_ir 0 0 ir ir_b vddl vdd 0 driver
xdrv_wt0 c_wt0 0 0 wt0 wt0_b vddl vdd 0 driver
xdrv_wb0 c_wb0 0 0 wb0 wb0_b vddl vdd 0 driver
xdrv_wt1 c_wt1 0 0 wt1 wt1_b vddl vdd 0 driver
xdrv_wb1 c_wb1 0 0 wb1 wb1_b vddl vdd 0 driver
xdrv_nt0 c_nt0 0 0 nt0 nt0_b vddl vdd 0 driver
xdrv_nb0 c_nb0 0 0 nb0 nb0_b vddl vdd 0 driver
xdrv_nt1 c_nt1 0 0 nt1 nt1_b vddl vdd 0 driver
xdrv_nb1 c_nb1 0 0 nb1 nb1_b vddl vdd 0 driver
xdrv_fw0 c_fw0 0 0 fw0 fw0_b vddl vdd 0 driver
xdrv_fw1 c_fw1 0 0 fw1 fw1_b vddl vdd 0 driver
xdrv_fn0 c_fn0 0 0 fn0 fn0_b vddl vdd 0 driver
xdrv_fn1 c_fn1 0 0 fn1 fn1_b vddl vdd 0 driver
xdrv_pr c_pr 0 0 pr pr_b vddl vdd 0 driver

.control
save v(vout) v(vint) v(vcm) v(vcm_h) v(xhold.m)
tran 0.5n 7u
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(vout) v(vint) v(vcm) v(vcm_h) v(xhold.m)
.endc
.end
