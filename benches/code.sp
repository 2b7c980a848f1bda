* code: held output of one code named at make time (make code CODE=300), against 0.5 V + code x lsb
.include benches/dac_setup.sp
.include benches/dac_supplies.sp

astim [load_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] stimulus
.model stimulus d_source(input_file="$ROOT/build/code/code.vec")

.control
save v(vout)
tran 2n 9.85u
set wr_singlescale
set wr_vecnames
wrdata code.txt v(vout)
.endc
.end
