* maecid: 10-bit charge-domain DAC, vout = 0.5 V + code x vref/1024
.subckt maecid vref vout clk rst_n load code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ busy vdd vddl vss

* sequencer: compiled SystemVerilog under d_cosim; 1.5 ns stands for its clock-to-output
* one threshold on the input bridge: an unknown state between two would make each clock edge two edges
abr_in [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 load rst_seq clk]
+ [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dload drst dclk] bridge_in
aseq [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dload drst dclk]
+ [dbusy dpr dfn1 dfn0 dfw1 dfw0 dnb1 dnt1 dnb0 dnt0 dwb1 dwt1 dwb0 dwt0
+ dir dd di dsr dsd dsu dch dt df4 df3 df2 df1 dn4 dn3 dn2 dn1 dhb dha] sequencer
abr_out [dbusy dpr dfn1 dfn0 dfw1 dfw0 dnb1 dnt1 dnb0 dnt0 dwb1 dwt1 dwb0 dwt0
+ dir dd di dsr dsd dsu dch dt df4 df3 df2 df1 dn4 dn3 dn2 dn1 dhb dha]
+ [busy_a pr_a fn1_a fn0_a fw1_a fw0_a nb1_a nt1_a nb0_a nt0_a wb1_a wt1_a wb0_a wt0_a
+ ir_a d_a i_a sr_a sd_a su_a ch_a t_a f4_a f3_a f2_a f1_a n4_a n3_a n2_a n1_a hb_a ha_a] bridge_out
.model bridge_in adc_bridge in_low={0.5*vddl} in_high={0.5*vddl}
.model bridge_out dac_bridge out_low=0 out_high={vddl} t_rise=0.3n t_fall=0.3n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/maecid_seq.vvp"] delay=1.5n

* kit buffers after the bridges; inverters on the active-low controls of the safe state
xbuf_busy busy busy_a vddl vss sg13g2_buf_1
xbuf_ha c_ha ha_a vddl vss sg13g2_inv_1
xbuf_hb c_hb hb_a vddl vss sg13g2_inv_1
xbuf_n1 c_n1 n1_a vddl vss sg13g2_inv_1
xbuf_n2 c_n2 n2_a vddl vss sg13g2_inv_1
xbuf_n3 c_n3 n3_a vddl vss sg13g2_inv_1
xbuf_n4 c_n4 n4_a vddl vss sg13g2_inv_1
xbuf_f1 c_f1 f1_a vddl vss sg13g2_inv_1
xbuf_f2 c_f2 f2_a vddl vss sg13g2_inv_1
xbuf_f3 c_f3 f3_a vddl vss sg13g2_inv_1
xbuf_f4 c_f4 f4_a vddl vss sg13g2_inv_1
xbuf_t c_t t_a vddl vss sg13g2_buf_1
xbuf_ch c_ch ch_a vddl vss sg13g2_buf_1
xbuf_su c_su su_a vddl vss sg13g2_buf_1
xbuf_sd c_sd sd_a vddl vss sg13g2_buf_1
xbuf_sr c_sr sr_a vddl vss sg13g2_inv_1
xbuf_i c_i i_a vddl vss sg13g2_buf_1
xbuf_d c_d d_a vddl vss sg13g2_inv_1
xbuf_ir c_ir ir_a vddl vss sg13g2_inv_1
xbuf_wt0 c_wt0 wt0_a vddl vss sg13g2_buf_1
xbuf_wb0 c_wb0 wb0_a vddl vss sg13g2_buf_1
xbuf_wt1 c_wt1 wt1_a vddl vss sg13g2_buf_1
xbuf_wb1 c_wb1 wb1_a vddl vss sg13g2_buf_1
xbuf_nt0 c_nt0 nt0_a vddl vss sg13g2_buf_1
xbuf_nb0 c_nb0 nb0_a vddl vss sg13g2_buf_1
xbuf_nt1 c_nt1 nt1_a vddl vss sg13g2_buf_1
xbuf_nb1 c_nb1 nb1_a vddl vss sg13g2_buf_1
xbuf_fw0 c_fw0 fw0_a vddl vss sg13g2_inv_1
xbuf_fw1 c_fw1 fw1_a vddl vss sg13g2_buf_1
xbuf_fn0 c_fn0 fn0_a vddl vss sg13g2_inv_1
xbuf_fn1 c_fn1 fn1_a vddl vss sg13g2_buf_1
xbuf_pr c_pr pr_a vddl vss sg13g2_inv_1

