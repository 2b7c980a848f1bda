* ota_fc_step: charge into inn per volt of a in loop-hold, and settling of 0.5 V chain steps each way
.include spice/tg.spice
.include spice/ota_fc.spice

vss vss 0 0
von on 0 {vdd}
voff off 0 0

* loop-hold: inp stepped by vs/2 through its step switch, out back to a through the hold gate, cx on a
vdd_hold vdd_hold 0 {vdd}
ibias_hold 0 ib_hold dc 10u
vstep step 0 pwl(0 1.5 10n 1.5 12n 1.5039 110n 1.5039 112n 1.5)
xstep step inp_hold on off vdd_hold vss tg
xhold a_hold out_hold on off vdd_hold vss tg wn=8u wp=20u
xcx a_hold 0 cap_cmim w=36.5u l=36.5u
vcharge a_hold inn_hold 0
xota_hold inp_hold inn_hold out_hold ib_hold vdd_hold vss ota_fc

* chain: c1-c2 in series from out to a, cy and cx on a; cy's far plate rests at 0.25 V and steps by
* 0.25 V up and back, then down and back, each moving 2 pC through the chain and out by 0.5 V, down then up
* 1 gohm across the chain sets its dc level, as the precharged capacitors do in the core; every gate has
* the size of its counterpart in the core and the integrator
vdd_chain vdd_chain 0 {vdd}
ibias_chain 0 ib_chain dc 10u
vcm cm 0 1.5
vdump dump 0 pwl(0 0.25 10n 0.25 12n 0.5 210n 0.5 212n 0.25 410n 0.25 412n 0 610n 0 612n 0.25)
xdump dump far_y on off vdd_chain vss tg wn=8u wp=20u
xcy far_y a_chain cap_cmim w=73u l=73u
xcx_chain a_chain 0 cap_cmim w=36.5u l=36.5u
xnear a_chain near_2 on off vdd_chain vss tg wn=8u wp=20u
xc2 far_2 near_2 cap_cmim w=73u l=73u
xlink far_2 near_1 on off vdd_chain vss tg wn=4u wp=10u
xc1 far_1 near_1 cap_cmim w=73u l=73u
xfar far_1 out_chain on off vdd_chain vss tg wn=4u wp=10u
cplate near_1 0 37f
rdc out_chain a_chain 1g
xota_chain cm a_chain out_chain ib_chain vdd_chain vss ota_fc

.option rshunt=1e12
.control
tran 0.05n 810n

* charge per volt into inn, each direction; the step is settled 98 ns after its edge
meas tran q_up integ i(vcharge) from=9n to=110n
meas tran q_down integ i(vcharge) from=109n to=210n
meas tran a_rest find v(a_hold) at=9n
meas tran a_step find v(a_hold) at=110n
meas tran a_back find v(a_hold) at=210n
let cin_up_ff = 1e15*q_up/(a_step - a_rest)
let cin_down_ff = 1e15*q_down/(a_back - a_step)
let cin_ff = abs(cin_up_ff)
if abs(cin_down_ff) > cin_ff
  let cin_ff = abs(cin_down_ff)
end

* each edge: error 90 ns after it against the level 190 ns after it, and the time until out stays
* within 1e-4 of the 0.5 V step
meas tran out_rest find v(out_chain) at=9n
meas tran low_end find v(out_chain) at=200n
meas tran high_end find v(out_chain) at=600n
let swing_down_v = out_rest - low_end
let swing_up_v = high_end - out_rest
let band = 1e-4*0.5
let out = v(out_chain)
let chain_error = 0
let chain_settle_ns = 0
foreach edge 10 210 410 610
  let at_90 = ($edge + 90)*1e-9
  let at_end = ($edge + 190)*1e-9
  let edge_time = $edge*1e-9
  meas tran level_90 find v(out_chain) at=at_90
  meas tran level_end find v(out_chain) at=at_end
  let error_here = abs(level_90 - level_end)/0.5
  if error_here > chain_error
    let chain_error = error_here
  end
  let k = length(time) - 1
  while time[k] > at_end
    let k = k - 1
  end
  let settle_here = 0
  while time[k] > edge_time
    if abs(out[k] - level_end) > band
      let settle_here = (time[k] - edge_time)*1e9
      break
    end
    let k = k - 1
  end
  echo "edge_$edge: error $&error_here, settled after $&settle_here ns"
  if settle_here > chain_settle_ns
    let chain_settle_ns = settle_here
  end
end

echo "cin_ff = $&cin_ff"
echo "cin_up_ff = $&cin_up_ff"
echo "cin_down_ff = $&cin_down_ff"
echo "chain_rest_v = $&out_rest"
echo "chain_low_v = $&low_end"
echo "chain_high_v = $&high_end"
echo "swing_down_v = $&swing_down_v"
echo "swing_up_v = $&swing_up_v"
echo "chain_error = $&chain_error"
echo "chain_settle_ns = $&chain_settle_ns"
.endc
.end
