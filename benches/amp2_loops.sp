* amp2_loops: loop crossover and phase margin of amp2 in each configuration, transfer step settling
* each loop is broken at the inverting input by a series test source and a shunt test current (middlebrook),
* because at crossover the gate is no longer a high impedance against the switches in the feedback path
* 100 mohm across each capacitive feedback path sets its dc level, as the open switches leave none
* every gate has the size of its counterpart in the integrator and the core
.include spice/tg.spice
.include spice/amp2.spice

vdd vdd 0 {vdd}
vcm vcm 0 1.5
vlo vlo 0 0.5
von on 0 {vdd}
voff off 0 0

* integrator in t4 and td: cy in feedback, c1..c4 onto s from their ota-held plates
ib_transfer 0 ib_transfer 10u
xtransfer vcm in_transfer out_transfer ib_transfer vdd 0 amp2
xtransfer_i1 out_transfer y1_transfer on off vdd 0 tg wn=4u wp=10u
xtransfer_cy y1_transfer y2_transfer cap_cmim w=73u l=73u
xtransfer_i2 y2_transfer net_transfer on off vdd 0 tg wn=8u wp=20u
xtransfer_d1 y1_transfer 0 off on vdd 0 tg wn=8u wp=20u
xtransfer_d2 y2_transfer 0 off on vdd 0 tg wn=8u wp=20u
xtransfer_ir out_transfer net_transfer off on vdd 0 tg wn=4u wp=10u
xtransfer_t1 net_transfer far1_transfer on off vdd 0 tg wn=8u wp=20u
xtransfer_c1 far1_transfer near1_transfer cap_cmim w=73u l=73u
xtransfer_n1 near1_transfer 0 on off vdd 0 tg wn=8u wp=20u
xtransfer_t2 net_transfer far2_transfer on off vdd 0 tg wn=8u wp=20u
xtransfer_c2 far2_transfer near2_transfer cap_cmim w=73u l=73u
xtransfer_n2 near2_transfer 0 on off vdd 0 tg wn=8u wp=20u
xtransfer_t3 net_transfer near3_transfer on off vdd 0 tg wn=8u wp=20u
xtransfer_c3 near3_transfer far3_transfer cap_cmim w=73u l=73u
xtransfer_f3 far3_transfer 0 on off vdd 0 tg wn=4u wp=10u
xtransfer_t4 net_transfer near4_transfer on off vdd 0 tg wn=8u wp=20u
xtransfer_c4 near4_transfer far4_transfer cap_cmim w=73u l=73u
xtransfer_f4 far4_transfer 0 on off vdd 0 tg wn=4u wp=10u
cw_net_transfer net_transfer 0 60f
cw_out_transfer out_transfer 0 10f
cw_y1_transfer y1_transfer 0 5f
cw_y2_transfer y2_transfer 0 37f
rdc_transfer out_transfer net_transfer 100meg
vinject_transfer in_transfer net_transfer dc 0 ac 1
iinject_transfer 0 in_transfer dc 0 ac 0

* integrator holding in u1 and u2: cy alone in feedback
ib_holding 0 ib_holding 10u
xholding vcm in_holding out_holding ib_holding vdd 0 amp2
xholding_i1 out_holding y1_holding on off vdd 0 tg wn=4u wp=10u
xholding_cy y1_holding y2_holding cap_cmim w=73u l=73u
xholding_i2 y2_holding net_holding on off vdd 0 tg wn=8u wp=20u
xholding_ir out_holding net_holding off on vdd 0 tg wn=4u wp=10u
cw_net_holding net_holding 0 60f
cw_out_holding out_holding 0 10f
cw_y1_holding y1_holding 0 5f
cw_y2_holding y2_holding 0 37f
rdc_holding out_holding net_holding 100meg
vinject_holding in_holding net_holding dc 0 ac 1
iinject_holding 0 in_holding dc 0 ac 0

