# corner-spread-ho, attempt 5: A temperature law on the base lines, emulated

Item corner-spread-ho (the project's own pending row): the architecture's revision budget, the chain's output moving at most 5 dB from tt to the worst corner at 0 dBm in; 5.85 dB on the extracted cells (attempt 3).

What was tried: the gain that a law on the base lines would bring, emulated per corner: at ss_hot the Vbe multipliers' rsil level resistors lengthened (vb1 97 to 133 um, vb2 155 to 195 um), so that both lines stand 48 to 49 mV higher under drive; at ss_cold shortened (vb1 to 56 um, vb2 to 109 um), 47 to 48 mV lower; tt unchanged. That is a law about 0.75 mV/K steeper than the lines have (falling 0.66 and 0.48 mV/K), pivoting at 27 C. Copies of the chain's run folders, rerun with ngspice and the chain's post; not a circuit.

pout_dbm in high-output: ss_hot -7.354 dBm (+1.02 dB), ss_cold -5.756 dBm (-1.73 dB), tt -2.523 dBm: the spread would be 4.83 dB, with ss_hot still the worst corner.

The present line generator cannot give that law (the analysis beside these records); a line with its own PTAT share would be a new part of the bias generator.
