# Fast enable edge pushed ENB and the switch gates past the supply

With EN driving the inverter directly, the 100 ps edge coupled through the inverter's gate-drain capacitance and lifted ENB above VDD, and the keeper's gate reached 2.008 V at 1.98 V (osc bench at tt, on the circuit before this fix). When EN fell at the end of the run, the tail slice switch's gate, held only by its divider, was lifted to 1.985 V by the step on CS.

Fix: EN reaches the inverter through a res_high_po divider with 0.5 pF at its tap, which gives a 10 ns edge and keeps the gate about 60 mV below the pin. The inverter's nfet is 4 um wide so ENB stays at VSS while EN falls. Each band switch gate divider has 0.8 pF at its tap. The largest terminal voltage at 1.98 V is now the EN pin against the substrate, 1.977 V.
