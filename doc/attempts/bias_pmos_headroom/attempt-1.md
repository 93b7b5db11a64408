# bias_pmos_headroom, attempt 1: Base lines lowered

Row bias_pmos_headroom: the supply less the highest of vb1, vb2 and vbb, the lines that PMOS outputs of the bias generator drive, at ss_cold, 1.14 V, both modes; limit at least 0.2 V. Bench: the bias bench at ss_cold (`signoff sim signoff/mapquad.toml bias --corner ss_cold --at mode=0,1`); the attempt is a copy of that run folder with the values below edited in its netlist, rerun with ngspice. Bias generator and buffer extracted.

Before: 0.117 V in low-power (vb2 at 1.023 V), 0.116 V in high-output (vbb at 1.024 V; vb2 1.022 V).

What was tried: the Vbe multipliers' rsil level resistors shortened, vb1 from 97 to 60 um and vb2 from 155 to 96 um.

pmos_headroom_v: 0.179 V in low-power (vb2 at 0.961 V), 0.116 V in high-output (vbb at 1.024 V, unchanged).

The base lines come down as asked, but vbb, the buffer's base line in high-output, then sets the figure; the doublers would need their self-bias shortened to keep their current (sat_margin, attempt 2).
