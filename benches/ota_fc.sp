* ota_fc: open-loop gain, gbw into 4 pF, loop gain at beta = 1 and in the core's switched configurations, output swing, supply current
.include spice/tg.spice
.include spice/ota_fc.spice

vss vss 0 0
vcm cm 0 1.5

* open loop into 4 pF, closed at dc only
vdd_open vdd_open 0 {vdd}
ibias_open 0 ib_open dc 10u
xopen cm inn_open out_open ib_open vdd_open vss ota_fc
rservo out_open hold 1g
cservo hold 0 1
vdrive inn_open hold dc 0 ac 1
cload_open out_open 0 4p

* unity feedback into 2 pF, loop broken by double injection at the output
vdd_follow vdd_follow 0 {vdd}
ibias_follow 0 ib_follow dc 10u
xfollow cm inn_follow out_follow ib_follow vdd_follow vss ota_fc
vinject inn_follow out_follow dc 0 ac 1
iinject 0 inn_follow dc 0 ac 0
cload_follow out_follow 0 2p

* switched configurations, each loop broken at inn by double injection; the gate's own capacitance
* is comparable to the network's at a, so a voltage injection alone reads the margin about 7 deg high
von on 0 {vdd}
voff off 0 0

* loop-hold: out to a through the hold gate, cx on a
vdd_hold vdd_hold 0 {vdd}
ibias_hold 0 ib_hold dc 10u
xhold cm inn_hold out_hold ib_hold vdd_hold vss ota_fc
xhold_gate a_hold out_hold on off vdd_hold vss tg wn=8u wp=16u
xhold_cx a_hold 0 cap_cmim w=36.5u l=36.5u
vinject_hold inn_hold a_hold dc 0 ac 1
iinject_hold 0 inn_hold dc 0 ac 0

* loop-hold in z, cy dumped onto a as well
vdd_zero vdd_zero 0 {vdd}
ibias_zero 0 ib_zero dc 10u
xzero cm inn_zero out_zero ib_zero vdd_zero vss ota_fc
xzero_gate a_zero out_zero on off vdd_zero vss tg wn=8u wp=16u
xzero_cx a_zero 0 cap_cmim w=36.5u l=36.5u
xzero_dump a_zero y_zero on off vdd_zero vss tg wn=4u wp=8u
xzero_cy y_zero 0 cap_cmim w=73u l=73u
vinject_zero inn_zero a_zero dc 0 ac 1
iinject_zero 0 inn_zero dc 0 ac 0

* receiver: one storage capacitor from out to a, cx on a
vdd_receive vdd_receive 0 {vdd}
ibias_receive 0 ib_receive dc 10u
xreceive cm inn_receive out_receive ib_receive vdd_receive vss ota_fc
xreceive_cx a_receive 0 cap_cmim w=36.5u l=36.5u
xreceive_near a_receive near_receive on off vdd_receive vss tg wn=8u wp=16u
xreceive_c far_receive near_receive cap_cmim w=73u l=73u
xreceive_far far_receive out_receive on off vdd_receive vss tg wn=2u wp=4u
rreceive out_receive a_receive 1g
vinject_receive inn_receive a_receive dc 0 ac 1
iinject_receive 0 inn_receive dc 0 ac 0

* chain: c1-c2 in series from out to a, cx and cy on a
vdd_chain vdd_chain 0 {vdd}
ibias_chain 0 ib_chain dc 10u
xchain cm inn_chain out_chain ib_chain vdd_chain vss ota_fc
xchain_cx a_chain 0 cap_cmim w=36.5u l=36.5u
xchain_dump a_chain y_chain on off vdd_chain vss tg wn=4u wp=8u
xchain_cy y_chain 0 cap_cmim w=73u l=73u
xchain_near a_chain near_2 on off vdd_chain vss tg wn=8u wp=16u
xchain_c2 far_2 near_2 cap_cmim w=73u l=73u
xchain_link far_2 near_1 on off vdd_chain vss tg wn=4u wp=8u
xchain_c1 far_1 near_1 cap_cmim w=73u l=73u
xchain_far far_1 out_chain on off vdd_chain vss tg wn=2u wp=4u
cplate near_1 0 37f
rchain out_chain a_chain 1g
vinject_chain inn_chain a_chain dc 0 ac 1
iinject_chain 0 inn_chain dc 0 ac 0

* swing: inverting loop with an ideal 1/1000 attenuator, input common mode held at 1.5 V
vdd_swing vdd_swing 0 {vdd}
ibias_swing 0 ib_swing dc 10u
xswing cm inn_swing out_swing ib_swing vdd_swing vss ota_fc
vsweep sweep 0 dc 0
bfeedback inn_swing 0 v = 1.5 + (v(out_swing) - 1.5)/1000 - v(sweep)
cload_swing out_swing 0 4p

.option rshunt=1e12

.control
op
let idd_ua = -i(vdd_open)*1e6
set idd_text = "$&idd_ua"

ac dec 50 1 10g
let unity = -1
meas ac dc_gain_db find vdb(out_open) at=10
meas ac unity when vdb(out_open)=0 fall=1
if unity < 0
  echo "error: open-loop gain never crosses 0 dB"
  set failed
