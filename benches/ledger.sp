* ledger: vint at the end of every phase, null word then a word of every digit value
.include benches/dac_setup.sp
.include benches/dac_supplies.sp

astim [load_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] stimulus
.model stimulus d_source(input_file="$ROOT/benches/ledger.vec")

.control
save v(vout) v(xdac.vint) v(xdac.d) v(xdac.s) v(xdac.a) v(xdac.b) v(xdac.vcm) v(xdac.ir)
tran 2n 9.85u
set wr_singlescale
set wr_vecnames
wrdata ledger.txt v(vout) v(xdac.vint) v(xdac.d) v(xdac.s) v(xdac.a) v(xdac.b) v(xdac.vcm) v(xdac.ir)
.endc
.end
