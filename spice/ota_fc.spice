* ota_fc: folded-cascode OTA holding one end of Cx
* ports: inp inn out ibias vdd vss; ibias takes 10 uA from the bias block, inputs at 1.5 V, out 1.0-2.0 V
.subckt ota_fc inp inn out ibias vdd vss

* bias reference
xbias_reference ibias ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 10 uA, one finger of the sinks

* tail bias, 2.5 uA
xbias_tail_sink bias_tail ibias vss vss sg13_hv_nmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; quarter of the reference
xbias_tail_diode bias_tail bias_tail vdd vdd sg13_hv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 1/160 of the tail

* cascode bias stacks, 2.5 uA each
xbias_low_source bias_low bias_tail vdd vdd sg13_hv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; copy of the tail diode
xbias_low_diode bias_low bias_low bias_low_stack vss sg13_hv_nmos w=1.85u l=0.45u ng=1 as=0.629p ad=0.629p ps=4.38u pd=4.38u ; density of the lower cascodes
xbias_low_triode bias_low_stack bias_low vss vss sg13_hv_nmos w=0.5u l=3.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fold nodes at 0.39-0.46 V over the corners
xbias_high_source bias_high bias_tail vdd vdd sg13_hv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; copy of the tail diode
xbias_high_diode bias_high bias_high bias_high_stack vss sg13_hv_nmos w=1.85u l=0.45u ng=1 as=0.629p ad=0.629p ps=4.38u pd=4.38u ; density of the lower cascodes
xbias_high_triode bias_high_stack bias_high vss vss sg13_hv_nmos w=0.5u l=7.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.26-0.29 V across the lower cascodes
xbias_pcascode_sink bias_pcascode ibias vss vss sg13_hv_nmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; quarter of the reference
xbias_pcascode_triode bias_pcascode_stack bias_pcascode vdd vdd sg13_hv_pmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.35-0.41 V across the mirror
xbias_pcascode_diode bias_pcascode bias_pcascode bias_pcascode_stack vdd sg13_hv_pmos w=1.75u l=0.7u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u ; density of the pmos cascodes

* tail
xtail tail bias_tail vdd vdd sg13_hv_pmos w=400u l=2u ng=40 as=79p ad=76p ps=435.8u pd=415.2u ; 0.43 mA at tt, l for output resistance

* input pair
* each side is twelve instances, because the kit draws length mismatch once per instance.
* one 48-finger device a side simulates 1.5 mV of offset sigma, twelve units 0.8 mV.
xinput_plus1 fold_mirror inp tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u ; gm/id 15.6 at 0.21 mA a side, 3.3 mS for gbw into 4 pF, bulk on tail
xinput_plus2 fold_mirror inp tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_plus3 fold_mirror inp tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_plus4 fold_mirror inp tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_plus5 fold_mirror inp tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_plus6 fold_mirror inp tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_plus7 fold_mirror inp tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_plus8 fold_mirror inp tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_plus9 fold_mirror inp tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_plus10 fold_mirror inp tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_plus11 fold_mirror inp tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_plus12 fold_mirror inp tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_minus1 fold_out inn tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u ; gm/id 15.6 at 0.21 mA a side, 3.3 mS for gbw into 4 pF, bulk on tail
xinput_minus2 fold_out inn tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_minus3 fold_out inn tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_minus4 fold_out inn tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_minus5 fold_out inn tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_minus6 fold_out inn tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_minus7 fold_out inn tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_minus8 fold_out inn tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_minus9 fold_out inn tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_minus10 fold_out inn tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_minus11 fold_out inn tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u
xinput_minus12 fold_out inn tail tail sg13_hv_pmos w=75u l=0.5u ng=4 as=19.88p ad=14.25p ps=114.6u pd=76.52u

* nmos sinks
xsink_mirror1 fold_mirror ibias vss vss sg13_hv_nmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; 30 reference fingers, 0.29 mA a side, l for matching
xsink_mirror2 fold_mirror ibias vss vss sg13_hv_nmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xsink_mirror3 fold_mirror ibias vss vss sg13_hv_nmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xsink_mirror4 fold_mirror ibias vss vss sg13_hv_nmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xsink_mirror5 fold_mirror ibias vss vss sg13_hv_nmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xsink_out1 fold_out ibias vss vss sg13_hv_nmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; 30 reference fingers, 0.29 mA a side, l for matching
xsink_out2 fold_out ibias vss vss sg13_hv_nmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xsink_out3 fold_out ibias vss vss sg13_hv_nmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xsink_out4 fold_out ibias vss vss sg13_hv_nmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xsink_out5 fold_out ibias vss vss sg13_hv_nmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* folded cascodes, two high for gain
xcascode_low_mirror cascode_mirror bias_low fold_mirror vss sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; wide and short for the fold node pole
xcascode_low_out cascode_out bias_low fold_out vss sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; wide and short for the fold node pole
xcascode_high_mirror mirror bias_high cascode_mirror vss sg13_hv_nmos w=30u l=0.45u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u ; small: out capacitance and the gate resistance make a pole
xcascode_high_out out bias_high cascode_out vss sg13_hv_nmos w=30u l=0.45u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u ; small: out capacitance and the gate resistance make a pole
xcascode_p_mirror mirror bias_pcascode mirror_source vdd sg13_hv_pmos w=56u l=0.7u ng=4 as=14.84p ad=10.64p ps=86.12u pd=57.52u ; l for gain up to 2.0 V out
xcascode_p_out out bias_pcascode out_source vdd sg13_hv_pmos w=56u l=0.7u ng=4 as=14.84p ad=10.64p ps=86.12u pd=57.52u ; l for gain up to 2.0 V out

* low-voltage cascode mirror
xmirror_diode1 mirror_source mirror vdd vdd sg13_hv_pmos w=7u l=0.4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u ; short and small: half the signal passes this pole
xmirror_diode2 mirror_source mirror vdd vdd sg13_hv_pmos w=7u l=0.4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xmirror_diode3 mirror_source mirror vdd vdd sg13_hv_pmos w=7u l=0.4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xmirror_diode4 mirror_source mirror vdd vdd sg13_hv_pmos w=7u l=0.4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xmirror_out1 out_source mirror vdd vdd sg13_hv_pmos w=7u l=0.4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u ; short and small: half the signal passes this pole
xmirror_out2 out_source mirror vdd vdd sg13_hv_pmos w=7u l=0.4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xmirror_out3 out_source mirror vdd vdd sg13_hv_pmos w=7u l=0.4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xmirror_out4 out_source mirror vdd vdd sg13_hv_pmos w=7u l=0.4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
.ends ota_fc
