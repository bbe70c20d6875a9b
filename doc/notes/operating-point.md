# Repeated transients from an enabled operating point converged to a false point

The tuning bench first started each transient from the DC operating point with EN high. On the third of several transients in one run, ngspice's operating point converged to a false solution with CT at -2.2 V and 69 mA in the inductor, and the transient then showed no oscillation.

Fix: each transient of the tuning and pushing benches starts with EN low, where the keeper holds every bias node, raises EN at 2 ns and kicks the tank at 20 ns. The .ac and .noise benches use a single operating point with EN high, which converged at every corner tried.

The same failure came back in the pushing bench once the tail was rebuilt: after `alter vsup`, the operating point of the second and third transients converged with CT at 3.3 V, above VDD, and the transient showed no oscillation at 1.80 V at ss_cold (the figure was missing) or a false frequency at tt (460 MHz/V). Fix: each altered transient of the pushing and tuning benches is preceded by `reset`, which discards the previous solution, and then the sources are altered again. The pushing bench then gave 22.8 MHz/V at ss_cold in band 1.
