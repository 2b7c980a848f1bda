* amp2: two-stage miller amplifier, pmos input pair, cascoded nmos load and driver, class-a output
* ports: inp inn out ibias vdd vss (ibias takes 10 uA from the bias block into its diode)
.subckt amp2 inp inn out ibias vdd vss

* bias mirrors
xbias ibias ibias vss vss sg13_hv_nmos w=20u l=4u ng=2 as=8p ad=4p ps=41.6u pd=20.8u ; diode for the 10 uA input, L=4u so the copies hold against drain voltage
xbias_to_source bias_source ibias vss vss sg13_hv_nmos w=80u l=4u ng=8 as=20p ad=16p ps=104u pd=83.2u ; 40 uA
xsource_diode bias_source bias_source vdd vdd sg13_hv_pmos w=40u l=0.8u ng=4 as=12p ad=8p ps=62.4u pd=41.6u ; 40 uA so the output swing kicking this gate recovers in about 5 ns
xbias_to_tail bias_tail ibias vss vss sg13_hv_nmos w=20u l=4u ng=2 as=8p ad=4p ps=41.6u pd=20.8u ; 10 uA
xtail_diode bias_tail bias_tail vdd vdd sg13_hv_pmos w=10u l=0.8u ng=1 as=4p ad=4p ps=20.8u pd=20.8u ; own diode keeps the tail off the disturbed output-source gate

* cascode gates
xcascode_feed bias_cascode bias_source vdd vdd sg13_hv_pmos w=5u l=0.8u ng=1 as=2p ad=2p ps=10.8u pd=10.8u ; 5 uA
xcascode_bias bias_cascode bias_cascode vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u ; about 1.1 V, leaves 0.27-0.31 V across the load
xbypass_cascode bias_cascode vss cap_cmim w=36.5u l=36.5u ; 2 pF
xdriver_feed bias_driver bias_source vdd vdd sg13_hv_pmos w=5u l=0.8u ng=1 as=2p ad=2p ps=10.8u pd=10.8u ; 5 uA
xdriver_bias bias_driver bias_driver vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u ; separate from the load cascodes: the output couples into this gate

* input pair
xtail tail bias_tail vdd vdd sg13_hv_pmos w=110u l=0.8u ng=11 as=24p ad=24p ps=124.8u pd=124.8u ; 110 uA, 0.75 V headroom at 1.5 V input and vdd 3.0 V
xinput_minus mirror inn tail tail sg13_hv_pmos w=200u l=0.5u ng=8 as=50p ad=40p ps=254u pd=203.2u ; weak inversion for gm, W.L 100 um2
xinput_plus first inp tail tail sg13_hv_pmos w=200u l=0.5u ng=8 as=50p ad=40p ps=254u pd=203.2u ; body on tail keeps the 1.5 V input in range at vdd 3.0 V

* cascoded mirror load
xload_mirror mirror_source mirror vss vss sg13_hv_nmos w=40u l=1u ng=2 as=16p ad=8p ps=81.6u pd=40.8u ; W.L 40 um2 for offset
xload_first first_source mirror vss vss sg13_hv_nmos w=40u l=1u ng=2 as=16p ad=8p ps=81.6u pd=40.8u ; mirror pole about 300 MHz
xcascode_mirror mirror bias_cascode mirror_source vss sg13_hv_nmos w=32u l=0.45u ng=2 as=12.8p ad=6.4p ps=65.6u pd=32.8u ; wide for a low vgs, small drain cap
xcascode_first first bias_cascode first_source vss sg13_hv_nmos w=32u l=0.45u ng=2 as=12.8p ad=6.4p ps=65.6u pd=32.8u ; first-stage gain 48 dB, set by the input pair

* output stage
xdriver out_source first vss vss sg13_hv_nmos w=240u l=0.45u ng=12 as=56p ad=48p ps=285.6u pd=244.8u ; gm 7.3 mS for the 10 pF hold load, minimum L for gate cap
xdriver_cascode out bias_driver out_source vss sg13_hv_nmos w=320u l=0.45u ng=16 as=72p ad=64p ps=367.2u pd=326.4u ; gives the short driver its gain, low vdsat for 0.4 V swing
xsource out bias_source vdd vdd sg13_hv_pmos w=580u l=0.8u ng=58 as=120p ad=116p ps=624u pd=603.2u ; 58 unit fingers, 610 uA

* miller compensation
xzero first zero vss rppd w=2u l=7.5u ; 1 kohm, zero near twice the unity-gain frequency
xcompensation zero out cap_cmim w=30.5u l=30.5u ; 1.4 pF, bottom plate on the low-impedance output
.ends amp2
