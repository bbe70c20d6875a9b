# Repeated transients from an enabled operating point converged to a false point

The tuning bench first started each transient from the DC operating point with EN high. On the third of several transients in one run, ngspice's operating point converged to a false solution with CT at -2.2 V and 69 mA in the inductor, and the transient then showed no oscillation.

Fix: each transient of the tuning and pushing benches starts with EN low, where the keeper holds every bias node, raises EN at 2 ns and kicks the tank at 20 ns. The .ac and .noise benches use a single operating point with EN high, which converged at every corner tried.
