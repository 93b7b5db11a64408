# sat_margin, attempt 2: Base lines lowered, self-bias scaled to hold the current

Row sat_margin: each pair's collector least less (its bases' peak less 0.3 V), at ss_cold, 1.14 V, 0 dBm in, both modes; limit at least 0 V. Bench: the stage bench at ss_cold (`signoff sim signoff/mapquad.toml stages --corner ss_cold --at mode=0,1 --at pin_dbm=0`); the attempt is a copy of that run folder with the values below edited in its netlist, rerun with ngspice and the bench's post. All four cells extracted.

What was tried: the Vbe multipliers' rsil level resistors shortened, vb1 from 97 to 60 um and vb2 from 155 to 96 um, which lowers vb1 from 0.961 to 0.918 V and vb2 from 1.022 to 0.960 V at ss_cold (bias bench, same edit); the doublers' self-bias rppd shortened by a quarter (doubler one 1.65 and 3.55 um to 1.24 and 2.66 um, doubler two 1.35 and 2.0 um to 0.95 and 1.4 um) so that the pairs keep their current (high-output: 2.02 and 1.70 mA against 1.87 and 1.67 mA).

sat_min_v: -0.412 V in high-output (doubler two -0.012 V), -0.295 V in low-power.

The bases' peak hardly moved: under drive it is set by the emitter node (the self-bias drop, near 0.3 V) plus the base-emitter voltage at the peak current, not by the line.
