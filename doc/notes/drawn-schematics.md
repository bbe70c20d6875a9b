# Drawn schematics replaced the generated label grids

The leaf schematics were first typed out by a script from a table of blocks, as grids of devices with a net label on every pin, so their topology could not be read from the drawing. They are now drawn with wires in the usual topology, with the reason for each size beside the device, and are edited by hand. The script and its table are removed, and the planted fault now patches `xschem/kt_pair.sch`.

## Comparison with the generated netlists

The netlists of kt_core and kt_buffer from the drawn schematics were compared with those from the last generated schematics by a one-off script, which is not kept. For each subcircuit it compared the port list, the set of device names, and for every device its model or subcircuit, its named parameters and its nets in pin order, allowing a consistent renaming of internal nets.

| Subcircuit | Devices | Result |
|---|---|---|
| kt_pair | 11 | same |
| kt_varactor | 11 | same |
| kt_band | 12 | same |
| kt_tail | 27 | same |
| kt_core | 9 | same |
| kt_buffer | 10 | same |

No internal net was renamed, because every internal net keeps its name through a wire label. Apart from the schematic paths, the two netlists differ only in the order of xschem's port comment lines (`*.ipin`, `*.iopin`, `*.opin`), and every device line is identical, in the same order.

The loopgain bench at tt gave the same figures from both netlists: loop_gain 2.0659 to 2.2657 and modes 1 at all four points. With the fault patch applied in a copy of the tree, the bench at ss_cold gave loop_gain 0.114 to 0.131 and modes 0, and the loop_gain row was reported as missed. The fault check of a whole `signoff run` was not run.
