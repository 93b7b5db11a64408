# bias_pmos_headroom

Each attempt has its own record beside this note, which the row names as out of reach; this
note gathers them with the analysis.

Row: the architecture's headroom of the bias generator (Headroom): every PMOS output keeps
0.2 V across it at ss_cold, 1.14 V. The PMOS outputs that drive lines are the Vbe multipliers'
feeds (vb1, vb2) and the loop's output device (vbb); the figure is the supply less the highest
of the three lines. Every figure is from the bias bench with the bias generator and the buffer
extracted, a copy of the run folder of `signoff sim signoff/mapquad.toml bias --corner ss_cold
--at mode=0,1` with the named values edited in its netlist.

| attempt | what was tried | low-power | high-output |
|---|---|---|---|
| 0 | the design as it stands | 0.117 V (vb2) | 0.116 V (vbb) |
| 1 | base lines lowered, vb1 to 0.918 V and vb2 to 0.961 V | 0.179 V (vb2) | 0.116 V (vbb) |
| 2 | and the buffer's emitter rsil halved, the replica rescaled | 0.179 V (vb2) | 0.141 V (vbb) |
| 3 | and no buffer emitter rsil at all | 0.179 V (vb2) | 0.166 V (vbb) |

Analysis. The architecture sized this headroom for a PMOS above an HBT replica diode near
0.9 V when cold. The revision's lines are higher: the doublers' base lines carry the self-bias
drop (about 0.3 V) that sets conduction in volts, and vbb carries the buffer's emitter drop.
At ss_cold the buffer's own base-emitter voltage at 7.65 mA (Nx = 6, -40 C) is 0.974 V, so even
with no degeneration vbb leaves 0.166 V (attempt 3); a larger buffer device gains VT ln 2, about
14 mV at -40 C, for each doubling of its area and of its capacitance at the 60 GHz tank. The
doublers' lines can come down only with their self-bias (sat_margin, attempt 2). Below 0.2 V
the PMOS outputs leave saturation and the lines follow the supply more closely: at ss_cold, with
the supply at 1.10 and 1.18 V instead of 1.14 V (same bias bench copies, the supply edited),
vb2 moved 22 mV (0.28 V a volt), vb1 8 mV and vbb 7 mV, and the buffer's current 7.26 to
7.66 mA in high-output. Every locked row is met at ss_cold. Best figure: 0.179 V in low-power
and 0.166 V in high-output (attempt 3); the design keeps attempt 0.
