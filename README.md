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

Every figure comes from `signoff sim signoff/maecid.toml BENCH --corner CORNER` (or `signoff run`) at the
commit named, on the schematic with estimated wire loads; nothing is extracted yet.

RESULTS_TABLE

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
