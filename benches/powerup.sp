* powerup: vdd comes up first, vddl 4 us later, reset 2 us after that; vout must sit at vlo until the first word
.include benches/dac_setup.sp

* supplies ramp from zero; the reference follows vdd, as a reference buffer on vdd would
vdd vdd_s 0 pwl(0 0 0.2u 0 2.2u {vdd})
vidd vdd_s vdd 0
vddl vddl_s 0 pwl(0 0 6u 0 8u {vddl})
viddl vddl_s vddl 0
vref vref_s 0 pwl(0 0 0.2u 0 2.2u 2.0)
rref vref_s vref 10
cref vref 0 100p

* clock from the start (it swings with vddl), reset released at 10 us
vclk clk_s 0 pulse(0 1.2 49.5n 1n 1n 49n 100n)
rclk clk_s clk_raw 50
bclk clk 0 v=v(clk_raw)*v(vddl)/1.2
vrst rst_s 0 pwl(0 0 10u 0 10.001u {vddl})
rrst rst_s rst_n 1k

astim [load_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] stimulus
.model stimulus d_source(input_file="$ROOT/benches/powerup.vec")

.control
save v(vout) v(vdd) v(vddl)
tran 2n 17.85u
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(vout) v(vdd) v(vddl)
.endc
.end
