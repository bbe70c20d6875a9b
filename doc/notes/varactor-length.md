# Varactor at L = 0.5 um gave a large depletion hump and a wide spread

In small-signal sweeps of a scratch deck (not kept in the project), the first varactor (pfet_01v8, L = 0.5 um, VREF = 0.2 V) had its C-V minimum near VTUNE = 0.6 V, so the frequency rose by 30 to 140 MHz from 0.2 V to the knee, and its ratio of 3.4 gave far more tuning range than the bands need. Its capacitance near the minimum also moved with the MIM's corner shift instead of against it.

Fix: the varactors use L = 0.15 um. The C-V ratio is about 2, the knee sits at VTUNE 0.2 to 0.3 V with VREF = 0.1 V, and at V_SG near 0.2 V the capacitance is lower at ss, -40 C and higher at ff, 85 C, which works against the MIM. The kit's model has no bin for one pfet wider than 1,000 um, so each side is two devices of 820 um.
