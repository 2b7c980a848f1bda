# unit: vint not settled at the end of a 100 ns transfer

Symptom: with 100 ns transfers, C1 and C2 (drawn equal) differed by 1.0 % and every unit read about
3 % low; vint still moved 5-20 uV in the last 20 ns of the transfer.
Cause: in the transfer the integrator runs at beta 0.2 with C1..C4 on s; its time constant is about
26 ns, so 3 % of a unit is still arriving after 88 ns (with some ringing after a negative unit), and the
rest is carried into the next unit.
Fix: the unit benches hold the transfer (the rest set) for 400 ns before reading vint; C1 and C2 then
agree within 0.013 %. Settling at speed belongs to the convert and settle benches.
