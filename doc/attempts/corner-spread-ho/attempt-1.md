# corner-spread-ho, attempt 1: More bias current at ss_hot

Item corner-spread-ho (the project's own pending row): the architecture's revision budget, the chain's output moving at most 5 dB from tt to the worst corner at 0 dBm in. Before drawing, on the schematic, high-output moved 6.1 dB from tt to ss_hot (design notes, "Stage gains over the corners").

What was tried: a stand-in bias law (a diode-connected npn13G2 at 100 uA plus an rppd offset, buffered) with more current at ss_hot, on the revised doublers and buffer; scratch runs of the stage bench, schematic cells, as the design notes record them.

Figure: the pairs' current rose 15 % at ss_hot and the high-output output 0.4 dB only, so the spread stayed near 5.7 dB.
