# flat_ho_inductance_high, attempt 1: Tank retuned on the extracted loads

Row flat_ho_inductance_high: band flatness in high-output at ss_hot, 0 dBm in, every inductance 5 % high (`lscale = 1.05`), limit at most 3 dB. Bench: `signoff sim signoff/mapquad.toml band --corner ss_hot --at mode=1 --at pin_dbm=0 --at lscale=1.05`, network values given with `--at`, one run.

What was tried: The 60 GHz tank retuned on the extracted loads of the doublers and the buffer: 116 pH (123 pH before) with 800 ohm damping (1.5 kohm before), as committed in 6cbc463.

Cells: doublers and buffer extracted, bias generator schematic.

flat_db: 3.40 dB.

Against 3.17 dB for the revised design on schematics before it (make crossings, commit 053ae1b). At ss_hot with 5 % more inductance the band lies on the tank's falling side (the analysis beside these records).
