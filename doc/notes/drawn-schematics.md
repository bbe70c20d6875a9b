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

## Revised tail and fixed capacitance

The tail was later revised to a long-channel mirror whose gates form the filter capacitance, with a split cascode and a filtered cascode bias, and the fixed MIM per node became the block kt_fixed (a coupling MIM on a MOS capacitor per side, biased from BF). The schematics of kt_tail and kt_core were edited to match the revised netlists, and kt_fixed was drawn with its two sides mirrored. A one-off script, which is not kept, compared the new netlists of kt_tail (36 devices), kt_fixed (11) and kt_core (8) with the revised netlists, device by device, for model, nets in pin order and named parameters. Every device, net name and parameter matches, with three exceptions. nrd and nrs carry the kit symbol's 0.29/W in place of 0, the source area of the 7.5 µm tail devices (XMT1 to XMT8, XMTS1, XMTS2) is the kit formula's 112.955 in place of a rounded 112.95, and xschem adds m=1 to the two estimates CPXA and CPXB (279.8 fF each). The netlists of kt_pair, kt_varactor, kt_band and kt_buffer are unchanged. At tt, band 1, the tail bench gave filter_corner_khz 357.0, gm_tail_ms 41.9 and tail_noise_pa 102.7.
