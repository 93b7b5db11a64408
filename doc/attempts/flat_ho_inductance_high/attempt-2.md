# flat_ho_inductance_high, attempt 2: More damping on the tank

Row flat_ho_inductance_high: band flatness in high-output at ss_hot, 0 dBm in, every inductance 5 % high (`lscale = 1.05`), limit at most 3 dB. Bench: `signoff sim signoff/mapquad.toml band --corner ss_hot --at mode=1 --at pin_dbm=0 --at lscale=1.05`, network values given with `--at`, one run.

What was tried: Tank 116.5 pH with 650 ohm damping.

Cells: doublers and buffer extracted, bias generator schematic.

flat_db: 3.25 dB.

Damping narrows both band ends, at about 1 dB of low-power output per 0.3 dB of flatness; low-power output at ss_hot fell by about 0.3 dB.
