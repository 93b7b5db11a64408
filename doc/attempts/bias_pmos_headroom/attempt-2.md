# bias_pmos_headroom, attempt 2: Buffer degeneration halved, replica rescaled

Row bias_pmos_headroom: the supply less the highest of vb1, vb2 and vbb, the lines that PMOS outputs of the bias generator drive, at ss_cold, 1.14 V, both modes; limit at least 0.2 V. Bench: the bias bench at ss_cold (`signoff sim signoff/mapquad.toml bias --corner ss_cold --at mode=0,1`); the attempt is a copy of that run folder with the values below edited in its netlist, rerun with ngspice. Bias generator and buffer extracted.

What was tried: attempt 1's lines, and the buffer's emitter rsil halved (9.2 to 4.6 um long, 8 um wide) with the replica's emitter rsil shortened to match (36.2 and 72.4 um to 30.1 and 60.2 um), so that vbb falls by the buffer's lost emitter drop at the same current (7.65 mA in high-output, 2.49 mA in low-power).

pmos_headroom_v: 0.179 V in low-power, 0.141 V in high-output (vbb at 0.999 V).
