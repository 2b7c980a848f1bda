* stability_blocks: loop gain of every amplifier in each switched configuration, on the real blocks
.include spice/tg.spice
.include spice/tg_dummy.spice
.include spice/ota_fc.spice
.include spice/amp2.spice
.include spice/bias.spice
.include spice/ladder.spice
.include spice/ucg_core.spice
.include spice/integrator.spice
.include spice/hold.spice

* the analog blocks of one DAC with every switch held open (0) or closed (1)
.subckt held_dac vdd reference
+ ha=0 hb=0 n1=0 n2=0 n3=0 n4=0 f1=0 f2=0 f3=0 f4=0 t=0 ch=0 su=0 sd=0 sr=0 i=0 d=0 ir=0
+ wt0=0 wb0=0 wt1=0 wb1=0 nt0=0 nb0=0 nt1=0 nb1=0 fw0=0 fw1=0 fn0=0 fn1=0 pr=0

* switch enables and their complements
vha ha 0 {ha*vdd}
vha_b ha_b 0 {(1-ha)*vdd}
vhb hb 0 {hb*vdd}
vhb_b hb_b 0 {(1-hb)*vdd}
vn1 n1 0 {n1*vdd}
vn1_b n1_b 0 {(1-n1)*vdd}
vn2 n2 0 {n2*vdd}
vn2_b n2_b 0 {(1-n2)*vdd}
vn3 n3 0 {n3*vdd}
vn3_b n3_b 0 {(1-n3)*vdd}
vn4 n4 0 {n4*vdd}
vn4_b n4_b 0 {(1-n4)*vdd}
vf1 f1 0 {f1*vdd}
vf1_b f1_b 0 {(1-f1)*vdd}
vf2 f2 0 {f2*vdd}
vf2_b f2_b 0 {(1-f2)*vdd}
vf3 f3 0 {f3*vdd}
vf3_b f3_b 0 {(1-f3)*vdd}
vf4 f4 0 {f4*vdd}
vf4_b f4_b 0 {(1-f4)*vdd}
vt t 0 {t*vdd}
vt_b t_b 0 {(1-t)*vdd}
vch ch 0 {ch*vdd}
vch_b ch_b 0 {(1-ch)*vdd}
vsu su 0 {su*vdd}
vsu_b su_b 0 {(1-su)*vdd}
vsd sd 0 {sd*vdd}
vsd_b sd_b 0 {(1-sd)*vdd}
vsr sr 0 {sr*vdd}
vsr_b sr_b 0 {(1-sr)*vdd}
vi i 0 {i*vdd}
vi_b i_b 0 {(1-i)*vdd}
vd d 0 {d*vdd}
vd_b d_b 0 {(1-d)*vdd}
vir ir 0 {ir*vdd}
vir_b ir_b 0 {(1-ir)*vdd}
vwt0 wt0 0 {wt0*vdd}
vwt0_b wt0_b 0 {(1-wt0)*vdd}
vwb0 wb0 0 {wb0*vdd}
vwb0_b wb0_b 0 {(1-wb0)*vdd}
vwt1 wt1 0 {wt1*vdd}
vwt1_b wt1_b 0 {(1-wt1)*vdd}
vwb1 wb1 0 {wb1*vdd}
vwb1_b wb1_b 0 {(1-wb1)*vdd}
vnt0 nt0 0 {nt0*vdd}
vnt0_b nt0_b 0 {(1-nt0)*vdd}
vnb0 nb0 0 {nb0*vdd}
vnb0_b nb0_b 0 {(1-nb0)*vdd}
vnt1 nt1 0 {nt1*vdd}
vnt1_b nt1_b 0 {(1-nt1)*vdd}
vnb1 nb1 0 {nb1*vdd}
vnb1_b nb1_b 0 {(1-nb1)*vdd}
vfw0 fw0 0 {fw0*vdd}
vfw0_b fw0_b 0 {(1-fw0)*vdd}
vfw1 fw1 0 {fw1*vdd}
vfw1_b fw1_b 0 {(1-fw1)*vdd}
vfn0 fn0 0 {fn0*vdd}
vfn0_b fn0_b 0 {(1-fn0)*vdd}
vfn1 fn1 0 {fn1*vdd}
vfn1_b fn1_b 0 {(1-fn1)*vdd}
vpr pr 0 {pr*vdd}

* reference through its source resistance, taps and bias
rref reference vref 10
cref vref 0 100p
xladder vref vcm vcm_h vcm_g vs_hi vs_lo 0 ladder
xbias ib1 ib2 ibi ibh vdd 0 bias

