# maecid

maecid is a 10-bit charge-domain DAC on IHP SG13G2 that sets the voltage-identification (VID) reference of
a processor's adaptive-voltage-scaling regulator: vout = 0.5 V + code x VREF / 1024, 0.5 to 2.5 V in
1.953 mV steps at VREF = 2.000 V. Its linearity does not rest on matched capacitors: a capacitor Cx is
stepped between the virtual grounds of two OTAs, which copy the same unit charge onto whichever storage
capacitor each holds in its loop, and the running sum is multiplied by four by copying it onto four
capacitors at once. A word is five radix-4 signed digits, converted in a 27-phase frame (2.7 us at 10 MHz)
and held by a flip-around sample-and-hold.

This is a first cut at the typical corner: every block is transistors, nothing is drawn yet, and most
accuracy rows are not met. The results table says which.

## Block diagram

```
            code[9:0], load, clk, rst_n (1.2 V)
                         |
                 +-------v--------+      ctl[24:0]      +-------------------+
                 | maecid_seq     |--------------------->| 25 x (kit buffer, |
                 | (SystemVerilog,|  busy               |  level shifter,   |
                 |  d_cosim)      |---> busy            |  driver)          |
                 +----------------+                     +---------+---------+
                                                                  | switch enables, 3.3 V
  vref --> ladder --> vs_hi vcm_g vs_lo   vlo    vcm              v
             |                |                |     +------------------------+
             |     +----------v---------+     |     | ucg_core               |
             |     |  OTA1 --a--Cx--b-- OTA2 |<---->|  C1 C2 on a, C3 C4 on b |
             |     +----------+---------+     |     +-----------+------------+
             |                | s (summing node)                 |
             |     +----------v---------+                        |
             +---->| integrator (amp2,  |<--- Cy dumped between a and b
                   |  Cy = 8 pF)        |
                   +----------+---------+
                              | vint
                   +----------v---------+
                   | hold (amp2, two    |---> vout (regulator input: 10 pF || 1 Mohm)
                   |  2 pF in turn)     |
                   +--------------------+
   bias (beta multiplier): OTA1, OTA2, integrator, hold      monitor: vddl valid
```

## Results

Circuit at commit cf23ca1 (the last change to `spice/` and `rtl/maecid_seq.sv`'s behaviour), benches at the
commit given; every figure is the schematic's, with estimated wire loads; nothing is extracted.

| row | limit | figure | where | run |
|---|---|---|---|---|
| convert_typical | <= 8 LSB | missed: 1269 LSB; codes 0-1023 held at 0.09, 0.065, 0.020, 0.020, 0.020 V | tt | `bash .ci/run` on a clean clone (`signoff run signoff/maecid.toml`), 84f3bbd |
| convert | <= 8 LSB | missed: 1270 LSB (ff_cold), 465 LSB (ss_hot: 0.20, 0.13, 0.63, 1.09, 1.65 V, about the right slope under a -0.87 V offset) | ff_cold, ss_hot | as above |
| zero | +-15 mV | missed: -410 mV (tt), -304 mV (ss_hot) | tt, ss_hot | `signoff run`, 1ba94b2 (tt); `signoff sim ... zero --corner ss_hot`, 302b301 |
| zero_mismatch | +-15 mV | missed: -411 mV to +2.2 V over the samples that finished | tt | `signoff run`, 1ba94b2 |
| dnl, dnl_mismatch | <= 0.5 LSB | not in the sign-off run (`make dnl`); not recorded | | |
| dnl_worst (project) | <= 0.5 LSB | not recorded yet (its first runs stopped on a bench stop-time error, since fixed) | | |
| settle | <= 0.5 LSB | missed: 23.6 LSB up, 35.5 LSB down (tt); 12.6 and 26.5 LSB (ff_cold) | tt, ff_cold | `signoff sim ... settle --corner C` at a3f4a0c (reset at 1 us), levels read from its waveform |
| droop | <= 0.5 LSB | met: 0.0029-0.0032 LSB in 100 us at 110 C | every corner | `signoff run`, 1ba94b2 |
| power | <= 10 mW | met: 9.45 mW (9.45 from vdd, 0.002 from vddl) | tt | `signoff sim ... power --corner tt`, a3f4a0c |
| unit_skew | <= 0.1 % | missed: 0.40-0.45 % | every corner | `signoff run`, 1ba94b2 |
| unit_drawn | <= 0.1 % | no layout; schematic 0.069-0.131 % (missed at ss_cold, ss_hot) | every corner | `signoff run`, 1ba94b2 |
| pm_ota | >= 45 deg | met: 60.3-66.0 deg | every corner | `signoff sim ... stability`, a3f4a0c |
| pm_integrator | >= 45 deg | met: 75.9-76.5 deg | every corner | as above |
| pm_buffer | >= 45 deg | missed: 44.9 deg at ff_cold (follower of vlo), 49.1-58.9 elsewhere | every corner | as above |
| startup_slow, startup_fast | <= 20 us | met: 0 us, 0.16-0.36 us | every corner | `signoff sim ... startup --corner C`, f38a353 |
| powerup (project) | <= 50 mV | met: 9.1-23.5 mV | every corner | `signoff sim ... powerup --corner C`, a3f4a0c |
| drivers_blank (project) | >= 5 ns | met: 5.8-13.3 ns | every corner | `signoff sim ... drivers --corner C`, cf23ca1 |
| sequencer_cases (project) | 0 | met: 0 failures | | `make seq-cases`, d2c4af0 |
| inl, model_agreement, sequencer_bench, sequencer_reset, flow_* | | not built yet | | |

## Running it

Tools the project needs: ngspice 45 with d_cosim and Icarus Verilog's libvvp, Icarus Verilog, the IHP SG13G2
kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy, scipy and pytest, and `signoff`, the project's
sign-off command. Its last line is the verdict; only SIGNOFF PASS is signed off, and SIGNOFF OPEN means
that everything that failed is on `signoff/pending`.

One conversion run at the typical corner (codes 0, 256, 512, 768, 1023):

    make rtl && make sim BENCH=convert CORNER=tt

The tests (the measurement code's tests, then `signoff run`, whole, on each configuration in `signoff/`):

    make test

`.ci/run` installs what these use and runs `make test`. `make lock` refreshes the committed copy of the
locked limits; nothing that `make test` runs reads outside the project.

## Layout of the project

| path | contents |
|---|---|
| `spice/` | one block a file: `ota_fc`, `amp2`, `bias`, `tg`, `lvlshift`, `driver`, `monitor`, `ladder`, `ucg_core`, `integrator`, `hold`, and the top `maecid` |
| `rtl/` | the sequencer `maecid_seq.sv` and its d_cosim shell |
| `benches/` | one ngspice deck a row, their post scripts, `dac.py` (load schedules), `seq_cases.sv` |
| `tools/measure.py` | waveform measurements (DNL, unit spread, settling, drift), tested in `tests/` |
| `signoff/` | `maecid.toml`, the locked `maecid.limits.toml`, `pending` |
| `doc/design_review.rst`, `docs/review.md` | the design review and the status of each of its fixes |
| `notes/` | one note a design failure met: symptom, cause, fix |
