* supplies, reference, clock and reset of the DAC benches
* supplies through current meters; the reference through its source resistance
vdd vdd_s 0 {vdd}
vidd vdd_s vdd 0
vddl vddl_s 0 {vddl}
viddl vddl_s vddl 0
vref vref_s 0 2.0
rref vref_s vref 10
cref vref 0 100p

* 10 MHz clock, 1 ns edges, rising edges at 50 ns + k x 100 ns; reset released at 1 us
vclk clk_s 0 pulse(0 {vddl} 49.5n 1n 1n 49n 100n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 1u 0 1.001u {vddl})
rrst rst_s rst_n 1k