end
let gbw_mhz = unity/1e6
set gain_text = "$&dc_gain_db"
set gbw_text = "$&gbw_mhz"
let voltage_ratio = -v(out_follow)/v(inn_follow)
let voltage_hold = -v(a_hold)/v(inn_hold)
let voltage_zero = -v(a_zero)/v(inn_zero)
let voltage_receive = -v(a_receive)/v(inn_receive)
let voltage_chain = -v(a_chain)/v(inn_chain)
set voltage_plot = $curplot

* second run: current injection
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
alter @vinject_hold[acmag] = 0
alter @iinject_hold[acmag] = 1
alter @vinject_zero[acmag] = 0
alter @iinject_zero[acmag] = 1
alter @vinject_receive[acmag] = 0
alter @iinject_receive[acmag] = 1
alter @vinject_chain[acmag] = 0
alter @iinject_chain[acmag] = 1
ac dec 50 1 10g
let current_ratio = i(vinject)/(1 - i(vinject))
let loop = ({$voltage_plot}.voltage_ratio*current_ratio - 1)/({$voltage_plot}.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let crossover = -1
meas ac crossover when loop_db=0 fall=1
if crossover < 0
  echo "error: unity-feedback loop gain never crosses 0 dB"
  set failed
end
meas ac loop_phase find loop_deg at=crossover
let pm_deg = 180 + loop_phase
let fc_mhz = crossover/1e6
set pm_text = "$&pm_deg"
set fc_text = "$&fc_mhz"

* the switched configurations
let least_pm = pm_deg
foreach config hold zero receive chain
  let current_ratio = i(vinject_$config)/(1 - i(vinject_$config))
  let voltage_ratio = {$voltage_plot}.voltage_$config
  let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let crossover = -1
  meas ac crossover when loop_db=0 fall=1
  if crossover < 0
    echo "error: $config loop gain never crosses 0 dB"
    set failed
  end
  meas ac loop_phase find loop_deg at=crossover
  let config_pm = 180 + loop_phase
  let config_fc = crossover/1e6
  set pm_$config = "$&config_pm"
  set fc_$config = "$&config_fc"
  if config_pm < least_pm
    let least_pm = config_pm
  end
end
set least_text = "$&least_pm"

* open-loop gain a from the closed-loop slope g = a k/(a + k), k = 1000
dc vsweep -1.8m 1.8m 15u
let slope = deriv(v(out_swing))
let gain_db = db(1000*slope/(1000 - slope))
let level = v(out_swing)
let points = length(level)
let top = 0
let k = 1
while k < points
  if gain_db[k] > gain_db[top]
    let top = k
  end
  let k = k + 1
end
let floor = gain_db[top] - 6

* -6 dB points walking out from the peak, gain at both ends of the 1.0-2.0 V range
let swing_lo_v = -1
let k = top
while k > 0
  if gain_db[k-1] < floor
    let swing_lo_v = level[k-1] + (level[k] - level[k-1])*(floor - gain_db[k-1])/(gain_db[k] - gain_db[k-1])
    break
  end
  let k = k - 1
end
let swing_hi_v = -1
let k = top
while k < points - 1
  if gain_db[k+1] < floor
    let swing_hi_v = level[k] + (level[k+1] - level[k])*(gain_db[k] - floor)/(gain_db[k] - gain_db[k+1])
    break
  end
  let k = k + 1
end
let gain_1v0_db = -1
let gain_2v0_db = -1
let k = 1
while k < points
  if level[k-1] < 1.0
    if level[k] >= 1.0
      let gain_1v0_db = gain_db[k-1] + (gain_db[k] - gain_db[k-1])*(1.0 - level[k-1])/(level[k] - level[k-1])
    end
  end
  if level[k-1] < 2.0
    if level[k] >= 2.0
      let gain_2v0_db = gain_db[k-1] + (gain_db[k] - gain_db[k-1])*(2.0 - level[k-1])/(level[k] - level[k-1])
    end
  end
  let k = k + 1
end
if swing_lo_v < 0
  echo "error: gain does not fall 6 dB at the low end of the sweep"
  set failed
end
if swing_hi_v < 0
  echo "error: gain does not fall 6 dB at the high end of the sweep"
  set failed
end
if gain_1v0_db < 0
  echo "error: the sweep does not reach 1.0 V"
  set failed
end
if gain_2v0_db < 0
  echo "error: the sweep does not reach 2.0 V"
  set failed
end

if $?failed
  quit 1
end
echo "dc_gain_db = $gain_text"
echo "gbw_mhz = $gbw_text"
echo "pm_deg = $pm_text"
echo "fc_mhz = $fc_text"
echo "pm_hold_deg = $pm_hold"
echo "fc_hold_mhz = $fc_hold"
echo "pm_zero_deg = $pm_zero"
echo "fc_zero_mhz = $fc_zero"
echo "pm_receive_deg = $pm_receive"
echo "fc_receive_mhz = $fc_receive"
echo "pm_chain_deg = $pm_chain"
echo "fc_chain_mhz = $fc_chain"
echo "pm_least_deg = $least_text"
echo "idd_ua = $idd_text"
echo "swing_lo_v = $&swing_lo_v"
echo "swing_hi_v = $&swing_hi_v"
echo "gain_1v0_db = $&gain_1v0_db"
echo "gain_2v0_db = $&gain_2v0_db"
.endc
.end
