* dnl_worst: dnl at the signed-digit worst transitions 127/128 and 383/384
.include benches/dac_setup.sp
.include benches/dac_supplies.sp

astim [load_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] stimulus
.model stimulus d_source(input_file="$ROOT/benches/dnl_worst.vec")

.control
save v(vout)
tran 2n 19.05u
set wr_singlescale
set wr_vecnames
wrdata dnl_worst.txt v(vout)
.endc
.end
