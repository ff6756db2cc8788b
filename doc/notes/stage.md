# Stage benches

Failures met while the stage benches were brought up, with their cause and fix.

## Operating point of the whole stage

**Trim runs stopped before the transient under mismatch.** At tt, mismatch sample 8 of the trim bench ended with "Transient op failed, timestep too small". gmin and source stepping fail in the rppd strings (the OSDI resistor model warns of vmax), and the pseudo-transient operating point then fails too. Cause: the comparator's StrongARM and SR latches have no unique operating point, and the solver wandered between their states. Fix: every stage deck sets a first guess at mid-supply on the outputs, taps and injection nodes, and one stored state for the comparator latches (.nodeset). The eight samples at tt then ran.

**The same failure at ss_cold.** With the latches given a state, the operating point still failed at ss_cold with a singular matrix at the nulling resistor of the op-amp. Fix: 1 TΩ from every node to ground (`rshunt=1e12`, in the decks and in the sign-off options). It carries about 2 pA at mid-supply, three decades below the smallest current the stage relies on (the driver's 2.3 nA limit at code 0).

**Range bench at gain 8 at ss_cold.** The first range bench took eight separate operating points with `alterparam` and `reset`. At ss_cold the two at gain 8 failed, with the level shifter's latch nodes at nan, because a new operating point has to find the state of every latch again. Fix: the range bench is a transient that steps the input, the code and the gain select, so each state grows out of the one before it.

**Many level shifters switching at once.** In that transient, the step from code -255 at gain 32 to code 0 at gain 8 switched ten up shifters in the same 20 ns, and at ss_cold ngspice stopped with "timestep too small, trouble with node avdd". The stage start-up bench stops the same way at a 50 ns step when DVDD passes about 0.6 V and every shifter leaves its undefined state. The cause is not found yet. The range bench now returns the gain, the sign and the magnitude 0.5 µs apart, and the start-up bench runs at a 5 ns step. Both stand in the pending list until the cause is fixed, because the SAR clears a code of up to 255 in one edge at every new trim.

## Measurement slips in the decks

**A comparison in the control language wrote a file.** `let code = ... (sign > half)` sent the output to a file named `half))` in the project root, because `>` is a redirection in ngspice's control language. Fix: the comparison is written `gt`.

**Parameters are not expanded in .control.** `{dvdd}` and the stimulus parameters gave empty figures. Fix: the deck measures the logic level, the steps and the tone amplitudes on the circuit's own nodes.

**Noise plots after reset.** After `reset`, the second .noise run's plot is noise2, not noise3, so the full-code noise was missing. Fix: both spectra are read by plot name at the end.
