# corner-spread-ho, attempt 2: Base lines rising with temperature

Item corner-spread-ho (the project's own pending row): the architecture's revision budget, the chain's output moving at most 5 dB from tt to the worst corner at 0 dBm in.

What was tried: with the same stand-in bias law as attempt 1, base lines rising by 1.5 mV/K more than flat in temperature, on the revised doublers and buffer, in high-output; scratch runs of the stage bench, schematic cells, as the design notes record them ("Stage gains over the corners").

Figure: 17 % more current in doubler two and 0.4 dB more output at ss_hot, but 5.5 dB less at ss_cold, which then became the worst corner. Flat lines were kept.
