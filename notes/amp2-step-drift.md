# amp2: dc feedback path drifting the step bench

Symptom: the transfer step settled to 1e-4 and then drifted 25 ppm in 200 ns at 0.5 V and 2.5 V, not at 1.5 V.
Cause: the resistor that sets the dc level across Cy carries (out - s)/R, 1 nA at 1 gohm, which ramps Cy.
Fix: the settled level is extrapolated back from the straight line between 250 and 450 ns after the step.
