* tg: transmission gate for the switched-capacitor network
.subckt tg a b en enb vdd vss wn=1u wp=2.5u
* pmos 2.5 times the nmos width: the opening charges of the pair cancel near 1.5 V at tt only, so the
* nodes that must keep no charge also carry tg_dummy
xn a en b vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.48u} ad={wn*0.48u} ps={2*wn+0.96u} pd={2*wn+0.96u}
xp a enb b vdd sg13_hv_pmos w={wp} l=0.40u ng=1 as={wp*0.48u} ad={wp*0.48u} ps={2*wp+0.96u} pd={2*wp+0.96u}
.ends tg
