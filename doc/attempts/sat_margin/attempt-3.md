# sat_margin, attempt 3: Feeds halved and the interstage primary damped harder

Row sat_margin: each pair's collector least less (its bases' peak less 0.3 V), at ss_cold, 1.14 V, 0 dBm in, both modes; limit at least 0 V. Bench: the stage bench at ss_cold (`signoff sim signoff/mapquad.toml stages --corner ss_cold --at mode=0,1 --at pin_dbm=0`); the attempt is a copy of that run folder with the values below edited in its netlist, rerun with ngspice and the bench's post. All four cells extracted.

What was tried: attempt 1's feeds (about 50 ohm instead of 100 ohm) and the interstage primary's damping rpri30 at 500 ohm instead of 1 kohm, so doubler one's collector swings less at 30 GHz (its tone at c1 fell from -10.7 to -11.1 dBV in high-output).

sat_min_v: -0.321 V in high-output (doubler two +0.082 V), -0.231 V in low-power.

Cost: the output tone at ss_cold fell 1.7 dB in high-output (-14.04 to -15.74 dBV at lo_out), with less drive to doubler two.
