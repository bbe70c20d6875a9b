Design review
=============

The plan was reviewed before any circuit was built, by reviewers who had only the
specification and the plan, and again by a second reader over the revised plan (R1 to
R16). Four further cases were found by reading the revised plan (C1 to C4). The first
circuit departs from the plan where building it showed a fault, and that revision was
reviewed the same way, by hand calculation only (V1 to V6). The first circuit's runs were then
read again (K1 to K8), and the revision that answered them was reviewed by a reader with
no part in it (T1 to T6). The drawn core was then read and run again (L1 to L12). Each finding is listed with
its failing case, its severity, the fix or the reason for none, and the test or run
that covers it. Figures come from the netlists of the run named, which says whether they are the
schematic or the extracted core.

Severity is *blocks* (a row of the specification fails), *margin* (a figure loses
margin) or *minor*.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With EN gating the tail, CT steps by I R_CM at enable and the AC-coupled varactor
       gates recover over about 16 us, stressing the oxide and pulling the carrier.
     - blocks
     - The tail runs whenever IREF does. EN low holds the pair off through VG and a
       keeper carries the tail, so CT does not move. R_b is now about 1 kohm (see C1), so
       the gates settle within tens of nanoseconds of any step.
     - vmax_v row at 1.98 V and VTUNE 1.6 V; drift_mhz printed by the osc bench; record
       ``doc/records/enable.txt`` (20 us after EN, gate voltage and frequency).
   * - R2
     - At ff, 85 C, high band, R_p reaches about 380 ohm and the drain peaks above 1.98 V;
       raising R_CM instead puts the pair in triode at ss, -40 C.
     - blocks
     - BAND = 0 switches off a fifth of the tail; R_CM is 139 ohm at tt, lowered from 153 ohm so that the pair keeps out of deep triode at 1.62 V (note on pushing at the lowest supply).
     - vmax_v row at ff_hot, band 0, VTUNE 0.2 V; record ``doc/records/crossing.txt``
       prints the on device's V_DS at the trough at band 1, VTUNE 1.6 V (0.146 V at
       ss_cold).
   * - R3
     - A 100 um pair gives a loop gain of 1.1 to 1.7 at ss, -40 C.
     - blocks
     - The pair is 300 um, sized from a gm/ID sweep at ss, -40 C.
     - loop_gain row at ss_cold; ``doc/records/crossing.txt`` prints g_m and g_ds of each
       pair device at ss_cold.
   * - R4
     - The capacitance budget left out bottom plates, the real pair and wiring.
     - blocks
     - Every MIM bottom plate and the wiring were explicit estimated capacitors in the
       schematics until the core was drawn. The extracted core now carries them.
     - f_high_ghz row at every corner on the extracted core; ``doc/records/tank_capacitance.txt``
       sets each tank node's extracted wiring against the estimates it replaced.
   * - R5
     - The varactor's depletion region makes the frequency rise from VTUNE 0.2 V to a
       knee before it falls.
     - margin
     - The varactor is at L = 0.15 um with VREF = 0.1 V, so the knee sits at 0.2 to
       0.3 V. The tuning rows are read from the extremes of a 0.1 V sweep with the
       top of each band taken below its knee (C3).
     - tuning bench: knee_v and kvco_peak_mhz_per_v.
   * - R6
     - .noise sees the start-up g_m, and the tail's noise is common mode.
     - margin
     - The pair's channel noise is divided by the loop gain at the same n, and the tail
       term is printed beside F. The plan's known answer (pair term n/2) takes a
       per-device v_n against a differential R; with the differential v_n that a
       differential tank needs, the ideal pair's term is gamma times n, which the
       project's test uses.
     - ``tests/test_noise_factor.py`` and ``tests/test_noise_bench.py``; the noise bench
       prints F and LG at each n.
   * - R7
     - No value of R_b between 0.7 and 150 kohm met the FM budget, and the tail filter's
       FM was not counted.
     - margin
     - Superseded by C1: a 2 Mohm R_b couples CT into the gates, so R_b is about 1 kohm.
       Each FM term belongs to the model.
     - The model is not built yet (pending). The tail bench prints the CT noise and
       gate_per_ct_1mhz, and the fm bench df_di_1mhz_mhz_per_ma and fm_tail_dbc.
   * - R8
     - Supply ripple moves CT and, through Cc, the varactor gates.
     - margin
     - None within the topology; the datasheet will give the sensitivity and ask for a
       quiet supply.
     - ``doc/records/supply_step.txt`` (10 mV step at 1.5 us).
   * - R9
     - The band switch gates sit at the pin level, so gate to drain exceeds 1.98 V by
       millivolts.
     - blocks
     - Every gate driven from a pin is fed through a res_high_po divider about 60 mV below
       the pin, with 0.5 to 0.8 pF at its tap.
     - vmax_v row at 1.98 V in both bands, with the worst device named in the log.
   * - R10
     - 46 osc runs of 2 us at a 4 ps step may not fit 30 minutes.
     - margin
     - Measured: one osc run takes about 95 s at tt, and the whole ``.ci/run`` took
       829 s on 8 cores.
     - ``.ci/run`` prints its wall time; the README records each bench's time.
   * - R11
     - The buffer draws more in oscillation than at rest.
     - minor
     - The buffer's input is a capacitive divider, and its current is taken from the
       transient.
     - idd_ma row, from the osc transient.
   * - R12
     - A pfet across the tank cannot hold it off with EN low.
     - blocks
     - An inverter gives ENB, which pulls VG to VSS, and a keeper carries the tail.
     - loopgain bench prints loop_gain_off at every corner, band and Vtune end;
       ``doc/records/enable.txt`` kicks the tank 200 ns before EN and prints the swing
       before EN.
   * - R13
     - Power-up by IREF steps the varactor gates through Cc.
     - blocks
     - With R_b at about 1 kohm the gates settle in tens of nanoseconds while the tail
       rises through its 0.5 us filter, so no bypass is needed.
     - ``doc/records/powerup.txt``: 0.3 ms from IREF = 0 at 1.98 V, VTUNE 1.6 V, band 1,
       at every corner, with vmax and its device.
   * - R14
     - The tail filter's corner falls below 300 kHz at ss, -40 C.
     - blocks
     - The filter is sized at ss, -40 C with the resistor's heads counted (see V4).
     - filter_corner_khz row at every corner in band 1, and filter_corner_bands_khz in
       both bands, driven through the IREF source.
   * - R15
     - Cc has no quiet side for its bottom plate.
     - margin
     - The plates face the gate. Each plate was an explicit estimate (4 %) until the
       core was drawn, and the extracted layout now carries it.
     - Tuning bench on the extracted core; ``doc/records/tank_capacitance.txt`` (the
       bottom plates of Cc carry 62 fF to VSS, against 280 fF estimated).
   * - R16
     - The R_b FM estimate missed the second gate node and the resistor's own capacitance.
     - minor
     - Superseded by C1 (R_b is about 1 kohm).
     - The model's R_b term from .noise is not built yet (pending).

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Tail-filter noise moves CT, and with R_b at 2 Mohm the varactor gates follow.
       Held: a 0.15 mA tail step during oscillation moved the carrier by -28 MHz
       (about -185 MHz/mA; tt, band 0, VTUNE 1.2 V). This came from a scratch deck of the
       first cut before the benches existed, which is not kept in the project.
     - blocks
     - R_b is about 1 kohm and VREF has 20 pF on chip. With this, a 1 MHz tail current
       moves the carrier by 9.8 MHz/mA at tt in band 0. The part of CT that still reaches
       the gates at 1 MHz (0.13 at tt, through R_b and VREF's source) and the FM terms go
       into the model, which is not built yet.
     - fm bench (df_di_1mhz_mhz_per_ma from a 45 uA, 1 MHz sine at CS during oscillation,
       and fm_tail_dbc); tail bench (ct_noise_nv, tail_noise_pa, gate_per_ct_1mhz); pending
       row for the model.
   * - C2
     - The locked rows leave no window for the low band at VTUNE 1.6 V with a +-7 %
       capacitance spread. Held for the first circuit (see V1).
     - blocks
     - Still open: the tank needs less MIM and more thin-oxide capacitance. Listed in
       signoff/pending.
     - function_corners, f_low_ghz and f_high_ghz rows at every corner.
   * - C3
     - Frequencies between f(0.2 V) and the knee can latch a synthesizer loop at the rail.
     - margin
     - The tuning bench takes each band's top as its lowest frequency between 0.2 V and
       its knee, and uses it for f_high_ghz and overlap_mhz.
     - ``tests/test_tuning.py`` (a rising branch); tuning bench at every corner.
   * - C4
     - Lowering EN during oscillation puts more than 1.98 V across the R_b bypass.
     - blocks
     - The bypass was removed with R_b at about 1 kohm, so the case no longer applies. The
       osc bench lowers EN at 2.0 us, so vmax_v covers the fall.
     - vmax_v row (osc bench runs to 2.1 us).

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - Band 1 at VTUNE 1.6 V has no window: with -3.6 % and +3.9 % corner shifts (a
       small-signal estimate from a scratch deck, not kept) the typical frequency must lie
       between 2.282 and 2.271 GHz. The tuning bench later gave -3.6 % and +3.7 % at
       every corner.
     - blocks
     - Still open, as C2: move capacitance from MIM to thin-oxide MOS devices.
     - function_corners and f_low_ghz rows; pending.
   * - V2
     - The measured tail sensitivity may be amplitude-to-phase conversion, which R_b
       does not remove.
     - margin
     - Re-measured with R_b at 1 kohm: 9.1 MHz/mA at tt, -2.2 at ss_cold and 7.9 at ff_hot,
       from two settled runs 10 % apart. The tail noise at 1 MHz is large (430 pA/rtHz at
       tt), so a lower filter resistance at the same corner is the next step.
     - tuning and tail benches; the FM terms go into the model (pending).
   * - V3
     - FM from R_b and from VREF's source reaches about -119 dBc/Hz together, and R_b
       adds 7 to 12 % of tank loss.
     - margin
     - Open until the model counts each FM term; filtering VREF on chip trades against
       the CT path of C1.
     - pending row for the model.
   * - V4
     - The filter resistor with its heads is 8.9 kohm, so the corner is 266 kHz at
       ss, -40 C.
     - blocks
     - RF is 6 um long (about 6.9 kohm with its heads).
     - filter_corner_khz row: 334 kHz at ss_cold, 389 kHz at tt (tail bench, schematic,
       band 1, the deck's own band).
   * - V5
     - The keeper turns off before the pair conducts, so CT still steps at EN.
     - margin
     - R_g is 5 kohm and the VG replica carries 400 uA, so the pair conducts within
       about 20 ns of EN, and the keeper's gate follows ENB through about 58 ns (L13).
     - ``doc/records/enable.txt`` logs the gate voltage and frequency after EN (first
       circuit); the osc rows' vmax from EN's rise (L13).
   * - V6
     - The main cascode sits in triode at ff, 85 C, with VC taken from VDD through a
       resistor.
     - minor
     - VC now comes from a replica of the cascode at its current density over 2.7 kohm,
       fed from the pfet mirror. The V_DS margins over V_DSsat are 0.05, 0.08 and
       -0.01 V for the tail device and 0.07, 0.06 and 0.09 V for the cascode at tt,
       ss_cold and ff_hot, so the tail device sits at the edge of saturation at ff_hot.
       This stays open as a minor item for the corners.
     - ``doc/records/crossing.txt`` (tt, ss_cold and ff_hot).

Review of the first circuit's runs
----------------------------------

The first circuit's netlists, benches and clean-clone CI run were read again, and a
few short runs were made on the schematic: the osc and loopgain benches at corners
outside the specification's three, a 1 MHz current injected at CS during oscillation,
and the tail bench's .noise with every contribution printed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - The tail current carries 430 pA/rtHz at 1 MHz (tt, band 1), mostly MR's flicker
       noise mirrored 45 times, and the carrier moves by 5 to 14 MHz/mA at 1 MHz, so the
       tail's FM term is -108 to -115 dBc/Hz, above the -114 dBc/Hz of the whole phase
       noise.
     - blocks
     - The mirror is rebuilt from one long unit (95 um, L = 7.5 um), the filter's
       capacitance is the mirror's gates (about 300 pF), and the cascode bias is filtered
       (93 kohm, 20 pF). On the extracted core (clean-clone sign-off) the tail noise is
       75 to 105 pA/rtHz. The FM term still misses the project's budget of -124 dBc/Hz
       at tt, in band 1 at ss_cold and in band 0 at ff_hot (worst -121.37 dBc/Hz at tt,
       band 0) and stays pending after three recorded attempts: the mirror's thermal
       noise is near the floor of a first-order filter of 300 kHz or more with IREF at
       100 uA, and at tt the sensitivity follows the current-limited amplitude (scratch
       runs on the extracted netlist; see the note on the tail's noise).
     - fm bench and its project row fm_tail_dbc; tail bench.
   * - K2
     - The MIM-heavy tank spreads by -3.5 % and +3.7 %, so function_corners and f_low_ghz
       cannot both be met.
     - blocks
     - The fixed MIM is replaced by kt_fixed, a MIM in series with an nfet MOS capacitor
       held in strong inversion from 0.78 VDD, most of whose capacitance is gate oxide.
       On the extracted core the bottom of the low band spans 2.2522 to 2.3330 GHz over
       the corners (tuning bench, clean-clone sign-off).
     - function_corners, f_low_ghz and f_high_ghz rows; the crossing configuration's
       edge rows.
   * - K3
     - The loop gain is lowest hot, not at ss_cold: 1.89 at ff_hot and 1.70 at ff,
       85 C, 1.62 V in band 0 at VTUNE 0.2 V.
     - margin
     - None within the plan: the loop gain is set by the band 0 tail current, which
       pushing and the 1.98 V rule bound. The specification's 2 holds at ss_cold (2.47 on the extracted
       core, clean-clone sign-off); at ff_hot it is 1.97 (``signoff sim signoff/kobold_tank.toml loopgain --corner
       ff_hot``, extracted core).
       The crossings carry a project row of 1.5, and start-up is timed by the osc bench.
     - loop_gain row; crossing_loop_gain row of ``signoff/kt_crossings.toml``.
   * - K4
     - Pushing is 29.1 MHz/V at ff_hot against 30.
     - margin
     - The mechanism is the centre tap, which follows VDD and moves the pair's junctions
       and, at 1.62 V, its triode region at the trough. The tail current was kept at the
       first circuit's 3.1 and 3.9 mA (a 4.4 mA variant pushed by 53 MHz/V), and
       kt_fixed's bias from VDD offsets part of the rest.
     - pushing row.
   * - K5
     - The schematics were label grids typed out from one table.
     - minor
     - Every leaf block is drawn in xschem with wires, the writer is retired, and the new
       netlists were compared device for device with the old ones.
     - ``tests/test_schematics.py``; the comparison in the note on the drawn schematics;
       LVS of each drawn block.
   * - K6
     - The power-up record ran at 1.80 V at tt and 1.62 V at ss_cold, not at 1.98 V.
     - minor
     - The record now runs at 1.98 V at every corner.
     - ``doc/records/powerup.txt``.
   * - K7
     - The static df_di from two settled runs misleads (-2.2 MHz/mA at ss_cold against 9.1
       at 1 MHz).
     - margin
     - The tuning bench's static figure is removed, and the fm bench's figure at 1 MHz is
       quoted in its place.
     - fm bench.
   * - K8
     - F from .noise leaves out the tail's upconverted noise.
     - minor
     - The noise bench prints both F and the tail's term, and the README gives both.
     - noise bench; ``doc/records/noise.txt``.

Review of the tail and tank revision
------------------------------------

The revision of the tail (K1) and of the fixed capacitance (K2) was reviewed by a reader
who had no part in it, given the specification, the plan and the revision with its
netlists. The reader made scratch runs on the schematic at the three corners and at the
four crossings of supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The tail and noise benches and the crossing record probed devices that the
       revision split (xmt, xmts, xmc), so filter_corner_khz would not be measured.
     - blocks
     - The benches sum the transconductance of every tail device and the record probes
       XMT1 and XMC1. The noise bench sorts kt_fixed's devices as tank.
     - tail and noise benches in CI; ``tests/test_noise_bench.py``.
   * - T2
     - The FM sensitivity rose to 12.2 MHz/mA at tt in band 0, partly because the gates
       of kt_fixed's MOS capacitors followed CT through their coupling MIM above a
       0.2 MHz pole, and their capacitance moves by 8 to 14 %/V at ss_cold.
     - margin
     - The gate resistors are 2 kohm, which puts that pole near 10 MHz. The FM row stays
       pending (K1).
     - fm bench.
   * - T3
     - At ss, 85 C, 1.62 V with res and cap low the cascode left saturation at the DC
       point (MC -0.018 V, MCS -0.046 V in band 1).
     - margin
     - MCB is 2.3 um, which shares the headroom between the tail and the cascode. A VG
       replica of 1.15 kohm gave the cascode 0.025 V more, but on the extracted core it
       pushed the pair into triode at 1.62 V (pushing 64 MHz/V at ss_cold), so the
       replica is back at 1.0 kohm. At the DC point (schematic) the margins over V_DSsat
       are then at least 0.038 V for MT over the three corners and the hot crossings,
       and at ss, 85 C, 1.62 V in band 1 the cascode MC keeps 0.000 V and the slice
       cascode MCS -0.031 V. On the extracted core (an operating-point run at that
       crossing, VTUNE 0.9 V, deck not kept) MC keeps 0.020 V and MCS -0.009 V. That case
       stays listed.
     - ``doc/records/crossing.txt`` and the crossing configuration's rows.
   * - T4
     - The filter's corner is mostly the reference diode's 1/gm against the mirror's
       gates: with RF shorted it is still 396 to 443 kHz.
     - minor
     - None. The plan counts the diode's 1/gm and the tail gate as part of the filter,
       and RF is the filter's explicit resistor.
     - filter_corner_khz row.
   * - T5
     - The tail's term of F rose from 3.5 to 4.15 at tt, because the tail's
       transconductance rose.
     - minor
     - None. Both terms are printed, and the model will carry the tail's term.
     - noise bench.
   * - T6
     - With about 430 pF on NB and the 80 kHz cascode-bias filter, IREF needs about
       10 us before EN may rise.
     - minor
     - The power-up record is rerun, and the README gives the time.
     - ``doc/records/powerup.txt``.

Review of the drawn core
------------------------

The drawn core was read as layout scripts, netlists and benches, its clean-clone CI run was
repeated, and short runs were made on its extracted netlist with the tank rails' inductance
added as a network computed from the drawn geometry, with the MIM overlap removed, and with
injections at 1 MHz into VREF, CT and the tail during oscillation (L1 to L6). The revised plan
was then read by one more reader with no part in it, by hand calculation (L7 to L12). L13 came from an osc run at a corner that no configuration
held. Rows whose part is not built yet say so in their last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Magic's sky130A tech counts metal4 over metal3 (84.03 aF/um2) inside every MIM, through
       the capm plate: a lone 20 x 20 um cap_mim_m3_1 extracts 35.8 fF between its own
       plates. With that removed, the bottom of the low band at ff_hot rose from 2.3330 to
       2.3493 GHz, 11 MHz under the 2.36 GHz edge (the review's run on the stacked core).
     - margin
     - The sign-off keeps the kit's extraction. ``make extract`` also writes a corrected
       copy, in which ``scripts/mim_overlap.py`` removes exactly area x 84.03 aF/um2 between
       each MIM's plates and fails when a plate pair's wiring capacitor is smaller. kt_fixed's
       MOS capacitors were cut from 370 to 290 um a side, so that each band edge keeps at
       least 10 MHz from its limit on both netlists.
     - ``tests/test_mim_overlap.py``; the rows of ``signoff/kt_corrected.toml`` (function,
       both band edges with 10 MHz kept) and the project's edge rows in
       ``signoff/kobold_tank.toml``; record ``doc/records/crossings_corrected_osc.txt``.
   * - L2
     - The stacked blocks hung the pair 366 um down the tank rails: 423 pH and 2.9 ohm of loop
       to the pair, 333 pH to the band bank, 236 pH to kt_fixed. With that inductance the
       carrier fell 2.1 to 3.4 %, below 2.2 GHz at ss_cold, and a second mode near 12 to
       15 GHz reached a loop gain above 1 at ss_cold in band 0 (the review's runs; the rails
       bench later gave -1.8 to -3.1 % small-signal and a second mode at 1.17 to 1.21 in
       band 0 at ss_cold on the same core, note on the tank rails).
     - blocks
     - The core is redrawn around the inductor's port: the rails are a close metal5 pair,
       kt_fixed and the pair sit left of them, the band bank and the varactors right of
       them, and each block's TP and TN straps lie one over the other. The tail, RCM and the
       bias sit below and reach the tank only through CS and CT. ``scripts/tank_rails.py``
       computes the rails' partial inductances (Grover's formulas for bars and parallel
       filaments) and resistances from the drawn bars and writes an R-L-K network.
     - ``tests/test_tank_rails.py``; the rails bench and its rows rails_modes and
       rails_shift_pct at every corner, band and VTUNE end; record
       ``doc/records/rails_osc.txt``; the loop table in the README's Layout section.
   * - L3
     - CI took 2430 s and about 11,750 CPU s before the model and the corrected-copy rows
       were added.
     - margin
     - The osc bench reads 1.0 to 1.4 us and stops 50 ns after EN falls; the tuning bench
       steps VTUNE in one transient per band; the buffer fault reruns one typical point. No
       row, corner or mismatch sample was dropped.
     - ``.ci/run`` prints its wall and CPU time; the README's bench table.
   * - L4
     - The FM figures are taken at VTUNE 0.9 V, where the carrier is 2.36 to 2.53 GHz, but the
       phase-noise row is at 2.44 GHz, where the tail's sensitivity at ss_cold in band 0 is
       more than twice as high.
     - blocks
     - The model will find the VTUNE of 2.44 GHz in each band and take every term there.
     - Not built yet: the model (``signoff/pending``).
   * - L5
     - The small-signal resonance lies 1.0 to 2.3 % below the oscillation, beyond the 1 %
       that freq_error_pct allows.
     - blocks
     - The model will solve the large-signal admittance of the whole extracted core.
     - Not built yet: the model.
   * - L6
     - The varactor gates follow the VREF pin with a gain of 0.965 at 1 MHz, so a reference
       with 30 nV/rtHz would give about -103 dBc/Hz.
     - margin
     - A filter on VREF inside the macro.
     - Not built yet: the VREF filter (``signoff/pending``).
   * - L7
     - Behind a large filter resistor the gates' only 1 MHz ground is the filter capacitor,
       and a small one hands them to CT: 10 pF gives a tail FM term near -113 dBc/Hz.
     - blocks
     - The filter capacitor is the gates' deliberate ground, about 200 pF or more.
     - Not built yet: the VREF filter.
   * - L8
     - A slow VREF filter lets CT's fall at power-up reach the gate oxide before EN.
     - blocks
     - The filter's time constant stays at or below about 3.5 us, or its node is tied to
       the pin while EN is low.
     - Not built yet: the VREF filter and its power-up record.
   * - L9
     - With the tail's 2f0 noise, the Leeson term alone is near -116.7 dBc/Hz and the whole
       estimate about -115, under 1 dB inside the row.
     - margin
     - The model takes the tail's 2f0 term from .noise of its current into CS (L12), and the
       budget for the whole estimate is -116 dBc/Hz.
     - Not built yet: the model.
   * - L10
     - The extraction is flat, so the blocks' describing functions cannot be taken one by one.
     - blocks
     - The model drives the whole extracted kt_core at TP and TN.
     - Not built yet: the model.
   * - L11
     - A model 1 % off in frequency misplaces the 2.44 GHz point by 60 to 85 mV of VTUNE,
       2 to 3 dB on the tail's FM term.
     - margin
     - The 2.44 GHz point is found by transients of the extracted core.
     - Not built yet: the model.
   * - L12
     - With CS held, .noise gives 36 to 40 pA/rtHz from the tail stack into CS at 2f0, 99 % of
       it the cascode's channel noise, 2.5 times the closed form's 4kT g_m,tail.
     - blocks
     - CSA and CSB, 2.5 pF each from CS to VSS beside the pair. At tt the tail's 2f0 current
       into the pair falls from 22.0 to 8.6 pA/rtHz in band 0 and from 24.6 to 10.7 pA/rtHz
       in band 1 (tail2f0 bench at VTUNE 0.9 V, on the stacked core's extraction without
       the capacitors and on the redrawn core's with them). 10 pF would cut more but raised
       vmax to 1.9793 V at ff_hot in a scratch run. With 5 pF the tank's peak at ss, 85 C,
       1.98 V with res and cap low stays below the EN pin's 1.9768 V on the MIM-corrected
       copy, since band 0's centre tap sits as low as band 1's (L13).
     - the tail2f0 bench and its row tail_2f0_pair_pa at every corner in both bands; the osc
       rows with the capacitors; record ``doc/records/crossings_corrected_osc.txt``.
   * - L13
     - TN reached 2.029 V at ff, -40 C, 1.98 V, res and cap low, band 0.
     - blocks
     - MSB steers the slice into CT in band 0; the keeper's gate lags ENB by about 58 ns.
     - crossing_vmax_fast_cold_v; ``doc/records/vmax_hv.txt``.
   * - L14
     - Filter corner 269.9 kHz at ss_cold in band 0: the pfet MSB starved the slice.
     - blocks
     - MSB is an nfet on a band inverter's output BGN; MBC holds BGN against BGT.
     - filter_corner_bands_khz; crossing_filter_corner_khz in both bands.
