# Bias currents against the quiescent stretch row

Attempts on the stretch row quiescent_power_stretch (at most 5 nW at typical) by cutting the bias currents that the specification leaves free. Bench quiescent at typical, schematic (`signoff sim signoff/henmark_trip.toml quiescent --corner typical --schematic`), worst of codes 7, 8 and 9, with the routed sequencer. Changes are to cells/bias_mirror.spice.

| attempt | second stage | output diode and cascode replica | quiescent | delay at typical |
|---|---|---|---|---|
| design | 1 nA (4 units) | 0.25 nA each | 6.97 nW | 145 us (CI run, extracted core) |
| 1 | 0.5 nA (2 units) | 0.25 nA each | 6.32 nW | |
| 2 | 0.25 nA (1 unit) | 0.25 nA each | 6.01 nW | 197.8 us (bench delay, schematic, limit 200 us) |
| 3 | 0.25 nA (1 unit) | about 0.125 nA each (W 1 um) | 5.74 nW | |

The part of the draw that no free current touches sets a floor. The specification fixes the 0.5 nA bench current and the 2 nA tail (3.0 nW at 1.2 V), the sequencer idles at 1.31 nA in transistors (1.57 nW, 1.47 nW by Liberty, from the kit's smallest cells), the hysteresis source takes about 0.07 nW and VMEMS gives 0.31 nW to the level shifters and the divider's switches. That is about 4.95 nW before the second stage, the output diode and the cascode replica draw anything, and the second stage sets the delay: at a quarter of its current the delay at typical already sits at 198 us of the 200 us allowed. The stretch row is therefore out of reach.
