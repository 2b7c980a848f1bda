# hold: the null sampled through a lone nmos

- Symptom: at ss, 3.0 V the null's sampling switch (xnt0, xnt1, nmos 2u/0.45u, gate at vdd) could not
  pass a null much above 1.8-2.0 V, and near that limit 2 pF did not settle in H. With a null at
  vcm + 0.5 V after one at vcm - 1.1 V, the hold bench at ss_hot held vout 48.9 mV (frame 8) and
  51.8 mV (frame 9) above vcm_h + (vint_w - vint_n).
- Cause: the body-effected threshold of the nmos with its source near 2 V leaves less than 0.2 V of drive.
- Fix: xnt0 and xnt1 are transmission gates, nmos 2u and pmos 0.35u. The pmos diffusion on p sits on
  the g island while the capacitor is held, so it is as narrow as the kit's default width; the four
  pmos on m (xfwb, xfnb) went from 0.5u to 0.35u for the same reason. The same frames at ss_hot now
  give 12.2 and 15.2 mV; at tt they give -30.5 and -5.7 mV with either switch, which is the charge
  of m's parasitics as m moves 1.6 V between the two nulls (notes/hold-far-null.md).
- Droop, `signoff sim signoff/maecid.toml droop --corner C --samples 0` (110 C): 0.120 (tt),
  0.132 (ss_hot, ss_cold), 0.166 LSB (ff_cold), against 0.125, 0.135, 0.135 and 0.162 LSB before.
  With the null gates' pmos at 0.5u and the m-side pmos unchanged, ff_cold gave 0.237 LSB, and with
  the null gates at 0.35u alone 0.216 LSB, both over the 0.2 LSB design budget.
