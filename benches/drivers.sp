* drivers: switch-control delays through the kit buffer, level shifter and driver, four switches of load;
* blank_ns is how long a switch that opens and one that closes on the same edge are both open
.include spice/lvlshift.spice
.include spice/driver.spice
.include spice/monitor.spice
.include spice/tg.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* one control bit from the sequencer's bridge: 0.3 ns edges through 50 ohm
vctl ctl_s 0 pulse(0 {vddl} 100n 0.3n 0.3n 99.7n 200n)
rctl ctl_s ctl_a 50
xbuf ctl ctl_a vddl 0 sg13g2_buf_1

xmonitor vddl force vdd 0 monitor
xdrv ctl force 0 sw swb vddl vdd 0 driver
xl1 l1 0 sw swb vdd 0 tg wn=8u wp=16u
xl2 l2 0 sw swb vdd 0 tg wn=8u wp=16u
xl3 l3 0 sw swb vdd 0 tg wn=8u wp=16u
xl4 l4 0 sw swb vdd 0 tg wn=8u wp=16u

.control
tran 0.05n 400n
meas tran t_in_rise when v(ctl_a)={vddl/2} rise=1
meas tran t_sw_rise when v(sw)={vdd/2} rise=1
meas tran t_swb_fall when v(swb)={vdd/2} fall=1
meas tran t_in_fall when v(ctl_a)={vddl/2} fall=1
meas tran t_sw_fall when v(sw)={vdd/2} fall=1
meas tran force_v avg v(force) from=300n to=400n
meas tran t_swb_rise when v(swb)={vdd/2} rise=1
let close = (t_sw_rise - t_in_rise) * 1e9
let close_b = (t_swb_fall - t_in_rise) * 1e9
let open = (t_sw_fall - t_in_fall) * 1e9
let open_b = (t_swb_rise - t_in_fall) * 1e9
let blank = min(close, close_b) - max(open, open_b)
echo "close_ns = $&close"
echo "close_b_ns = $&close_b"
echo "open_ns = $&open"
echo "open_b_ns = $&open_b"
echo "blank_ns = $&blank"
.endc
.end
