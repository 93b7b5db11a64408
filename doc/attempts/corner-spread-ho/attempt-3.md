# corner-spread-ho, attempt 3: More buffer current at ss_hot

Item corner-spread-ho (the project's own pending row): the architecture's revision budget, the chain's output moving at most 5 dB from tt to the worst corner at 0 dBm in. On the four extracted cells the chain reads -2.523 dBm at tt and -8.377 dBm at ss_hot in high-output (`signoff sim signoff/mapquad.toml chain --at mode=1 --at pin_dbm=0`, each corner): 5.85 dB.

What was tried: the replica's high-output emitter rsil lengthened (72.4 to 84 um in the bias generator's extracted netlist, a copy of the ss_hot run folder rerun with ngspice and the chain's post), which raises vbb and the buffer's current by about 0.7 mA (DC power 13.77 to 14.62 mW).

pout_dbm at ss_hot: -8.432 dBm (0.05 dB less). The buffer is not what limits the slow-hot output: its input from doubler two is.
