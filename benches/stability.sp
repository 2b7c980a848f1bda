* stability: loop gain of every amplifier in each switched configuration
* each loop is broken at the amplifier's inverting input by a series test source (voltage injection where the
* gate, the high impedance, is on the far side); loop gain = -v(network) / v(gate)
* 1 Gohm across each capacitive feedback path sets its dc level, the only path the real switches leave;
* rshunt gives the floating plates a dc level, so the operating point converges
.include spice/tg.spice
.include spice/ota_fc.spice
.include spice/amp2.spice
.include spice/bias.spice

vdd vdd 0 {vdd}
vcm vcm 0 1.5
vlo vlo 0 0.5
* a switch closed for the whole phase
von on 0 {vdd}
voff off 0 0

* bias: three references, the spare outputs into diodes like an amplifier's
xb1 ib1 ib2 ib3 ib4 vdd 0 bias
xb2 ib5 ib6 ib7 ib8 vdd 0 bias
xb3 ib9 ib10 ib11 ib12 vdd 0 bias
xd10 ib10 ib10 0 0 sg13_hv_nmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xd11 ib11 ib11 0 0 sg13_hv_nmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xd12 ib12 ib12 0 0 sg13_hv_nmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* ota, loop-hold in z: cy dumped onto a, cx to the other virtual ground
xo1 vcm o_z1 q_z1 ib1 vdd 0 ota_fc
xo1h a_z1 q_z1 on off vdd 0 tg wn=8u wp=16u
xo1cx a_z1 0 cap_cmim w=36.5u l=36.5u
xo1d a_z1 y_z1 on off vdd 0 tg wn=4u wp=8u
xo1cy y_z1 0 cap_cmim w=73u l=73u
vinjo1 o_z1 a_z1 dc 0 ac 1

* ota, loop-hold in transfers: c1 and c2 from a to the summing node
xo2 vcm o_t1 q_t1 ib2 vdd 0 ota_fc
xo2h a_t1 q_t1 on off vdd 0 tg wn=8u wp=16u
xo2cx a_t1 0 cap_cmim w=36.5u l=36.5u
xo2n1 a_t1 n_t1 on off vdd 0 tg wn=8u wp=16u
xo2c1 f_t1 n_t1 cap_cmim w=73u l=73u
xo2t1 f_t1 0 on off vdd 0 tg wn=4u wp=8u
xo2n2 a_t1 n_t2 on off vdd 0 tg wn=8u wp=16u
xo2c2 f_t2 n_t2 cap_cmim w=73u l=73u
xo2t2 f_t2 0 on off vdd 0 tg wn=4u wp=8u
vinjo2 o_t1 a_t1 dc 0 ac 1

* ota, one receiver in the loop
xo3 vcm o_r1 q_r1 ib3 vdd 0 ota_fc
xo3cx a_r1 0 cap_cmim w=36.5u l=36.5u
xo3n a_r1 n_r1 on off vdd 0 tg wn=8u wp=16u
xo3c f_r1 n_r1 cap_cmim w=73u l=73u
xo3f f_r1 q_r1 on off vdd 0 tg wn=2u wp=4u
rdc3 q_r1 a_r1 1g
vinjo3 o_r1 a_r1 dc 0 ac 1

* ota, chain with cy dumped onto a
xo4 vcm o_c1 q_c1 ib4 vdd 0 ota_fc
xo4cx a_c1 0 cap_cmim w=36.5u l=36.5u
xo4d a_c1 y_c1 on off vdd 0 tg wn=4u wp=8u
xo4cy y_c1 0 cap_cmim w=73u l=73u
xo4n1 a_c1 n_c1 on off vdd 0 tg wn=8u wp=16u
xo4c1 f_c1 n_c1 cap_cmim w=73u l=73u
xo4ch f_c1 n_c2 on off vdd 0 tg wn=4u wp=8u
xo4c2 f_c2 n_c2 cap_cmim w=73u l=73u
xo4f2 f_c2 q_c1 on off vdd 0 tg wn=2u wp=4u
cw_c1 n_c2 0 37f
rdc4 q_c1 a_c1 1g
vinjo4 o_c1 a_c1 dc 0 ac 1

* integrator at unity
xi1 vcm s_u1 v_u1 ib5 vdd 0 amp2
xi1r v_u1 s_x1 on off vdd 0 tg wn=4u wp=8u
cw_u1 s_x1 0 60f
vinji1 s_u1 s_x1 dc 0 ac 1

* integrator in transfer: cy in feedback, c1..c4 on s, their other plates on the ota nodes
xi2 vcm s_t2 v_t2 ib6 vdd 0 amp2
xi2a v_t2 y1_t2 on off vdd 0 tg wn=4u wp=8u
xi2cy y1_t2 y2_t2 cap_cmim w=73u l=73u
xi2b y2_t2 s_x2 on off vdd 0 tg wn=16u wp=32u
xi2t1 s_x2 f1_t2 on off vdd 0 tg wn=4u wp=8u
xi2c1 f1_t2 0 cap_cmim w=73u l=73u
xi2t2 s_x2 f2_t2 on off vdd 0 tg wn=4u wp=8u
xi2c2 f2_t2 0 cap_cmim w=73u l=73u
xi2t3 s_x2 f3_t2 on off vdd 0 tg wn=8u wp=16u
xi2c3 f3_t2 0 cap_cmim w=73u l=73u
xi2t4 s_x2 f4_t2 on off vdd 0 tg wn=8u wp=16u
xi2c4 f4_t2 0 cap_cmim w=73u l=73u
rdc6 v_t2 s_x2 1g
vinji2 s_t2 s_x2 dc 0 ac 1

