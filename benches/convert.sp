* convert: held output against 0.5 V + code x lsb at codes 0 256 512 768 1023
.include spice/maecid.spice
.include spice/tg.spice
.include spice/lvlshift.spice
.include spice/driver.spice
.include spice/blanking.spice
.include spice/ladder.spice
.include spice/ucg_core.spice
.include spice/integrator.spice
.include spice/hold.spice
.include spice/ota_fc.spice
.include spice/amp2.spice
.include spice/bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies through current meters; the reference through its source resistance
vdd vdd_s 0 {vdd}
vidd vdd_s vdd 0
vddl vddl_s 0 {vddl}
viddl vddl_s vddl 0
vref vref_s 0 2.0
rref vref_s vref 10
cref vref 0 100p

* 10 MHz clock, 1 ns edges; reset released at 1 us
vclk clk_s 0 pulse(0 {vddl} 49.5n 1n 1n 49n 100n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 1u 0 1.001u {vddl})
rrst rst_s rst_n 1k

* load and code from the vector file, 1 ns edges through 1 kohm
astim [load_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] stimulus
.model stimulus d_source(input_file="$ROOT/benches/convert.vec")
abits [load_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [load_s c9_s c8_s c7_s c6_s c5_s c4_s c3_s c2_s c1_s c0_s] bits
.model bits dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n
rload load_s load 1k
rc9 c9_s c9 1k
rc8 c8_s c8 1k
rc7 c7_s c7 1k
rc6 c6_s c6 1k
rc5 c5_s c5 1k
rc4 c4_s c4 1k
rc3 c3_s c3 1k
rc2 c2_s c2 1k
rc1 c1_s c1 1k
rc0 c0_s c0 1k

xdac vref vout clk rst_n load c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 busy vdd vddl 0 maecid

* regulator input: 10 pF in parallel with 1 Mohm
creg vout 0 10p
rreg vout 0 1meg

.control
save v(vout) v(xdac.vint) v(busy)
tran 2n 23u
set wr_singlescale
set wr_vecnames
wrdata convert.txt v(vout) v(xdac.vint) v(busy)
.endc
.end
