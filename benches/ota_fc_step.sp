* ota_fc_step: charge into inn per volt of a in loop-hold, and settling of a 0.5 V chain step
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
xhold a_hold out_hold on off vdd_hold vss tg wn=8u wp=16u
xcx a_hold 0 cap_cmim w=36.5u l=36.5u
vcharge a_hold inn_hold 0
xota_hold inp_hold inn_hold out_hold ib_hold vdd_hold vss ota_fc

* chain: c1-c2 in series from out to a, cy and cx on a; cy's far plate steps 0.25 V and back,
* which moves 2 pC through the chain and out by 0.5 V
* 1 gohm across the chain sets its dc level, as the precharged capacitors do in the core
vdd_chain vdd_chain 0 {vdd}
ibias_chain 0 ib_chain dc 10u
vcm cm 0 1.5
vdump dump 0 pwl(0 0 10n 0 12n 0.25 210n 0.25 212n 0)
xdump dump far_y on off vdd_chain vss tg wn=4u wp=8u
xcy far_y a_chain cap_cmim w=73u l=73u
xcx_chain a_chain 0 cap_cmim w=36.5u l=36.5u
xnear a_chain near_2 on off vdd_chain vss tg wn=8u wp=16u
xc2 far_2 near_2 cap_cmim w=73u l=73u
xlink far_2 near_1 on off vdd_chain vss tg wn=4u wp=8u
xc1 far_1 near_1 cap_cmim w=73u l=73u
xfar far_1 out_chain on off vdd_chain vss tg wn=2u wp=4u
cplate near_1 0 37f
rdc out_chain a_chain 1g
xota_chain cm a_chain out_chain ib_chain vdd_chain vss ota_fc

.option rshunt=1e12
.control
tran 0.05n 410n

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

* chain error at 90 ns after each edge against the level 190 ns after it
meas tran out_rest find v(out_chain) at=9n
meas tran low_90 find v(out_chain) at=100n
meas tran low_end find v(out_chain) at=200n
meas tran high_90 find v(out_chain) at=300n
meas tran high_end find v(out_chain) at=400n
let swing_v = out_rest - low_end
let error_down = abs(low_90 - low_end)/swing_v
let error_up = abs(high_90 - high_end)/swing_v
let chain_error = error_down
if error_up > chain_error
  let chain_error = error_up
end

* time from each edge until out stays within 1e-4 of the step
let out = v(out_chain)
let band = 1e-4*swing_v
let settle_down_ns = 0
let settle_up_ns = 0
let k = length(time) - 1
while time[k] > 210n
  if abs(out[k] - high_end) > band
    let settle_up_ns = (time[k] - 210n)*1e9
    break
  end
  let k = k - 1
end
while time[k] > 200n
  let k = k - 1
end
while time[k] > 10n
  if abs(out[k] - low_end) > band
    let settle_down_ns = (time[k] - 10n)*1e9
    break
  end
  let k = k - 1
end
let chain_settle_ns = settle_down_ns
if settle_up_ns > chain_settle_ns
  let chain_settle_ns = settle_up_ns
end

echo "cin_ff = $&cin_ff"
echo "cin_up_ff = $&cin_up_ff"
echo "cin_down_ff = $&cin_down_ff"
echo "chain_swing_v = $&swing_v"
echo "chain_error = $&chain_error"
echo "chain_settle_ns = $&chain_settle_ns"
.endc
.end
