* unit benches: unit charges of C1..C4 through the integrator; the including deck sets scale1..scale4
* and places the core
.include spice/ucg_core.spice
.include spice/integrator.spice
.include spice/ladder.spice
.include spice/bias.spice
.include spice/tg.spice
.include spice/tg_dummy.spice
.include spice/ota_fc.spice
.include spice/amp2.spice

* supply through a current meter; the reference through its source resistance. Both ramp up from
* zero in the first 300 ns, where the operating point is trivial: from a full supply the bias's two
* stable states leave ngspice without an operating point; the bias has started by the rest at 1 us
vdd vdd_source 0 pwl(0 0 10n 0 300n {vdd})
vidd vdd_source vdd 0
vref vref_source 0 pwl(0 0 10n 0 300n 2.0)
rref vref_source vref 10

* references and bias; the hold's bias output into a diode like its amplifier's
xladder vref vcm vcm_h vcm_g vs_hi vs_lo 0 ladder
xbias ib1 ib2 ibi ibh vdd 0 bias
xhold_load ibh ibh 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* circuit under test: the including deck places xcore
xint s a b vint vcm ibi i i_b d d_b ir ir_b vdd 0 integrator

* copy of cy on a 1 V ramp: its current gives cy at this corner, for the charges in fC
vcy cy_ramp 0 pwl(0 0 100n 0 900n 1)
xcy_copy cy_ramp 0 cap_cmim w=73u l=73u

* charge each of C1..C4 holds over cy's, from its plates and drawn value, oriented as it delivers to s
bheld1 held1 0 v={scale1}*(v(xcore.near1)-v(xcore.far1))
bheld2 held2 0 v={scale2}*(v(xcore.near2)-v(xcore.far2))
bheld3 held3 0 v={scale3}*(v(xcore.far3)-v(xcore.near3))
bheld4 held4 0 v={scale4}*(v(xcore.far4)-v(xcore.near4))

