* dnl_reversed: dnl at the binary carries, the upper code of each pair converted first
.include benches/dac_setup.sp
.include benches/dac_supplies.sp

astim [load_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] stimulus
.model stimulus d_source(input_file="$ROOT/benches/dnl_reversed.vec")

.control
save v(vout)
tran 2n 25.05u
set wr_singlescale
set wr_vecnames
wrdata dnl_reversed.txt v(vout)
.endc
.end
