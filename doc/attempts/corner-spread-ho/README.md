# corner-spread-ho

Each attempt has its own record beside this note; this note gathers them with the analysis.
The item is the project's own pending row: the architecture's revision asks that the chain's
output move at most 5 dB from tt to the worst corner at 0 dBm in, in both modes. Low-power
moves 4.80 dB (tt -9.89 dBm, ss_hot -14.69 dBm); high-output 5.85 dB (tt -2.523 dBm, ss_hot
-8.377 dBm), every figure from `signoff sim signoff/mapquad.toml chain --at pin_dbm=0` on the
four extracted cells at commit 0d68d2f, or a copy of its run folder with the named values
edited.

| attempt | what was tried | cells | figure |
|---|---|---|---|
| 1 | more bias current at ss_hot (stand-in bias law) | schematic | +0.4 dB at ss_hot |
| 2 | base lines rising 1.5 mV/K more (stand-in bias law) | schematic | +0.4 dB at ss_hot, -5.5 dB at ss_cold |
| 3 | buffer current about 0.7 mA higher at ss_hot | extracted | -0.05 dB at ss_hot |
| 4 | both doublers' current about a fifth higher at every corner | extracted | +1.34 dB at tt, +1.31 dB at ss_hot: 5.88 dB |
| 5 | lines 48 mV higher at ss_hot and 48 mV lower at ss_cold, emulated | extracted | 4.83 dB |

Analysis. About 3 dB of the spread is the HBT corner: the transistors' speed at 30 and 60 GHz
(cje, cjc, tf and re of the slow set), which no bias recovers, and the rest is mostly
temperature. At ss_hot the doublers limit the output, not the buffer (attempt 3), and more
doubler current raises the typical corner as much as the slow one (attempt 4), because the
chain is not in compression at 0 dBm. Only current that rises with temperature closes the gap
(attempt 5): about 20 % more in the doublers at 85 C than the flat lines give, and about 20 %
less at -40 C, which ss_cold can afford (-5.76 dBm). The base lines come from Vbe multipliers,
rsil above rppd: their slope is (1 + r) dVbe/dT plus Vbe r times the two resistors' difference
in temperature coefficient, -0.66 and -0.48 mV/K as built. By arithmetic, moving the bottom
resistor to rhigh (-2300 ppm/K) adds about 0.26 mV/K and brings rhigh's 25 % process spread into the lines; a
PTAT current pulled through the level resistor adds at most about 0.23 mV/K before the line
stands too high. A slope of +0.1 to +0.3 mV/K needs a PTAT share near 0.2 V summed with a
fraction of Vbe, a new core in the bias generator with its own loop, stability and start-up
rows. Not built: the item stays open with the best built figure, 5.85 dB, and the emulated
4.83 dB as the size of what such a core would buy.
