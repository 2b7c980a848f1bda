* the DAC in its bench: load and code bits, regulator input
* a deck that includes this adds supplies, clock and reset (benches/dac_supplies.sp, or its own)
* and the load and code vectors as digital nodes load_d c9_d .. c0_d
.include spice/maecid.spice
.include spice/tg.spice
.include spice/tg_dummy.spice
.include spice/lvlshift.spice
.include spice/driver.spice
.include spice/monitor.spice
.include spice/ladder.spice
.include spice/ucg_core.spice
.include spice/integrator.spice
.include spice/hold.spice
.include spice/ota_fc.spice
.include spice/amp2.spice
.include spice/bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* load and code bits, 1 ns edges through 1 kohm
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
