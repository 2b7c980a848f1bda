# model: the unit bench's unit does not give the whole DAC's gain

- Symptom: make model at tt (5daa1b4) puts codes 0, 256, 768 and 1023 at -25.7, -13.8, +13.8 and +25.7 LSB
  from ideal, against -4.3, +5.7, +5.1 and -3.5 LSB in the convert run, so agree_max_lsb reads 29.2 LSB
  (code 1023). The model's inl_max_lsb, 3.16 LSB, comes from the spread of C1..C4 alone.
- Reading: the unit bench's mean unit is 16.18 fC, 3.5 % above LSB x Cy (15.63 fC), and the model turns
  that into a gain error of 3.5 %. The convert run's line through codes 0 and 1023 is within 0.1 % of
  ideal. Its errors follow the magnitude of d4 instead: about +5.4 LSB at d4 = +-1 and -3.9 LSB at
  d4 = +-2, a charge that depends on which sides take a unit. The ledger shows the same (digit_charge_pct
  18.6 %, and its word's d0 = -2 step 4.1 fC away from two unit bench units).
- Cause: not found. The unit bench and the DAC differ in the ladder's load and in what C1..C4 see around
  U2 and Td; the ledger's word has each digit value at one position only, so a charge per digit value
  cannot be told apart from one per position (fitted per value, it put code 0 at -93 LSB).
- Fix: open (pending rows inl and model_agreement). A ledger word with each digit value at d4 would give
  the charge that the model needs.
