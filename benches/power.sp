* power: power from vdd and vddl while converting code 1023
.include benches/dac_setup.sp
.include benches/dac_supplies.sp

astim [load_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] stimulus
.model stimulus d_source(input_file="$ROOT/benches/power.vec")

.control
save v(vout) i(vidd) i(viddl)
tran 2n 9.85u
set wr_singlescale
set wr_vecnames
wrdata power.txt v(vout) i(vidd) i(viddl)
.endc
.end
