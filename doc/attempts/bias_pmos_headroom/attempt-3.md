# bias_pmos_headroom, attempt 3: No buffer degeneration

Row bias_pmos_headroom: the supply less the highest of vb1, vb2 and vbb, the lines that PMOS outputs of the bias generator drive, at ss_cold, 1.14 V, both modes; limit at least 0.2 V. Bench: the bias bench at ss_cold (`signoff sim signoff/mapquad.toml bias --corner ss_cold --at mode=0,1`); the attempt is a copy of that run folder with the values below edited in its netlist, rerun with ngspice. Bias generator and buffer extracted.

What was tried: attempt 1's lines, and the buffer's emitter rsil cut to 0.5 um long (under 0.5 ohm) with the replica's emitter rsil shortened to match (24 and 48 um), so vbb is the buffer's own base-emitter voltage at its current (7.65 mA in high-output, 2.47 mA in low-power).

pmos_headroom_v: 0.179 V in low-power, 0.166 V in high-output (vbb at 0.974 V).

Cost: the buffer's current then follows its base-emitter voltage alone, so its spread over mismatch and corners grows (the degeneration is what holds it, design review V6).