* switch schedule: 100 ns phases; at each boundary the switches that change open at once and
* the new ones close 11 ns later (1 ns edges, 10 ns with all of them open)
* 0-1.0 us: every capacitor shorted (ha hb n1..n4 f1..f4 d ir sr), then rest (ha hb n1 n2 f3 f4 t sr i)
* from 1.4 us, one unit each 600 ns on C1 +, C1 -, C2 +, C2 -, C3 +, C3 -, C4 +, C4 -
* u1: its side holds (ha or hb) with Ck's near plate on it and far plate open, the partner in the
* other side's loop (C3 for C1, C4 for C2, C1 for C3, C2 for C4), su or sd; the other two float
* u2: sr, Ck's far plate onto its amplifier's output; then the transfer (rest) for 400 ns
* the b side is the a side mirrored: with C3's near plate left open in u1 instead, its 40 fF to
* substrate takes charge from C3 as b moves and the b units come out 1.2 % small
* each unit is read 100 ns into its transfer, as the dac reads it; the transfer is then held on so that
* the next unit starts from rest
* each enable from a pwl source through 100 ohm, its complement mirrored about vdd
vch ch_source 0 0
bch_b ch_b_source 0 v={vdd}-v(ch_source)
rch ch_source ch 100
rch_b ch_b_source ch_b 100
vha ha_source 0 pwl(0 {vdd} 1500n {vdd} 1501n 0 1611n 0 1612n {vdd} 2100n {vdd} 2101n 0 2211n 0
+ 2212n {vdd} 2700n {vdd} 2701n 0 2811n 0 2812n {vdd} 3300n {vdd} 3301n 0 3411n 0
+ 3412n {vdd} 3800n {vdd} 3801n 0 4011n 0 4012n {vdd} 4400n {vdd} 4401n 0 4611n 0
+ 4612n {vdd} 5000n {vdd} 5001n 0 5211n 0 5212n {vdd} 5600n {vdd} 5601n 0 5811n 0
+ 5812n {vdd})
bha_b ha_b_source 0 v={vdd}-v(ha_source)
rha ha_source ha 100
rha_b ha_b_source ha_b 100
vhb hb_source 0 pwl(0 {vdd} 1400n {vdd} 1401n 0 1611n 0 1612n {vdd} 2000n {vdd} 2001n 0 2211n 0
+ 2212n {vdd} 2600n {vdd} 2601n 0 2811n 0 2812n {vdd} 3200n {vdd} 3201n 0 3411n 0
+ 3412n {vdd} 3900n {vdd} 3901n 0 4011n 0 4012n {vdd} 4500n {vdd} 4501n 0 4611n 0
+ 4612n {vdd} 5100n {vdd} 5101n 0 5211n 0 5212n {vdd} 5700n {vdd} 5701n 0 5811n 0
+ 5812n {vdd})
bhb_b hb_b_source 0 v={vdd}-v(hb_source)
rhb hb_source hb 100
rhb_b hb_b_source hb_b 100
vn1 n1_source 0 pwl(0 {vdd} 2600n {vdd} 2601n 0 2811n 0 2812n {vdd} 3200n {vdd} 3201n 0 3411n 0
+ 3412n {vdd} 5000n {vdd} 5001n 0 5211n 0 5212n {vdd} 5600n {vdd} 5601n 0 5811n 0
+ 5812n {vdd})
bn1_b n1_b_source 0 v={vdd}-v(n1_source)
rn1 n1_source n1 100
rn1_b n1_b_source n1_b 100
vn2 n2_source 0 pwl(0 {vdd} 1400n {vdd} 1401n 0 1611n 0 1612n {vdd} 2000n {vdd} 2001n 0 2211n 0
+ 2212n {vdd} 3800n {vdd} 3801n 0 4011n 0 4012n {vdd} 4400n {vdd} 4401n 0 4611n 0
+ 4612n {vdd})
bn2_b n2_b_source 0 v={vdd}-v(n2_source)
rn2 n2_source n2 100
rn2_b n2_b_source n2_b 100
vn3 n3_source 0 pwl(0 {vdd} 1000n {vdd} 1001n 0 1411n 0 1412n {vdd} 1600n {vdd} 1601n 0 2011n 0
+ 2012n {vdd} 2200n {vdd} 2201n 0 3811n 0 3812n {vdd} 4000n {vdd} 4001n 0 4411n 0
+ 4412n {vdd} 4600n {vdd} 4601n 0)
bn3_b n3_b_source 0 v={vdd}-v(n3_source)
rn3 n3_source n3 100
rn3_b n3_b_source n3_b 100
vn4 n4_source 0 pwl(0 {vdd} 1000n {vdd} 1001n 0 2611n 0 2612n {vdd} 2800n {vdd} 2801n 0 3211n 0
+ 3212n {vdd} 3400n {vdd} 3401n 0 5011n 0 5012n {vdd} 5200n {vdd} 5201n 0 5611n 0
+ 5612n {vdd} 5800n {vdd} 5801n 0)
bn4_b n4_b_source 0 v={vdd}-v(n4_source)
rn4 n4_source n4 100
rn4_b n4_b_source n4_b 100
vf1 f1_source 0 pwl(0 {vdd} 1000n {vdd} 1001n 0 1511n 0 1512n {vdd} 1600n {vdd} 1601n 0 2111n 0
+ 2112n {vdd} 2200n {vdd} 2201n 0 3811n 0 3812n {vdd} 4000n {vdd} 4001n 0 4411n 0
+ 4412n {vdd} 4600n {vdd} 4601n 0)
bf1_b f1_b_source 0 v={vdd}-v(f1_source)
rf1 f1_source f1 100
rf1_b f1_b_source f1_b 100
vf2 f2_source 0 pwl(0 {vdd} 1000n {vdd} 1001n 0 2711n 0 2712n {vdd} 2800n {vdd} 2801n 0 3311n 0
+ 3312n {vdd} 3400n {vdd} 3401n 0 5011n 0 5012n {vdd} 5200n {vdd} 5201n 0 5611n 0
+ 5612n {vdd} 5800n {vdd} 5801n 0)
bf2_b f2_b_source 0 v={vdd}-v(f2_source)
rf2 f2_source f2 100
rf2_b f2_b_source f2_b 100
vf3 f3_source 0 pwl(0 {vdd} 2600n {vdd} 2601n 0 2811n 0 2812n {vdd} 3200n {vdd} 3201n 0 3411n 0
+ 3412n {vdd} 3800n {vdd} 3801n 0 3911n 0 3912n {vdd} 4400n {vdd} 4401n 0 4511n 0
+ 4512n {vdd} 5000n {vdd} 5001n 0 5211n 0 5212n {vdd} 5600n {vdd} 5601n 0 5811n 0
+ 5812n {vdd})
bf3_b f3_b_source 0 v={vdd}-v(f3_source)
rf3 f3_source f3 100
rf3_b f3_b_source f3_b 100
vf4 f4_source 0 pwl(0 {vdd} 1400n {vdd} 1401n 0 1611n 0 1612n {vdd} 2000n {vdd} 2001n 0 2211n 0
+ 2212n {vdd} 3800n {vdd} 3801n 0 4011n 0 4012n {vdd} 4400n {vdd} 4401n 0 4611n 0
+ 4612n {vdd} 5000n {vdd} 5001n 0 5111n 0 5112n {vdd} 5600n {vdd} 5601n 0 5711n 0
+ 5712n {vdd})
bf4_b f4_b_source 0 v={vdd}-v(f4_source)
rf4 f4_source f4 100
rf4_b f4_b_source f4_b 100
vt t_source 0 pwl(0 0 1011n 0 1012n {vdd} 1400n {vdd} 1401n 0 1611n 0 1612n {vdd} 2000n {vdd}
+ 2001n 0 2211n 0 2212n {vdd} 2600n {vdd} 2601n 0 2811n 0 2812n {vdd} 3200n {vdd}
+ 3201n 0 3411n 0 3412n {vdd} 3800n {vdd} 3801n 0 4011n 0 4012n {vdd} 4400n {vdd}
+ 4401n 0 4611n 0 4612n {vdd} 5000n {vdd} 5001n 0 5211n 0 5212n {vdd} 5600n {vdd}
+ 5601n 0 5811n 0 5812n {vdd})
bt_b t_b_source 0 v={vdd}-v(t_source)
rt t_source t 100
rt_b t_b_source t_b 100
vsu su_source 0 pwl(0 0 1411n 0 1412n {vdd} 1500n {vdd} 1501n 0 2611n 0 2612n {vdd} 2700n {vdd}
+ 2701n 0 3811n 0 3812n {vdd} 3900n {vdd} 3901n 0 5011n 0 5012n {vdd} 5100n {vdd}
+ 5101n 0)
bsu_b su_b_source 0 v={vdd}-v(su_source)
rsu su_source su 100
rsu_b su_b_source su_b 100
vsd sd_source 0 pwl(0 0 2011n 0 2012n {vdd} 2100n {vdd} 2101n 0 3211n 0 3212n {vdd} 3300n {vdd}
+ 3301n 0 4411n 0 4412n {vdd} 4500n {vdd} 4501n 0 5611n 0 5612n {vdd} 5700n {vdd}
+ 5701n 0)
bsd_b sd_b_source 0 v={vdd}-v(sd_source)
rsd sd_source sd 100
rsd_b sd_b_source sd_b 100
vsr sr_source 0 pwl(0 {vdd} 1400n {vdd} 1401n 0 1511n 0 1512n {vdd} 2000n {vdd} 2001n 0 2111n 0
+ 2112n {vdd} 2600n {vdd} 2601n 0 2711n 0 2712n {vdd} 3200n {vdd} 3201n 0 3311n 0
+ 3312n {vdd} 3800n {vdd} 3801n 0 3911n 0 3912n {vdd} 4400n {vdd} 4401n 0 4511n 0
+ 4512n {vdd} 5000n {vdd} 5001n 0 5111n 0 5112n {vdd} 5600n {vdd} 5601n 0 5711n 0
+ 5712n {vdd})
bsr_b sr_b_source 0 v={vdd}-v(sr_source)
rsr sr_source sr 100
rsr_b sr_b_source sr_b 100
vi i_source 0 pwl(0 0 1011n 0 1012n {vdd})
bi_b i_b_source 0 v={vdd}-v(i_source)
ri i_source i 100
ri_b i_b_source i_b 100
vd d_source 0 pwl(0 {vdd} 1000n {vdd} 1001n 0)
bd_b d_b_source 0 v={vdd}-v(d_source)
rd d_source d 100
rd_b d_b_source d_b 100
vir ir_source 0 pwl(0 {vdd} 1000n {vdd} 1001n 0)
bir_b ir_b_source 0 v={vdd}-v(ir_source)
rir ir_source ir 100
rir_b ir_b_source ir_b 100

.control
save v(vint) v(vs_hi) v(vs_lo) v(t) v(cy_ramp) i(vcy) i(vidd) v(held1) v(held2) v(held3) v(held4)
shell rm -f unit.txt
tran 0.1n 6200n 0 1n
set wr_singlescale
set wr_vecnames
* 9 digits cannot tell apart the time points of a sub-10 fs step near an edge
set numdgt=15
wrdata unit.txt v(vint) v(vs_hi) v(vs_lo) v(t) v(cy_ramp) i(vcy) i(vidd) v(held1) v(held2) v(held3) v(held4)
.endc
