# maecid

maecid is a 10-bit charge-domain DAC on IHP SG13G2 that sets the voltage-identification (VID) reference of
a processor's adaptive-voltage-scaling regulator: vout = 0.5 V + code x VREF / 1024, 0.5 to 2.5 V in
1.953 mV steps at VREF = 2.000 V. Its linearity does not rest on matched capacitors: a capacitor Cx is
stepped between the virtual grounds of two OTAs, which copy the same unit charge onto whichever storage
capacitor each holds in its loop, and the running sum is multiplied by four by copying it onto four
capacitors at once. A word is five radix-4 signed digits, converted in a 27-phase frame (2.7 us at 10 MHz).
Whatever a frame adds independently of the code is cancelled by a null conversion: the sequencer also
converts a word of all-zero digits, and the flip-around hold holds VCM + VINT(word) - VINT(null).

This is a first cut at the typical corner: every block is transistors, nothing is drawn yet, and the
conversion does not yet meet its accuracy rows. The results table says which rows are met.

## Block diagram

```
            code[9:0], load, clk, rst_n (1.2 V)
                         |
                 +-------v--------+      ctl[30:0]      +-------------------+
                 | maecid_seq     |--------------------->| 31 x (kit buffer, |
                 | (SystemVerilog,|  busy               |  level shifter,   |
                 |  d_cosim)      |---> busy            |  driver)          |
                 +----------------+                     +---------+---------+
                                                                  | switch enables, 3.3 V
  vref --> ladder --> vs_hi vcm_g vs_lo                            v
             |   vcm, vcm_h       |           +------------------------------+
             |         +----------v---------+ | ucg_core                     |
             |         |  OTA1 --a--Cx--b-- OTA2 <-> C1 C2 on a, C3 C4 on b |
             |         +----------+---------+ +--------------+---------------+
             |                    | s (summing node)         |
             |         +----------v---------+                |
             +-------->| integrator (amp2,  |<--- Cy dumped between a and b
                       |  Cy = 8 pF)        |
                       +----------+---------+
                                  | vint
                       +----------v-------------------+
                       | hold (amp2; two word and two |---> vout (regulator input: 10 pF || 1 Mohm)
                       |  null 2 pF capacitors)       |
                       +------------------------------+
   bias (beta multiplier): OTA1, OTA2, integrator, hold      monitor: vddl valid, resets the sequencer
```

## Results

Every figure is the schematic's, with estimated wire loads; nothing is drawn or extracted yet. "CI run" is
`bash .ci/run` on a clean clone with an empty HOME (`signoff run signoff/maecid.toml`, reltol 1e-3, see
`notes/dac-reltol.md`) at commit 8cf94a8; the hold buffer's reference filter changed after it (92eeb2d,
50 to 20 kohm), which moved vout by about 80 mV at tt; the powerup, droop, zero and convert_typical rows were run again after
it, and the other whole-DAC figures are still those of 8cf94a8.

