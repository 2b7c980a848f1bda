* ladder: reference taps from vref, rppd
* vcm = vcm_g = vcm_h = 0.75 vref at dc; vs_hi - vs_lo = vs, set so that one unit is lsb x cy
.subckt ladder vref vcm vcm_h vcm_g vs_hi vs_lo vss

* generator string, 40 kohm: only the step switches and the otas' inputs hang on its taps
xrg1 vref g1 vss rppd w=2u l=25.31u          ; 0.25 vref - vs/2
xrg2 g1 g2 vss rppd w=2u l=25.31u
xrg3 g2 vs_hi vss rppd w=2u l=25.31u
xrs1 vs_hi vcm_g vss rppd w=6u l=1.465u       ; vs/2 = 3.75 mV: with 7.30 mV the whole conversion's unit came out 2.7 % below lsb x cy at tt (notes/dac-cy-dump.md)
xrs2 vcm_g vs_lo vss rppd w=6u l=1.465u
xrg4 vs_lo g4 vss rppd w=2u l=25.41u          ; 0.75 vref - vs/2 to ground
xrg5 g4 g5 vss rppd w=2u l=25.41u
xrg6 g5 g6 vss rppd w=2u l=25.41u
xrg7 g6 g7 vss rppd w=2u l=25.41u
xrg8 g7 g8 vss rppd w=2u l=25.41u
xrg9 g8 g9 vss rppd w=2u l=25.41u
xrg10 g9 g10 vss rppd w=2u l=25.52u
xrg11 g10 g11 vss rppd w=2u l=25.52u
xrg12 g11 vss vss rppd w=2u l=25.52u

* summing reference, 10.7 kohm and 10 pF: 2 kohm at the tap, so the hold's sampling charge is gone in
* about 20 ns; it draws 0.19 mA from vref
xrv1 vref v1 vss rppd w=2u l=10.2u
xrv2 v1 vcm vss rppd w=2u l=10.2u
xrv3 vcm v3 vss rppd w=2u l=10.2u
xrv4 v3 v4 vss rppd w=2u l=10.2u
xrv5 v4 v5 vss rppd w=2u l=10.2u
xrv6 v5 v6 vss rppd w=2u l=10.2u
xrv7 v6 v7 vss rppd w=2u l=10.2u
xrv8 v7 vss vss rppd w=2u l=10.2u
xcv vcm vss cap_cmim w=80u l=80u               ; about 10 pF

* hold buffer reference: its own 0.75 vref divider, 20 kohm at the tap, and a 0.2 us filter, so that the
* sampling kicks on vcm reach vout only smoothed, and the buffer's own input kicks never reach vcm (hung on
* vcm through a resistor, they dragged the integrator's reference by 0.1 mV for a microsecond, which the
* first digit's transfer turned into 60 mV of vout)
xrh1 vref vcm_h vss rppd w=2u l=204u           ; four equal units, 26.7 kohm each: 0.75 vref, 19 uA
xrh2 vcm_h h2 vss rppd w=2u l=204u
xrh3 h2 h3 vss rppd w=2u l=204u
xrh4 h3 vss vss rppd w=2u l=204u
xch vcm_h vss cap_cmim w=80u l=80u             ; about 10 pF
.ends ladder
