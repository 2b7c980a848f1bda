startup: bias reference after a 1 ms and a 100 ns supply ramp
.include spice/bias.spice

* slow copy, 1 ms ramp from 10 us
vslow source_slow 0 pwl(0 0 10u 0 1010u {vdd})
rslow source_slow supply_slow 10
xslow ota1_slow ota2_slow int_slow buf_slow supply_slow 0 bias
vota1_slow ota1_slow load1_slow 0
vota2_slow ota2_slow load2_slow 0
vint_slow int_slow load3_slow 0
vbuf_slow buf_slow load4_slow 0
xload1_slow load1_slow load1_slow 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xload2_slow load2_slow load2_slow 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xload3_slow load3_slow load3_slow 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xload4_slow load4_slow load4_slow 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* leakage that holds the core off, as silicon may: only the start-up device can lift it
rleak_p_slow supply_slow xslow.ptat_gate_p 10meg
rleak_n_slow xslow.ptat_gate_n 0 10meg

* fast copy, 100 ns ramp from 10 us
vfast source_fast 0 pwl(0 0 10u 0 10.1u {vdd})
rfast source_fast supply_fast 10
xfast ota1_fast ota2_fast int_fast buf_fast supply_fast 0 bias
vota1_fast ota1_fast load1_fast 0
xload1_fast load1_fast load1_fast 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xload2_fast ota2_fast ota2_fast 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xload3_fast int_fast int_fast 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xload4_fast buf_fast buf_fast 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
rleak_p_fast supply_fast xfast.ptat_gate_p 10meg
rleak_n_fast xfast.ptat_gate_n 0 10meg

.control
tran 10n 1110u 0 50n
let last = length(time) - 1
let supply = v(source_slow)[last]
let settle = vector(2)
let final = vector(2)
let peak = vector(2)
let failed = 0
let copy = 0

* settle: from the supply's 90 % point to the last sample outside the 5 % band, clamped at zero
* relational operators are written gt/lt, since > and < redirect output in control lines
* a copy that never starts is given the whole run after its supply's 90 % point, which fails its row
foreach ramp slow fast
  let current = i(vota1_$ramp)
  let current_final = current[last]
  let above = v(supply_$ramp) gt 0.9 * supply
  if vecmax(above) lt 0.5
    echo "startup: the $ramp supply never reached 90 %"
    let failed = 1
  end
  let supply_time = vecmin(time + 1 * (1 - above))
  if current_final lt 1e-6
    echo "startup: the $ramp copy never started"
    let settle[copy] = (time[last] - supply_time) * 1e6
  else
    let tail = time gt (time[last] - 20e-6)
    if vecmax(tail * abs(current - current_final)) gt 0.01 * abs(current_final)
      echo "startup: the $ramp copy is still moving at the end of the run"
      let failed = 1
    end
    let outside = abs(current - current_final) gt 0.05 * abs(current_final)
    let exit_time = vecmax(time * outside)
    let settle[copy] = (exit_time - supply_time) * 1e6
  end
  let final[copy] = current_final * 1e6
  let peak[copy] = vecmax(current) * 1e6
  let copy = copy + 1
end

* own supply current of the slow copy, outputs excluded
let outputs = i(vota1_slow) + i(vota2_slow) + i(vint_slow) + i(vbuf_slow)
let own_supply = (-i(vslow)[last] - outputs[last]) * 1e6

if failed gt 0
  echo "startup: measurement failed"
  quit 1
end
let slow_settle = settle[0]
let fast_settle = settle[1]
if slow_settle lt 0
  let slow_settle = 0
end
if fast_settle lt 0
  let fast_settle = 0
end
let slow_final = final[0]
let fast_final = final[1]
let fast_peak = peak[1]
echo "slow_settle_us = $&slow_settle"
echo "fast_settle_us = $&fast_settle"
echo "slow_final_ua = $&slow_final"
echo "fast_final_ua = $&fast_final"
echo "fast_peak_ua = $&fast_peak"
echo "supply_ua = $&own_supply"
.endc
.end
