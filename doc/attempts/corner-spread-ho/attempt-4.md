# corner-spread-ho, attempt 4: More current in both doublers at every corner

Item corner-spread-ho (the project's own pending row): the architecture's revision budget, the chain's output moving at most 5 dB from tt to the worst corner at 0 dBm in; 5.85 dB on the extracted cells (attempt 3).

What was tried: both doublers' self-bias rppd shortened by about a fifth (doubler one 1.65 and 3.55 um to 1.35 and 2.9 um, doubler two 1.35 and 2.0 um to 1.1 and 1.65 um, in the extracted netlists), copies of the chain's run folders at tt, ss_hot, ss_cold and ff_cold rerun with ngspice and the chain's post. Doubler two alone at ss_hot first: +0.55 dB.

pout_dbm in high-output: tt -1.187 (+1.34 dB), ss_hot -7.070 (+1.31 dB), ss_cold -2.727, ff_cold 2.320 dBm: the spread stays 5.88 dB, since the typical corner gains as much as the slow-hot one. Low-power: tt -8.249, ss_hot -12.911 dBm. DC power at tt 16.39 mW (15.52 before); peak Vce at ff_cold 1.351 V.
