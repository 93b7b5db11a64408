# flat_ho_inductance_high, attempt 4: Damping paid for by doubler two's low-power bias

Row flat_ho_inductance_high: band flatness in high-output at ss_hot, 0 dBm in, every inductance 5 % high (`lscale = 1.05`), limit at most 3 dB. Bench: `signoff sim signoff/mapquad.toml band --corner ss_hot --at mode=1 --at pin_dbm=0 --at lscale=1.05`, network values given with `--at`, one run.

What was tried: Tank 116 pH with 600 ohm damping, and doubler two's low-power self-bias at 210 ohm, which gives low-power the output that the damping costs, as committed in 82d074f; figure from that commit's clean-clone CI run.

Cells: all four cells extracted.

flat_db: 3.15 dB (3.09 dB in the clean-clone CI runs of 07fc763 and 17974db, with fewer MOS devices in the bias generator and the same networks).

The best figure. Tuning the tank higher instead tilts low-power the other way at ff_hot: flat_lp, a locked row, rose from 1.49 to 3.54 dB as the tank went from 123 to 110.7 pH with 800 ohm.
