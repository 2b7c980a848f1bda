# unit: spread above 0.1 % from plate parasitics

Symptom: with the plates of ucg_core renamed apart from the enables, the spread at tt is 0.130 % with
C1..C4 equal (a side 16.716 fC, b side 16.696 fC) and 0.194 % with them at 0.8 / 1.0 / 1.2 / 1.4
(16.690, 16.714, 16.713, 16.722 fC).
Cause: (1) the receiver's near plate is on a or b in u2, so its bottom-plate load, cw_n = 37 fF x scale,
adds cw_n x vs/2 to the unit: 0.17 % for 0.8 against 1.0 (0.14 % seen between C1 and C2; C3 to C4
moves only 0.05 %, not yet explained). (2) An a-side unit reaches s through the far plate, which sits
q/C below vcm on about 10 fF (cw_f 3 fF and three switches), and that charge goes along:
q (1 + 10 fF / C), 0.13 % at 8 pF. A b-side unit goes through its near plate, already at vcm.
Fix: open, in spice/ucg_core.spice.