| row | limit | figure | corner | run |
|---|---|---|---|---|
| convert_typical | <= 8 LSB | missed: 110.3 LSB (86.6 at 8cf94a8 in the CI run) | tt | `make sim BENCH=convert CORNER=tt`, ed4edba |
| convert | <= 8 LSB | missed: 218 (ss_hot), 226 (ss_cold), 609 LSB (ff_cold) | corners | CI run |
| zero | +-15 mV | met at tt: +6.8 mV (`make sim BENCH=zero CORNER=tt`, ed4edba); missed: +272 (ss_hot), -239 (ss_cold), +834 mV (ff_cold) | every corner | CI run, corners other than tt |
| zero_mismatch | +-15 mV | missed: -11.6 to +50.5 mV over the 16 samples, 8 of them outside | tt | `signoff sim signoff/maecid.toml zero --corner tt`, ed4edba |
| dnl | <= 0.5 LSB | missed: 71 (tt), 139 (ss_hot), 108 (ss_cold), 15 LSB (ff_cold) | every corner | CI run |
| dnl_mismatch | <= 0.5 LSB | missed: 52 to 78 LSB over 8 samples | tt | CI run |
| dnl_worst (project) | <= 0.5 LSB | missed: 58 (tt), 212 (ss_hot), 103 (ss_cold), 14.8 LSB (ff_cold) | every corner | CI run |
| settle | <= 0.5 LSB | missed: 301 (tt), 332 (ss_hot), 163 (ss_cold), 12.4 LSB (ff_cold) | every corner | CI run |
| ledger_circulation (project) | <= 0.3 mV | missed: 4.29 mV | tt | CI run |
| ledger_digit (project) | <= 0.1 % | missed: 91 % | tt | CI run |
| droop | <= 0.5 LSB | met: 0.125 (tt), 0.151 (ss_hot, ss_cold), 0.157 LSB (ff_cold), at 110 C | every corner | `make sim BENCH=droop CORNER=C`, 92eeb2d |
| power | <= 10 mW | met: 7.34 mW | tt | CI run |
| unit_skew | <= 0.1 % | missed: 1.52 (tt), 6.8 (ss_hot), 3.1 (ss_cold), 0.64 % (ff_cold) | every corner | CI run |
| unit_drawn | <= 0.1 % | no layout; schematic 0.75 (tt), 1.7 (ss_hot), 0.95 (ss_cold), 0.86 % (ff_cold) | every corner | CI run |
| pm_ota | >= 45 deg | met: 64.2-70.5 deg | every corner | CI run (copies of the switch networks, `notes/stability-real-blocks.md`) |
| pm_integrator | >= 45 deg | met: 70.9-73.5 deg | every corner | as above |
| pm_buffer | >= 45 deg | met: 76.4-86.4 deg | every corner | as above |
| startup_slow, startup_fast | <= 20 us | met: 0 us, 0.17-0.40 us | every corner | CI run |
| powerup (project) | <= 50 mV | met: 19.7 (tt), 14.2 (ss_hot), 12.5 (ss_cold), 34.4 mV (ff_cold) | every corner | `make sim BENCH=powerup CORNER=C`, 92eeb2d |
| drivers_blank (project) | >= 5 ns | met: 5.78-13.3 ns | every corner | CI run |
| sequencer_cases (project) | 0 | met: 0 failures | | CI run |
| inl, model_agreement, sequencer_bench, sequencer_reset, flow_* | | not built yet | | |

One conversion of code 300 at tt (`make code CODE=300`, ad7f734) holds 0.9525 V against 1.0859 V, an error of -68.3 LSB.

The conversion misses because T4 rings and has not settled at the end of its 100 ns: C1 and C2 discharge
through OTA1's output and C3 and C4 through OTA2's, and each follower's loop meets the integrator's on the
summing node (`notes/dac-transfer-ringing.md`). A part of every digit step then follows the running sum,
and the ledger fits a radix of 4.05 instead of 4 at tt.

The CI run took 93 minutes on 8 cores (559 CPU-minutes), with other simulations sharing the machine for part of it; the longest runs are the whole-DAC benches, about 2 CPU
minutes a frame (dnl_worst: nine frames, four corners).

## Running it

Tools the project needs: ngspice 45 with d_cosim and Icarus Verilog's libvvp, Icarus Verilog, the IHP SG13G2
kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy, scipy and pytest, and `signoff`, the project's
sign-off command. Its last line is the verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means
that everything that failed is on `signoff/pending`.

One code converted at the typical corner, printing vout, its ideal value and the error in LSB (about
five minutes of CPU):

    make code CODE=300

The tests (the measurement code's tests, then `signoff run`, whole, on each configuration in `signoff/`):

    make test

`.ci/run` installs what these use and runs `make test`. `make sim BENCH=NAME CORNER=tt` runs one bench of
`signoff/maecid.toml` while designing. `make lock` refreshes the committed copy of the locked limits;
nothing that `make test` runs reads outside the project.

## Layout of the project

| path | contents |
|---|---|
| `spice/` | one block a file: `ota_fc`, `amp2`, `bias`, `tg`, `lvlshift`, `driver`, `monitor`, `ladder`, `ucg_core`, `integrator`, `hold`, and the top `maecid` |
| `rtl/` | the sequencer `maecid_seq.sv` and its d_cosim shell |
| `benches/` | one ngspice deck a row, their post scripts, `dac.py` (load schedules and a clock model of the sequencer), `seq_cases.sv` |
| `tools/measure.py` | waveform measurements (DNL, unit spread, settling, drift, the ledger's fits), tested in `tests/` |
| `signoff/` | `maecid.toml`, the locked `maecid.limits.toml`, `pending` |
| `sweeps/` | `code.toml`, the one-code run of `make code`, kept out of the sign-off run |
| `doc/` | `design_review.rst` (the review table and the status of each fix) and `datasheet.md` |
| `notes/` | one note a design failure met: symptom, cause, fix |