* logic-supply monitor; it also resets the sequencer, so that a dip of vddl clears the null
xmonitor vddl force vdd vss monitor
xvalid_n valid force vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xvalid_p valid force vddl vddl sg13_hv_pmos w=1u l=0.4u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xrst_seq rst_seq rst_n valid vddl vss sg13g2_and2_1

* switch drivers; while vddl is not valid the first group is forced closed and the second open,
* which shorts every core capacitor, puts every amplifier at unity and presets vout to vlo
xdrv_ha c_ha vss force ha ha_b vddl vdd vss driver
xdrv_hb c_hb vss force hb hb_b vddl vdd vss driver
xdrv_n1 c_n1 vss force n1 n1_b vddl vdd vss driver
xdrv_n2 c_n2 vss force n2 n2_b vddl vdd vss driver
xdrv_n3 c_n3 vss force n3 n3_b vddl vdd vss driver
xdrv_n4 c_n4 vss force n4 n4_b vddl vdd vss driver
xdrv_f1 c_f1 vss force f1 f1_b vddl vdd vss driver
xdrv_f2 c_f2 vss force f2 f2_b vddl vdd vss driver
xdrv_f3 c_f3 vss force f3 f3_b vddl vdd vss driver
xdrv_f4 c_f4 vss force f4 f4_b vddl vdd vss driver
xdrv_t c_t force vss t t_b vddl vdd vss driver
xdrv_ch c_ch force vss ch ch_b vddl vdd vss driver
xdrv_su c_su force vss su su_b vddl vdd vss driver
xdrv_sd c_sd force vss sd sd_b vddl vdd vss driver
xdrv_sr c_sr vss force sr sr_b vddl vdd vss driver
xdrv_i c_i force vss i i_b vddl vdd vss driver
xdrv_d c_d vss force d d_b vddl vdd vss driver
xdrv_ir c_ir vss force ir ir_b vddl vdd vss driver
xdrv_wt0 c_wt0 force vss wt0 wt0_b vddl vdd vss driver
xdrv_wb0 c_wb0 force vss wb0 wb0_b vddl vdd vss driver
xdrv_wt1 c_wt1 force vss wt1 wt1_b vddl vdd vss driver
xdrv_wb1 c_wb1 force vss wb1 wb1_b vddl vdd vss driver
xdrv_nt0 c_nt0 force vss nt0 nt0_b vddl vdd vss driver
xdrv_nb0 c_nb0 force vss nb0 nb0_b vddl vdd vss driver
xdrv_nt1 c_nt1 force vss nt1 nt1_b vddl vdd vss driver
xdrv_nb1 c_nb1 force vss nb1 nb1_b vddl vdd vss driver
xdrv_fw0 c_fw0 vss force fw0 fw0_b vddl vdd vss driver
xdrv_fw1 c_fw1 force vss fw1 fw1_b vddl vdd vss driver
xdrv_fn0 c_fn0 vss force fn0 fn0_b vddl vdd vss driver
xdrv_fn1 c_fn1 force vss fn1 fn1_b vddl vdd vss driver
xdrv_pr c_pr vss force pr pr_b vddl vdd vss driver

* references and bias
xladder vref vcm vcm_h vcm_g vs_hi vs_lo vss ladder
xbias ib1 ib2 ibi ibh vdd vss bias

* analog core
xcore a b o1 o2 s vcm_g vs_hi vs_lo ib1 ib2
+ ha ha_b hb hb_b n1 n1_b n2 n2_b n3 n3_b n4 n4_b f1 f1_b f2 f2_b f3 f3_b f4 f4_b t t_b ch ch_b su su_b sd sd_b sr sr_b
+ vdd vss ucg_core
xint s a b vint vcm ibi i i_b d d_b ir ir_b vdd vss integrator
xhold vint vcm vcm_h vref vout ibh
+ wt0 wt0_b wb0 wb0_b wt1 wt1_b wb1 wb1_b nt0 nt0_b nb0 nb0_b nt1 nt1_b nb1 nb1_b
+ fw0 fw0_b fw1 fw1_b fn0 fn0_b fn1 fn1_b pr vdd vss hold
.ends maecid
