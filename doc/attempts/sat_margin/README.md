# sat_margin

Each attempt has its own record beside this note, which the row names as out of reach; this
note gathers them with the analysis.

Row: the architecture's saturation check (Headroom), at ss_cold, 1.14 V, 0 dBm in, both modes:
each pair's common collector, at its least over the stage bench's window, stays above the peak
of either of its bases less 0.3 V; the figure is the margin, limit at least 0 V. Every figure is
from the stage bench on the four extracted cells, a copy of the run folder of `signoff sim
signoff/mapquad.toml stages --corner ss_cold --at mode=0,1 --at pin_dbm=0` with the named values
edited in its netlist.

| attempt | what was tried | high-output | low-power |
|---|---|---|---|
| 0 | the design as it stands | -0.418 V | -0.305 V |
| 1 | both doublers' collector feeds halved, about 50 ohm | -0.345 V | -0.248 V |
| 2 | base lines lowered by 43 and 62 mV, self-bias shortened to hold the current | -0.412 V | -0.295 V |
| 3 | feeds halved and the interstage primary damped at 500 ohm instead of 1 kohm | -0.321 V | -0.231 V |

Doubler one sets the figure in every case; doubler two is within 0.05 V of the check or inside
it.

Analysis. Under drive a side's base peaks at the emitter node plus the base-emitter voltage
at its peak current: about 0.3 V of self-bias (the revision sets conduction in volts there,
against the corner spread of the first cut) and about 1.0 V at -40 C, so near 1.33 V at ss_cold
in high-output, whatever the line (attempt 2). The collector's least is the 1.14 V supply less
the feed drop (about 0.19 V at 1.9 mA through 100 ohm) less the 30 GHz swing (0.29 V peak,
-10.7 dBV): 0.66 to 0.71 V. With no feed drop at all and the same swing the collector's least
would be 0.85 V against the 1.03 V that the check asks, so the feed (attempt 1) can give at most
about 0.19 V of the 0.42 V, and costs peak Vce at ff_cold and output at ss_hot. The swing is
doubler two's drive: cutting it (attempt 3) costs output at the slow corners, where pout_ho and
the corner spread are tightest. Closing the check would take a lower self-bias, which the
revision raised on purpose, or a higher supply. Best figure: -0.321 V in high-output and
-0.231 V in low-power (attempt 3); the design keeps attempt 0, which every locked row meets at
ss_cold.