* integrator holding while a 2 pf hold capacitor samples its output through about 1 kohm
ib_sample 0 ib_sample 10u
xsample vcm in_sample out_sample ib_sample vdd 0 amp2
xsample_i1 out_sample y1_sample on off vdd 0 tg wn=4u wp=10u
xsample_cy y1_sample y2_sample cap_cmim w=73u l=73u
xsample_i2 y2_sample net_sample on off vdd 0 tg wn=8u wp=20u
xsample_ir out_sample net_sample off on vdd 0 tg wn=4u wp=10u
xsample_top out_sample top_sample on off vdd 0 tg wn=2u wp=4u
xsample_ch top_sample 0 cap_cmim w=36.5u l=36.5u
cw_net_sample net_sample 0 60f
cw_out_sample out_sample 0 10f
cw_y1_sample y1_sample 0 5f
cw_y2_sample y2_sample 0 37f
rdc_sample out_sample net_sample 100meg
vinject_sample in_sample net_sample dc 0 ac 1
iinject_sample 0 in_sample dc 0 ac 0

* integrator at unity in z and c: cy dumped, c1..c4 off s
ib_unity 0 ib_unity 10u
xunity vcm in_unity out_unity ib_unity vdd 0 amp2
xunity_ir out_unity net_unity on off vdd 0 tg wn=4u wp=10u
xunity_i1 out_unity y1_unity off on vdd 0 tg wn=4u wp=10u
xunity_i2 net_unity y2_unity off on vdd 0 tg wn=8u wp=20u
cw_net_unity net_unity 0 60f
cw_out_unity out_unity 0 100f
vinject_unity in_unity net_unity dc 0 ac 1
iinject_unity 0 in_unity dc 0 ac 0

* hold buffer, flip-around: word capacitor in series with the null capacitor, into the regulator's input
ib_flip 0 ib_flip 10u
xflip vcm in_flip out_flip ib_flip vdd 0 amp2 source_fingers=28 miller_side=52u zero_length=7.5u
xflip_word out_flip top_flip on off vdd 0 tg wn=2u wp=4u
xflip_cw top_flip middle_flip cap_cmim w=36.5u l=36.5u
xflip_cn middle_flip bottom_flip cap_cmim w=36.5u l=36.5u
xflip_null bottom_flip on net_flip 0 sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
cw_middle_flip middle_flip 0 20f
cw_net_flip net_flip 0 50f
cw_out_flip out_flip 0 20f
cl_flip out_flip 0 10p
rl_flip out_flip 0 1meg
rdc_flip out_flip net_flip 100meg
vinject_flip in_flip net_flip dc 0 ac 1
iinject_flip 0 in_flip dc 0 ac 0

* hold buffer preset: follower of vlo into the same load
ib_preset 0 ib_preset 10u
xpreset vlo in_preset out_preset ib_preset vdd 0 amp2 source_fingers=28 miller_side=52u zero_length=7.5u
xpreset_pre out_preset on net_preset 0 sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
cw_net_preset net_preset 0 50f
cw_out_preset out_preset 0 20f
cl_preset out_preset 0 10p
rl_preset out_preset 0 1meg
vinject_preset in_preset net_preset dc 0 ac 1
iinject_preset 0 in_preset dc 0 ac 0

