# flat_ho_inductance_high, attempt 3: A mode-switched varactor on the tank

Row flat_ho_inductance_high: band flatness in high-output at ss_hot, 0 dBm in, every inductance 5 % high (`lscale = 1.05`), limit at most 3 dB. Bench: `signoff sim signoff/mapquad.toml band --corner ss_hot --at mode=1 --at pin_dbm=0 --at lscale=1.05`, network values given with `--at`, one run.

What was tried: An NMOS varactor on the tank, its channel held at the mode pin (more capacitance in low-power), w = 6 um, l = 0.13 um, with the tank at 110 pH, so that high-output could be tuned higher while low-power stays centred.

Cells: doublers and buffer extracted, bias generator schematic.

flat_db: 3.25 dB.

The capacitance step was about 3 fF, at 0.5 dB of low-power output: too small to pull the two modes' tuning together. Not kept.
