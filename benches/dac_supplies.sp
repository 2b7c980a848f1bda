* supplies, reference, clock and reset of the DAC benches
* supplies through current meters; the reference through its source resistance
* everything ramps up from zero in 1 us, where the operating point is trivial at every corner
vdd vdd_s 0 pwl(0 0 0.2u 0 1.2u {vdd})
vidd vdd_s vdd 0
vddl vddl_s 0 pwl(0 0 0.2u 0 1.2u {vddl})
viddl vddl_s vddl 0
vref vref_s 0 pwl(0 0 0.2u 0 1.2u 2.0)
rref vref_s vref 10
cref vref 0 100p

* 10 MHz clock, 1 ns edges, rising edges at 50 ns + k x 100 ns, swinging with vddl; reset released at 2 us
vclk clk_s 0 pulse(0 1.2 49.5n 1n 1n 49n 100n)
rclk clk_s clk_raw 50
bclk clk 0 v=v(clk_raw)*v(vddl)/1.2
vrst rst_s 0 pwl(0 0 2u 0 2.001u {vddl})
rrst rst_s rst_n 1k