* transfer step: the ota-held plates of c1..c4 step by -+0.25 v, so out steps by +-1 v
* 2 ns edges through 10 ohm, steps at 50, 550, 1050 and 1550 ns
ib_step 0 ib_step 10u
vstep step_source 0 dc 0 pwl(0 0 50n 0 52n -0.25 550n -0.25 552n 0 1050n 0 1052n 0.25 1550n 0.25 1552n 0)
rstep step_source plates_step 10
xstep vcm in_step out_step ib_step vdd 0 amp2
xstep_i1 out_step y1_step on off vdd 0 tg wn=4u wp=10u
xstep_cy y1_step y2_step cap_cmim w=73u l=73u
xstep_i2 y2_step in_step on off vdd 0 tg wn=8u wp=20u
xstep_t1 in_step far1_step on off vdd 0 tg wn=8u wp=20u
xstep_c1 far1_step near1_step cap_cmim w=73u l=73u
xstep_n1 near1_step plates_step on off vdd 0 tg wn=8u wp=20u
xstep_t2 in_step far2_step on off vdd 0 tg wn=8u wp=20u
xstep_c2 far2_step near2_step cap_cmim w=73u l=73u
xstep_n2 near2_step plates_step on off vdd 0 tg wn=8u wp=20u
xstep_t3 in_step near3_step on off vdd 0 tg wn=8u wp=20u
xstep_c3 near3_step far3_step cap_cmim w=73u l=73u
xstep_f3 far3_step plates_step on off vdd 0 tg wn=4u wp=10u
xstep_t4 in_step near4_step on off vdd 0 tg wn=8u wp=20u
xstep_c4 near4_step far4_step cap_cmim w=73u l=73u
xstep_f4 far4_step plates_step on off vdd 0 tg wn=4u wp=10u
cw_in_step in_step 0 60f
cw_out_step out_step 0 10f
cw_y1_step y1_step 0 5f
cw_y2_step y2_step 0 37f
rdc_step out_step in_step 100meg

* the whole deck's plain newton solve fails at ss_cold, so the operating point starts from gmin stepping
.option rshunt=1e12 noopiter

.control
op
let level_error = abs(v(out_preset) - 0.5)
foreach loop transfer holding sample unity flip step
  let deviation = abs(v(out_$loop) - 1.5)
  if deviation > level_error
    let level_error = deviation
  end
end
if level_error > 0.1
  echo "error: an output is $&level_error v from its level, the operating point failed"
  quit 1
end

* middlebrook: voltage injection, then current injection into the gate side
ac dec 100 10k 10g
set voltage_run = $curplot
foreach loop transfer holding sample unity flip preset
  alter @vinject_{$loop}[acmag] = 0
  alter @iinject_{$loop}[acmag] = 1
end
ac dec 100 10k 10g
set current_run = $curplot

* the last 0 db crossing, so that a gain shelf cannot hide a later crossover
foreach loop transfer holding sample unity flip preset
  let by_voltage = -{$voltage_run}.v(net_$loop) / {$voltage_run}.v(in_$loop)
  let by_current = {$current_run}.i(vinject_$loop) / (1 - {$current_run}.i(vinject_$loop))
  let gain_$loop = (by_voltage * by_current - 1) / (by_voltage + by_current + 2)
  let phase_$loop = cph(gain_$loop) * 180 / pi
  let fc_$loop = -1
  let phase_at_$loop = -999
  meas ac fc_$loop when vdb(gain_$loop)=0 cross=last
  meas ac phase_at_$loop find phase_$loop at=fc_$loop
  let crossover_mhz = fc_$loop / 1e6
  let margin_deg = 180 + phase_at_$loop
  if fc_$loop < 0
    let margin_deg = -999
  end
  echo "fc_{$loop}_mhz = $&crossover_mhz"
  echo "pm_{$loop}_deg = $&margin_deg"
end

* settling error 90 ns after each step start; the level is extrapolated back from 250-450 ns,
* which removes the drift of the 100 mohm dc path (10 na into cy at 1 v from vcm)
tran 0.2n 2000n
let error_worst = 0
foreach start 50e-9 550e-9 1050e-9 1550e-9
  let at_early = $start + 90e-9
  let at_middle = $start + 250e-9
  let at_late = $start + 450e-9
  let level_early = -10
  let level_middle = 10
  let level_late = 10
  meas tran level_early find v(out_step) at=at_early
  meas tran level_middle find v(out_step) at=at_middle
  meas tran level_late find v(out_step) at=at_late
  let level_settled = level_late - (level_late - level_middle) * 360 / 200
  let error_here = abs(level_early - level_settled)
  if error_here > error_worst
    let error_worst = error_here
  end
end
let settle_error_ppm = error_worst * 1e6
echo "settle_error_ppm = $&settle_error_ppm"
.endc
.end
