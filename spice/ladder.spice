* ladder: reference taps from vref, rppd
* ports: vref vcm (summing reference, decoupled) vcm_g vs_hi vs_lo vlo (generator taps, unloaded) vss
* vcm_g = vcm = 0.75 vref, vlo = 0.25 vref, vs_hi - vs_lo = vs (about vref/256)
.subckt ladder vref vcm vcm_g vs_hi vs_lo vlo vss

* generator string, 40 kohm: only gates hang on its taps
xrg1 vref g1 vss rppd w=2u l=25.31u          ; 0.25 vref - vs/2
xrg2 g1 g2 vss rppd w=2u l=25.31u
xrg3 g2 vs_hi vss rppd w=2u l=25.31u
xrs1 vs_hi vcm_g vss rppd w=6u l=1.54u        ; vs/2 = 3.9 mV
xrs2 vcm_g vs_lo vss rppd w=6u l=1.54u
xrg4 vs_lo g4 vss rppd w=2u l=25.41u          ; 0.5 vref - vs/2
xrg5 g4 g5 vss rppd w=2u l=25.41u
xrg6 g5 g6 vss rppd w=2u l=25.41u
xrg7 g6 g7 vss rppd w=2u l=25.41u
xrg8 g7 g8 vss rppd w=2u l=25.41u
xrg9 g8 vlo vss rppd w=2u l=25.41u
xrg10 vlo g10 vss rppd w=2u l=25.52u          ; 0.25 vref
xrg11 g10 g11 vss rppd w=2u l=25.52u
xrg12 g11 vss vss rppd w=2u l=25.52u

* summing-reference string, 20 kohm, and its decoupling: the hold's sampling charge lands here
xrv1 vref v1 vss rppd w=2u l=19.06u
xrv2 v1 vcm vss rppd w=2u l=19.06u
xrv3 vcm v3 vss rppd w=2u l=19.06u
xrv4 v3 v4 vss rppd w=2u l=19.06u
xrv5 v4 v5 vss rppd w=2u l=19.06u
xrv6 v5 v6 vss rppd w=2u l=19.06u
xrv7 v6 v7 vss rppd w=2u l=19.06u
xrv8 v7 vss vss rppd w=2u l=19.06u
xcv vcm vss cap_cmim w=80u l=80u               ; about 10 pF
.ends ladder
