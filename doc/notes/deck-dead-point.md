# A point without oscillation gave the tuning and pushing decks a garbled figure

The tuning and pushing decks measure 120 periods with `meas` after each transient and divide 120 by the span. When the tank did not oscillate at a point, `meas` failed and left no span in the new plot, so the frequency was never defined. The tuning deck then wrote a row with an empty frequency, and the pushing deck, whose slopes are built from the frequencies by variable substitution, computed `abs( - 2.4) * 1e3 / 0.18` and printed about 13,000 MHz/V as its figure. That number failed the 30 MHz/V row, but as a garbled figure rather than as a missing one. The stand-in tests of the decks (tests/test_decks.py, a stand-in whose swing stops above a set VDD or VTUNE) showed it; no sign-off run of the circuit had met it.

Fix: each deck sets the span to 0 before `meas`, and computes the frequency only when the span is positive. The tuning deck writes 0 GHz for a dead point, which the tuning post rejects as not positive, and the pushing deck prints no figure unless all three supplies oscillated, so the row fails as not measured. The enable record's deck, which measures 40 periods at seven times after EN in one transient, repeated the last good frequency once the tank stopped, because there the old span stayed in the same plot; it now sets the span to 0 before each measure and prints no frequency for such a point.

The power-up record had the same kind of gap: with no tail current, CT still fell by the 0.1 mV that IREF drops across the supply's 1 Ω, and the record printed a settling time of −0.017 µs. It now prints no time unless CT falls by at least 10 mV.