* integrator holding, the hold capacitor sampling vint
xi3 vcm s_h3 v_h3 ib7 vdd 0 amp2
xi3a v_h3 y1_h3 on off vdd 0 tg wn=4u wp=8u
xi3cy y1_h3 y2_h3 cap_cmim w=73u l=73u
xi3b y2_h3 s_x3 on off vdd 0 tg wn=16u wp=32u
xi3s v_h3 u_h3 on off vdd 0 tg
xi3ch u_h3 w_h3 cap_cmim w=36.5u l=36.5u
xi3sb w_h3 vcm on off vdd 0 tg
cw_h3 s_x3 0 60f
rdc7 v_h3 s_x3 1g
vinji3 s_h3 s_x3 dc 0 ac 1

* hold buffer, flip-around into the regulator's input
xh1 vcm g_f1 vo_f1 ib8 vdd 0 amp2 source_fingers=28 miller_side=52u zero_length=7.5u
xh1t vo_f1 u_f1 on off vdd 0 tg wn=2u wp=4u
xh1c u_f1 w_f1 cap_cmim w=36.5u l=36.5u
xh1b w_f1 g_x1 on off vdd 0 tg
cw_f1 g_x1 0 30f
ch1 vo_f1 0 10p
rh1 vo_f1 0 1meg
rdc8 vo_f1 g_x1 1g
vinjh1 g_f1 g_x1 dc 0 ac 1

* hold buffer following vlo before the first word
xh2 vlo g_p2 vo_p2 ib9 vdd 0 amp2 source_fingers=28 miller_side=52u zero_length=7.5u
xh2p vo_p2 g_x2 on off vdd 0 tg
cw_p2 g_x2 0 30f
ch2 vo_p2 0 10p
rh2 vo_p2 0 1meg
vinjh2 g_p2 g_x2 dc 0 ac 1

.option rshunt=1e12
.control
ac dec 40 1k 10g
let t_z = -v(a_z1) / v(o_z1)
let p_z = 180 + cph(t_z) * 180 / pi
let fc_z = 0
let pm_z = -999
meas ac fc_z when vdb(t_z)=0 fall=1
meas ac pm_z find p_z at=fc_z
let t_t = -v(a_t1) / v(o_t1)
let p_t = 180 + cph(t_t) * 180 / pi
let fc_t = 0
let pm_t = -999
meas ac fc_t when vdb(t_t)=0 fall=1
meas ac pm_t find p_t at=fc_t
let t_r = -v(a_r1) / v(o_r1)
let p_r = 180 + cph(t_r) * 180 / pi
let fc_r = 0
let pm_r = -999
meas ac fc_r when vdb(t_r)=0 fall=1
meas ac pm_r find p_r at=fc_r
let t_c = -v(a_c1) / v(o_c1)
let p_c = 180 + cph(t_c) * 180 / pi
let fc_c = 0
let pm_c = -999
meas ac fc_c when vdb(t_c)=0 fall=1
meas ac pm_c find p_c at=fc_c
let t_iu = -v(s_x1) / v(s_u1)
let p_iu = 180 + cph(t_iu) * 180 / pi
let fc_iu = 0
let pm_iu = -999
meas ac fc_iu when vdb(t_iu)=0 fall=1
meas ac pm_iu find p_iu at=fc_iu
let t_it = -v(s_x2) / v(s_t2)
let p_it = 180 + cph(t_it) * 180 / pi
let fc_it = 0
let pm_it = -999
meas ac fc_it when vdb(t_it)=0 fall=1
meas ac pm_it find p_it at=fc_it
let t_ih = -v(s_x3) / v(s_h3)
let p_ih = 180 + cph(t_ih) * 180 / pi
let fc_ih = 0
let pm_ih = -999
meas ac fc_ih when vdb(t_ih)=0 fall=1
meas ac pm_ih find p_ih at=fc_ih
let t_hf = -v(g_x1) / v(g_f1)
let p_hf = 180 + cph(t_hf) * 180 / pi
let fc_hf = 0
let pm_hf = -999
meas ac fc_hf when vdb(t_hf)=0 fall=1
meas ac pm_hf find p_hf at=fc_hf
let t_hp = -v(g_x2) / v(g_p2)
let p_hp = 180 + cph(t_hp) * 180 / pi
let fc_hp = 0
let pm_hp = -999
meas ac fc_hp when vdb(t_hp)=0 fall=1
meas ac pm_hp find p_hp at=fc_hp
* a loop that never crosses unity keeps pm = -999, which no row accepts
let worst_ota = 1000
if pm_z lt worst_ota
  let worst_ota = pm_z
end
if pm_t lt worst_ota
  let worst_ota = pm_t
end
if pm_r lt worst_ota
  let worst_ota = pm_r
end
if pm_c lt worst_ota
  let worst_ota = pm_c
end
echo "pm_ota_deg = $&worst_ota"
let worst_int = 1000
if pm_iu lt worst_int
  let worst_int = pm_iu
end
if pm_it lt worst_int
  let worst_int = pm_it
end
if pm_ih lt worst_int
  let worst_int = pm_ih
end
echo "pm_int_deg = $&worst_int"
let worst_buf = 1000
if pm_hf lt worst_buf
  let worst_buf = pm_hf
end
if pm_hp lt worst_buf
  let worst_buf = pm_hp
end
echo "pm_buf_deg = $&worst_buf"
.endc
.end
