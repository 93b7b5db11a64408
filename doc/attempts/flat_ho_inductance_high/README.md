# flat_ho_inductance_high

Each attempt has its own record beside this note, one an attempt, which the
row names as out of reach; this note gathers them with the analysis.

Row: band flatness in high-output at ss_hot, 0 dBm in, with every inductance of the passives 5 %
high (`lscale = 1.05`); limit at most 3 dB. A crossing of `make crossings`, kept as a row of the
core configuration. Every figure below is from the band bench (`signoff sim
signoff/mapquad.toml band --corner ss_hot --at mode=1 --at pin_dbm=0 --at lscale=1.05`, network
values given with `--at`), one run each.

| attempt | what was tried | cells | flat_db |
|---|---|---|---|
| 0 | the revised design as it was (`make crossings`, commit 053ae1b) | schematic | 3.17 |
| 1 | tank retuned on the extracted loads, 116 pH (123 pH before) with 800 ohm damping (1.5 kohm before), as committed in 6cbc463 | doublers and buffer extracted | 3.40 |
| 2 | tank 116.5 pH with 650 ohm damping: more damping, about 0.3 dB of low-power output lost at ss_hot | doublers and buffer extracted | 3.25 |
| 3 | an NMOS varactor on the tank, its channel held at the mode pin (more capacitance in low-power), w = 6 um, l = 0.13 um, with the tank at 110 pH, so that high-output could be tuned higher while low-power stays centred | doublers and buffer extracted | 3.25 |
| 4 | tank 116 pH with 600 ohm damping, and doubler two's low-power self-bias at 210 ohm (which gave low-power the output that the damping costs), as committed in 82d074f; from that commit's clean-clone CI run | all four cells extracted | 3.15 |

Analysis. In high-output the buffer's input capacitance at 8 mA tunes the tank lower than in
low-power, and the slow corner's capacitances tune every network lower still; 5 % more
inductance moves the tank down by a further 2.5 %. At ss_hot the band then lies wholly on the
tank's falling side (57 GHz highest, 64 GHz lowest, by the stage bench: doubler two's conversion
gain falls 3.65 dB across the band there at nominal inductance, every other stage moves under
0.6 dB). Tuning the tank higher tilts low-power the other way at ff_hot (flat_lp, a locked row,
rose from 1.49 to 3.54 dB as the tank went from 123 to 110.7 pH with 800 ohm). Damping narrows
both ends at about 1 dB of low-power output per 0.3 dB of flatness, and pout_lp at ss_hot keeps
only 2.1 dB over its limit. The varactor's capacitance step was about 3 fF at w = 6 um, at
0.5 dB of low-power output, too small to pull the two modes together. Best figure: 3.15 dB
(attempt 4); the clean-clone CI run of 07fc763, whose bias generator and doublers have fewer
MOS devices but the same networks, reads 3.09 dB, as does that of 17974db.

What could still close it: a larger mode-switched capacitance with a better switch (a
MIM capacitor switched by a wide NMOS in low-power), or a buffer whose input capacitance moves
less with its current (part of its emitter resistor left unbypassed), each with its cost in
low-power output.
