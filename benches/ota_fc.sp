* ota_fc: open-loop gain, gbw into 4 pF, phase margin at beta = 1 with 2 pF, output swing, supply current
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

* swing: inverting loop with an ideal 1/1000 attenuator, input common mode held at 1.5 V
vdd_swing vdd_swing 0 {vdd}
ibias_swing 0 ib_swing dc 10u
xswing cm inn_swing out_swing ib_swing vdd_swing vss ota_fc
vsweep sweep 0 dc 0
bfeedback inn_swing 0 v = 1.5 + (v(out_swing) - 1.5)/1000 - v(sweep)
cload_swing out_swing 0 4p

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
set voltage_plot = $curplot

* second run: current injection
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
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
echo "idd_ua = $idd_text"
echo "swing_lo_v = $&swing_lo_v"
echo "swing_hi_v = $&swing_hi_v"
echo "gain_1v0_db = $&gain_1v0_db"
echo "gain_2v0_db = $&gain_2v0_db"
.endc
.end
