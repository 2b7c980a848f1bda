* drivers: blanking window and switch-control delay, one channel loaded with four switches
.include spice/lvlshift.spice
.include spice/driver.spice
.include spice/blanking.spice
.include spice/tg.spice

vdd vdd 0 {vdd}
vddl vddl_s 0 {vddl}
rvddl vddl_s vddl 1
vss vss 0 0

* clock and one control bit, 1 ns edges through 50 ohm; the control follows the clock by 1.5 ns
vclk clk_s 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
rclk clk_s clk 50
vctl ctl_s 0 pulse(0 {vddl} 151.5n 0.3n 0.3n 99.7n 200n)
rctl ctl_s ctl 50

xblank clk vddl en force valid vdd vss blanking
xdrv ctl en force vdd sw swb vddl vdd vss driver
xl1 l1 vss sw swb vdd vss tg
xl2 l2 vss sw swb vdd vss tg
xl3 l3 vss sw swb vdd vss tg
xl4 l4 vss sw swb vdd vss tg
* loads of the blanking output: 24 more drivers
cen en vss 100f

.control
tran 0.02n 600n
meas tran t_clk when v(clk)={vddl/2} rise=2
meas tran t_en_fall when v(en)={vdd/2} fall=2
meas tran t_en_rise when v(en)={vdd/2} rise=2
meas tran t_ctl when v(ctl)={vddl/2} rise=1
meas tran t_sw when v(sw)={vdd/2} rise=1
meas tran t_swf when v(sw)={vdd/2} fall=1
let blank = (t_en_rise - t_en_fall) * 1e9
let lead = (t_ctl - t_en_fall) * 1e9
let shift = (t_sw - t_en_rise) * 1e9
echo "blank_ns = $&blank"
echo "blank_lead_ns = $&lead"
echo "sw_after_window_ns = $&shift"
meas tran vforce avg v(force) from=500n to=600n
echo "force_v = $&vforce"
.endc
.end
