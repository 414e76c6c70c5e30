# Doubler diode 40u/0.45u

Attempt on the doubler rows: all three diode-connected sg13_hv_pmos of cells/doubler.spice at W/L = 40u/0.45u, bench doubler_dc, schematic.

| row | corner | figure | limit |
|---|---|---|---|
| doubler_forward | slow_cold | 373 mV at 200 nA | at most 350 mV |
| doubler_reverse | fast_hot | 385 pA at 3.3 V | at most 30 pA |

The reverse current is GISL at the gate-source edge, about 9.7 pA per um of W at 3.3 V and 70 C, so 30 pA allows about 3 um of W, while 350 mV at 200 nA needs W/L of about 160 at L of 0.45 um or more.
