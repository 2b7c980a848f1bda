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

* supplies and reference through their source resistance
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vddl vddl_s 0 {vddl}
rvddl vddl_s vddl 0.5
vref vref_s 0 2.0
rref vref_s vref 10
cref vref 0 100p

* 10 MHz clock, 1 ns edges, rising edges at 50 ns + k x 100 ns
vclk clk_s 0 pulse(0 {vddl} 49.5n 1n 1n 49n 100n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 230n 0 231n {vddl})
rrst rst_s rst_n 1k

* load pulses, 100 ns wide around a rising edge, then a code per frame
vload load_s 0 pwl(0 0
+ 29.0u 0 29.001u {vddl} 29.1u {vddl} 29.101u 0
+ 32.0u 0 32.001u {vddl} 32.1u {vddl} 32.101u 0
+ 35.0u 0 35.001u {vddl} 35.1u {vddl} 35.101u 0
+ 38.0u 0 38.001u {vddl} 38.1u {vddl} 38.101u 0)
rld load_s load 1k

* codes: 0 until 28.9 us, then 256, 512, 768, 1023
vc9 c9_s 0 pwl(0 0 31.9u 0 31.901u {vddl})
vc8 c8_s 0 pwl(0 0 28.9u 0 28.901u {vddl} 31.9u {vddl} 31.901u 0 34.9u 0 34.901u {vddl})
vc7 c7_s 0 pwl(0 0 37.9u 0 37.901u {vddl})
vc6 c6_s 0 pwl(0 0 37.9u 0 37.901u {vddl})
vc5 c5_s 0 pwl(0 0 37.9u 0 37.901u {vddl})
vc4 c4_s 0 pwl(0 0 37.9u 0 37.901u {vddl})
vc3 c3_s 0 pwl(0 0 37.9u 0 37.901u {vddl})
vc2 c2_s 0 pwl(0 0 37.9u 0 37.901u {vddl})
vc1 c1_s 0 pwl(0 0 37.9u 0 37.901u {vddl})
vc0 c0_s 0 pwl(0 0 37.9u 0 37.901u {vddl})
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
tran 2n 41.2u 26u
meas tran v0 find v(vout) at=31.6u
meas tran v256 find v(vout) at=34.6u
meas tran v512 find v(vout) at=37.6u
meas tran v768 find v(vout) at=40.6u
meas tran v1023 find v(vout) at=41.19u
wrdata convert.txt v(vout) v(xdac.vint) v(busy)
.endc
.end
