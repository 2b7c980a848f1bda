amp2: open-loop gain, bandwidth, phase margin, swing and supply current of the integrator and hold sizes
.include spice/amp2.spice

* open loop: dc feedback through 1 gohm, inn held by 1 F above a few nHz
* a: 3 pF load
vdda vdda 0 {vdd}
iba 0 iba 10u
vcma inpa 0 dc 1.5 ac 1
xa inpa inna outa iba vdda 0 amp2
cla outa 0 3p
rfa outa inna 1g
cfa inna 0 1

* h: hold sizes into the regulator's input, 10 pF with 1 Mohm
vddh vddh 0 {vdd}
ibh 0 ibh 10u
vcmh inph 0 dc 1.5 ac 1
xh inph innh outh ibh vddh 0 amp2 source_fingers=28 miller_side=52u zero_length=7.5u
clh outh 0 10p
rlh outh 0 1meg
rfh outh innh 1g
cfh innh 0 1

* u: unity configuration through a 1 kohm gate, 1 pF load; the loop is broken by a series source
vddu vddu 0 {vdd}
ibu 0 ibu 10u
vcmu inpu 0 1.5
xu inpu innu outu ibu vddu 0 amp2
clu outu 0 1p
vinject feedback outu dc 0 ac 1
rgate feedback innu 1k

* s: output level set by a shift in the dc feedback, as a fraction of vdd; inputs at 1.5 V
vdds vdds 0 {vdd}
ibs 0 ibs 10u
vcms inps 0 1.5
xs inps inns outs ibs vdds 0 amp2
cls outs 0 3p
vlevel level 0 0.5
bshift outs shifted v = v(level)*{vdd} - 1.5
rfs shifted inns 1g
cfs inns 0 1

* f: hold sizes following the 0.5 V tap before the logic supply is valid
vddf vddf 0 {vdd}
ibf 0 ibf 10u
vtap tap 0 0.5
xf tap outf outf ibf vddf 0 amp2 source_fingers=28 miller_side=52u zero_length=7.5u
clf outf 0 10p

.control
set noaskquit
op
let idd_ua = -i(vdda)*1e6
let idd_hold_ua = -i(vddh)*1e6
let offset_sys_mv = (v(outa) - 1.5)*1e3
let follower_error_mv = (v(outf) - 0.5)*1e3
print idd_ua idd_hold_ua offset_sys_mv follower_error_mv

ac dec 100 1 10g
let gain_a = db(v(outa))
let phase_a = 180/pi*cph(v(outa))
let gain_h = db(v(outh))
let phase_h = 180/pi*cph(v(outh))
let loop_u = -v(outu)/v(feedback)
let gain_u = db(loop_u)
let phase_u = 180/pi*cph(loop_u)
* last 0 dB crossing of each, so a gain shelf cannot hide a later crossover
meas ac gain_1hz find gain_a at=1
meas ac gain_10meg find gain_a at=10e6
meas ac cross_a when gain_a=0 cross=last
meas ac phase_at_a find phase_a when gain_a=0 cross=last
meas ac cross_h when gain_h=0 cross=last
meas ac phase_at_h find phase_h when gain_h=0 cross=last
meas ac cross_u when gain_u=0 cross=last
meas ac phase_at_u find phase_u when gain_u=0 cross=last
let dc_gain_db = gain_1hz
let gbw_mhz = cross_a/1e6
let gbw_product_mhz = 10*10^(gain_10meg/20)
let pm_unity_deg = 180 + phase_at_a
let gbw_hold_mhz = cross_h/1e6
let pm_hold_deg = 180 + phase_at_h
let gbw_light_mhz = cross_u/1e6
let pm_light_deg = 180 + phase_at_u
print dc_gain_db gbw_mhz gbw_product_mhz pm_unity_deg gbw_hold_mhz pm_hold_deg gbw_light_mhz pm_light_deg

* gain against output level from a dc sweep of the shift; the swing is where it stays at 90 dB or more
dc vlevel 0.05 0.99 0.002
let out_level = v(outs)
let gain_s = db(deriv(v(outs))/deriv(v(inps) - v(inns)))
meas dc level_lo find out_level when gain_s=90 rise=1
meas dc level_hi find out_level when gain_s=90 fall=last
meas dc gain_lo find gain_s when out_level=0.5
meas dc gain_hi find gain_s when out_level=2.5
let swing_lo_v = level_lo
let swing_hi_v = level_hi
let gain_at_0v5_db = gain_lo
let gain_at_2v5_db = gain_hi
print swing_lo_v swing_hi_v gain_at_0v5_db gain_at_2v5_db
.endc
.end