* blocks as in the DAC
xcore a b o1 o2 s vcm_g vs_hi vs_lo ib1 ib2
+ ha ha_b hb hb_b n1 n1_b n2 n2_b n3 n3_b n4 n4_b f1 f1_b f2 f2_b f3 f3_b f4 f4_b t t_b ch ch_b su su_b sd sd_b sr sr_b
+ vdd 0 ucg_core
xint s a b vint vcm ibi i i_b d d_b ir ir_b vdd 0 integrator
xhold vint vcm vcm_h vref vout ibh
+ wt0 wt0_b wb0 wb0_b wt1 wt1_b wb1 wb1_b nt0 nt0_b nb0 nb0_b nt1 nt1_b nb1 nb1_b
+ fw0 fw0_b fw1 fw1_b fn0 fn0_b fn1 fn1_b pr vdd 0 hold

* regulator input
creg vout 0 10p
rreg vout 0 1meg

* a feedback path that is capacitive alone has no dc level; 1 gohm from each output to its inverting
* input (and to the hold's series node m) sets it and is far above every impedance near crossover
rdc_o1 o1 a 1g
rdc_o2 o2 b 1g
rdc_vint vint s 1g
rdc_vout vout xhold.g 1g
rdc_m xhold.m xhold.g 1g

* test currents into every amplifier's output, inverting and non-inverting input
iinject_o1 0 o1 dc 0 ac 0
iinject_a 0 a dc 0 ac 0
iinject_p1 0 xcore.p1 dc 0 ac 0
iinject_o2 0 o2 dc 0 ac 0
iinject_b 0 b dc 0 ac 0
iinject_p2 0 xcore.p2 dc 0 ac 0
iinject_vint 0 vint dc 0 ac 0
iinject_s 0 s dc 0 ac 0
iinject_vcm 0 vcm dc 0 ac 0
iinject_vout 0 vout dc 0 ac 0
iinject_g 0 xhold.g dc 0 ac 0
iinject_vcm_h 0 vcm_h dc 0 ac 0
.ends held_dac

vdd vdd 0 {vdd}
vreference reference 0 2.0

* safe state: every core capacitor shorted, every amplifier at unity, vout preset
xsafe vdd reference held_dac ha=1 hb=1 n1=1 n2=1 n3=1 n4=1 f1=1 f2=1 f3=1 f4=1 d=1 ir=1 sr=1
+ fw0=1 fn0=1 pr=1
* rest, t4 and td: c1..c4 on s, cy in the feedback
xtransfer vdd reference held_dac ha=1 hb=1 n1=1 n2=1 f3=1 f4=1 t=1 sr=1 i=1 fw0=1 fn0=1
* first z: cy emptied through its own switches, integrator at unity, c1..c4 on s
xz_empty vdd reference held_dac ha=1 hb=1 n1=1 n2=1 f3=1 f4=1 t=1 sr=1 i=1 ir=1 fw0=1 fn0=1
* second z: cy on a and b, c1..c4 on s for the first half, then off
xz_dump_s vdd reference held_dac ha=1 hb=1 n1=1 n2=1 f3=1 f4=1 t=1 sr=1 d=1 ir=1 fw0=1 fn0=1
xz_dump vdd reference held_dac ha=1 hb=1 sr=1 d=1 ir=1 fw0=1 fn0=1
* c: cy dumped into both chains
xchain vdd reference held_dac n1=1 ch=1 f2=1 n3=1 f4=1 d=1 ir=1 sr=1 fw0=1 fn0=1
* u1: both on loop-hold, then the input step with one unit (d = 1) or none (d = 0)
xu1_hold vdd reference held_dac ha=1 hb=1 sr=1 i=1 fw0=1 fn0=1
xu1_one vdd reference held_dac ha=1 n3=1 f3=1 su=1 i=1 fw0=1 fn0=1
xu1_none vdd reference held_dac n1=1 f1=1 n3=1 f3=1 su=1 i=1 fw0=1 fn0=1
* u2: one capacitor in each loop
xu2 vdd reference held_dac n1=1 f1=1 n3=1 f3=1 sr=1 i=1 fw0=1 fn0=1
* h: the free word or null capacitor samples vint
xh_word vdd reference held_dac ha=1 hb=1 n1=1 n2=1 f3=1 f4=1 sr=1 i=1 wt1=1 wb1=1 fw0=1 fn0=1
xh_null vdd reference held_dac ha=1 hb=1 n1=1 n2=1 f3=1 f4=1 sr=1 i=1 nt1=1 nb1=1 fw0=1 fn0=1

* rshunt gives the plates that every open switch leaves floating a dc level
.option rshunt=1e12 klu

.control
op

* every amplifier output at its level, or the operating point failed
let level_error = abs(v(xsafe.vout) - 0.5)
foreach copy safe transfer z_empty z_dump_s z_dump chain u1_hold u1_one u1_none u2 h_word h_null
  foreach node o1 o2 vint
    let deviation = abs(v(x{$copy}.{$node}) - 1.5)
    if deviation > level_error
      let level_error = deviation
    end
  end
  strcmp preset $copy safe
  if $preset ne 0
    let deviation = abs(v(x{$copy}.vout) - 1.5)
    if deviation > level_error
      let level_error = deviation
    end
  end
end
if level_error > 0.1
  echo "error: an amplifier output is $&level_error V from its level, the operating point failed"
  quit 1
end

* one ac run for each test current, switched on in every copy at once; each run's node voltages
* are a column of the impedance matrix at the amplifier nodes
set previous = none
foreach node o1 a p1 o2 b p2 vint s vcm vout g vcm_h
  foreach copy safe transfer z_empty z_dump_s z_dump chain u1_hold u1_one u1_none u2 h_word h_null
    alter @i.x{$copy}.iinject_{$node}[acmag] = 1
    strcmp first $previous none
    if $first ne 0
      alter @i.x{$copy}.iinject_{$previous}[acmag] = 0
    end
  end
  ac dec 30 100k 10g
  set run_{$node} = $curplot
  set previous = $node
end

let worst_ota = 1000
let worst_int = 1000
let worst_buf = 1000
let missing = 0
foreach copy safe transfer z_empty z_dump_s z_dump chain u1_hold u1_one u1_none u2 h_word h_null
  let amp_index = 0
  foreach amp ota1 ota2 int buf
    strcmp differs $amp ota1
    if $differs eq 0
      set out = o1
      set inn = a
      set inp = xcore.p1
      set run_out = $run_o1
      set run_inn = $run_a
      set run_inp = $run_p1
    end
    strcmp differs $amp ota2
    if $differs eq 0
      set out = o2
      set inn = b
      set inp = xcore.p2
      set run_out = $run_o2
      set run_inn = $run_b
      set run_inp = $run_p2
    end
    strcmp differs $amp int
    if $differs eq 0
      set out = vint
      set inn = s
      set inp = vcm
      set run_out = $run_vint
      set run_inn = $run_s
      set run_inp = $run_vcm
    end
    strcmp differs $amp buf
    if $differs eq 0
      set out = vout
      set inn = xhold.g
      set inp = vcm_h
      set run_out = $run_vout
      set run_inn = $run_g
      set run_inp = $run_vcm_h
    end

    * impedances at the output (1), inverting (2) and non-inverting input (3)
    let z11 = {$run_out}.v(x{$copy}.{$out})
    let z21 = {$run_out}.v(x{$copy}.{$inn})
    let z31 = {$run_out}.v(x{$copy}.{$inp})
    let z12 = {$run_inn}.v(x{$copy}.{$out})
    let z22 = {$run_inn}.v(x{$copy}.{$inn})
    let z32 = {$run_inn}.v(x{$copy}.{$inp})
    let z13 = {$run_inp}.v(x{$copy}.{$out})
    let z23 = {$run_inp}.v(x{$copy}.{$inn})
    let z33 = {$run_inp}.v(x{$copy}.{$inp})
    let freq = real({$run_out}.frequency)

    * the rest of the circuit is reciprocal, so the amplifier's forward transadmittances are what
    * makes the admittance matrix asymmetric; the loop broken at the output follows from them
    let det = z11*(z22*z33 - z23*z32) - z12*(z21*z33 - z23*z31) + z13*(z21*z32 - z22*z31)
    let forward_n = ((z21 - z12)*z33 + z13*z32 - z23*z31) / det
    let forward_p = (z12*z23 - z13*z22 - z21*z32 + z22*z31) / det
    let returned = forward_n*z21 + forward_p*z31
    let gain = returned / (1 - returned)

    * last 0 db crossing, phase unwrapped from the lowest frequency
    let level = db(gain)
    let phase = cph(gain) * 180 / pi
    let phase = phase - 360 * floor((phase[0] + 180) / 360)
    let points = length(level)
    let last = points - 2
    let position = vector(points - 1) + 1
    let before = level[0,$&last]
    let after = level[1,$&last+1]
    let found = vecmax((before gt 0) * (after le 0) * position)
    if found < 1
      echo "error: the $amp loop in $copy never crosses 0 dB"
      let missing = missing + 1
    else
      let k = found - 1
      let fraction = level[$&k] / (level[$&k] - level[$&k+1])
      let crossover_mhz = exp(ln(freq[$&k]) + fraction * (ln(freq[$&k+1]) - ln(freq[$&k]))) / 1e6
      let margin = 180 + phase[$&k] + fraction * (phase[$&k+1] - phase[$&k])
      echo "fc_{$copy}_{$amp}_mhz = $&crossover_mhz"
      echo "pm_{$copy}_{$amp}_deg = $&margin"
      if amp_index < 2 & margin < worst_ota
        let worst_ota = margin
      end
      if amp_index = 2 & margin < worst_int
        let worst_int = margin
      end
      if amp_index = 3 & margin < worst_buf
        let worst_buf = margin
      end
    end
    let amp_index = amp_index + 1
  end
end

if missing > 0
  echo "error: $&missing loops without a crossover, no row figures"
  quit 1
end
echo "pm_ota_deg = $&worst_ota"
echo "pm_int_deg = $&worst_int"
echo "pm_buf_deg = $&worst_buf"
.endc
.end
