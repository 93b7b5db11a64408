# sat_margin, attempt 1: Collector feeds of both doublers halved

Row sat_margin: each pair's collector least less (its bases' peak less 0.3 V), at ss_cold, 1.14 V, 0 dBm in, both modes; limit at least 0 V. Bench: the stage bench at ss_cold (`signoff sim signoff/mapquad.toml stages --corner ss_cold --at mode=0,1 --at pin_dbm=0`); the attempt is a copy of that run folder with the values below edited in its netlist, rerun with ngspice and the bench's post. All four cells extracted.

Before: sat_min_v -0.418 V in high-output (doubler one; doubler two -0.053 V), -0.305 V in low-power (doubler one; doubler two +0.090 V).

What was tried: the rppd feeds at the cold ends of the interstage primary and of the tank, 2 um wide by 0.5 um (about 100 ohm), widened to 4 um (about 50 ohm), the decoupling capacitors kept, so the collectors sit higher by half the feed drop.

sat_min_v: -0.345 V in high-output (doubler two +0.046 V), -0.248 V in low-power.

Cost: at ff_cold, +6 dBm, doubler one's peak Vce rose from 1.234 to 1.386 V in high-output and from 1.223 to 1.362 V in low-power (stage bench, same edit); at ss_hot the chain's high-output output fell from -8.38 to -9.10 dBm, and at ss_cold the output tone fell 0.8 dB, because the feeds also load the interstage primary and the tank.
