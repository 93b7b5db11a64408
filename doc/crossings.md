# Crossings

The corners of the sign-off pair the slow process with 1.14 V and the fast process with 1.26 V.
These runs cross them once, outside CI: the slow corners at 1.26 V and the fast corners at 1.14 V
on the bias, loop and stage benches, and the passives' inductance 5 % low and high against the
slow-hot and fast-cold corners on the band bench at 0 dBm. Every figure is from the extracted layout (the leaf cells as drawn, wiring capacitance only).
The rows are the sign-off rows that each bench feeds, judged by `signoff sim`; this file is
written by `make crossings` (commit 497909d) and is not edited by hand.

## band-ff_cold-lscale0.95

Run: `signoff sim band --corner ff_cold --at lscale=0.95 --at pin_dbm=0`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power 57 to 64 GHz, peak minus least, high-output mode, 0 dBm in | at most 3 | 1.9123 | dB | ff_cold lscale=0.95 mode=1 pin_dbm=0.0 | 1.9123 | 1.9123 | met |
| Output power 57 to 64 GHz, peak minus least, low-power mode, 0 dBm in | at most 3 | 2.3235 | dB | ff_cold lscale=0.95 mode=0 pin_dbm=0.0 | 2.3235 | 2.3235 | met |
| Highest collector-emitter voltage of any npn13G2 over the eight band inputs | at most 1.5 | 1.3147 | V | ff_cold lscale=0.95 mode=1 pin_dbm=0.0 | 1.2341 | 1.3147 | met |
| Crossing: band flatness in high-output at ss_hot with every inductance 5 % high, 0 dBm in | at most 3 | 1.9123 | dB | ff_cold lscale=0.95 mode=1 pin_dbm=0.0 | 1.9123 | 1.9123 | met |

Every measured row met.

## band-ff_cold-lscale1.05

Run: `signoff sim band --corner ff_cold --at lscale=1.05 --at pin_dbm=0`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power 57 to 64 GHz, peak minus least, high-output mode, 0 dBm in | at most 3 | 0.57722 | dB | ff_cold lscale=1.05 mode=1 pin_dbm=0.0 | 0.57722 | 0.57722 | met |
| Output power 57 to 64 GHz, peak minus least, low-power mode, 0 dBm in | at most 3 | 1.0313 | dB | ff_cold lscale=1.05 mode=0 pin_dbm=0.0 | 1.0313 | 1.0313 | met |
| Highest collector-emitter voltage of any npn13G2 over the eight band inputs | at most 1.5 | 1.3335 | V | ff_cold lscale=1.05 mode=1 pin_dbm=0.0 | 1.2457 | 1.3335 | met |
| Crossing: band flatness in high-output at ss_hot with every inductance 5 % high, 0 dBm in | at most 3 | 0.57722 | dB | ff_cold lscale=1.05 mode=1 pin_dbm=0.0 | 0.57722 | 0.57722 | met |

Every measured row met.

## band-ss_hot-lscale0.95

Run: `signoff sim band --corner ss_hot --at lscale=0.95 --at pin_dbm=0`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power 57 to 64 GHz, peak minus least, high-output mode, 0 dBm in | at most 3 | 1.6372 | dB | ss_hot lscale=0.95 mode=1 pin_dbm=0.0 | 1.6372 | 1.6372 | met |
| Output power 57 to 64 GHz, peak minus least, low-power mode, 0 dBm in | at most 3 | 0.85792 | dB | ss_hot lscale=0.95 mode=0 pin_dbm=0.0 | 0.85792 | 0.85792 | met |
| Highest collector-emitter voltage of any npn13G2 over the eight band inputs | at most 1.5 | 1.0388 | V | ss_hot lscale=0.95 mode=1 pin_dbm=0.0 | 0.98728 | 1.0388 | met |
| Crossing: band flatness in high-output at ss_hot with every inductance 5 % high, 0 dBm in | at most 3 | 1.6372 | dB | ss_hot lscale=0.95 mode=1 pin_dbm=0.0 | 1.6372 | 1.6372 | met |

Every measured row met.

## band-ss_hot-lscale1.05

Run: `signoff sim band --corner ss_hot --at lscale=1.05 --at pin_dbm=0`, exit status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power 57 to 64 GHz, peak minus least, high-output mode, 0 dBm in | at most 3 | 3.356 | dB | ss_hot lscale=1.05 mode=1 pin_dbm=0.0 | 3.356 | 3.356 | missed |
| Output power 57 to 64 GHz, peak minus least, low-power mode, 0 dBm in | at most 3 | 2.4611 | dB | ss_hot lscale=1.05 mode=0 pin_dbm=0.0 | 2.4611 | 2.4611 | met |
| Highest collector-emitter voltage of any npn13G2 over the eight band inputs | at most 1.5 | 1.0439 | V | ss_hot lscale=1.05 mode=1 pin_dbm=0.0 | 0.99216 | 1.0439 | met |
| Crossing: band flatness in high-output at ss_hot with every inductance 5 % high, 0 dBm in | at most 3 | 3.356 | dB | ss_hot lscale=1.05 mode=1 pin_dbm=0.0 | 3.356 | 3.356 | missed |

2 of 4 measured rows missed.

The run did not finish cleanly; the end of its log:

```
row flat_ho, missed: 3.356025 dB (at most 3) at ss_hot lscale=1.05 mode=1 pin_dbm=0.0
row flat_lp, met: 2.461076 dB (at most 3) at ss_hot lscale=1.05 mode=0 pin_dbm=0.0
row vce_band, met: 1.043933 V (at most 1.5) at ss_hot lscale=1.05 mode=1 pin_dbm=0.0; 2 values from 0.99216 to 1.0439
row flat_ho_inductance_high, missed: 3.356025 dB (at most 3) at ss_hot lscale=1.05 mode=1 pin_dbm=0.0
Not a sign-off. Configured netlists; runs in build/crossings/band-ss_hot-lscale1.05/sim/spec
```

## bias-ff_cold-vdd1.14

Run: `signoff sim bias --corner ff_cold --at vdd=1.14`, exit status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Buffer current 1 us after a 100 ns supply ramp from 0 V with no initial solution, against the operating point | at most 2 | 2.9092e-05 | % | ff_cold mode=1 vdd=1.14 | 1.9637e-05 | 2.9092e-05 | met |
| Doubler base lines 1 us after a 100 ns supply ramp from 0 V with no initial solution, against the operating point, the worse of vb1 and vb2 | at most 5 | 4.9755e-05 | mV | ff_cold mode=1 vdd=1.14 | 4.9751e-05 | 4.9755e-05 | met |
| Buffer current with the reference 10 % low and high, against its value with exactly 20 uA | at most 15 | 13.508 | % | ff_cold iscale=1.1 mode=1 vdd=1.14 | 11.383 | 13.508 | met |
| Bias lines 1 us after en rises from a 10 us power-down, against the operating point, no RF | at most 5 | 4.9755e-05 | mV | ff_cold mode=1 vdd=1.14 | 4.9751e-05 | 4.9755e-05 | met |
| Bias generator's own supply current in power-down, no RF | at most 5 | 0.000474 | uA | ff_cold mode=1 vdd=1.14 | 0.000474 | 0.000474 | met |
| Buffer current set by the bias generator, high-output, within 10 % of 8 mA | at least 7.2, at most 8.8 | 7.741 | mA | ff_cold mode=1 vdd=1.14 | 7.741 | 7.741 | met |
| Buffer current set by the bias generator, low-power, within 10 % of 2.5 mA | at least 2.25, at most 2.75 | 2.5092 | mA | ff_cold mode=0 vdd=1.14 | 2.5092 | 2.5092 | met |
| Move of the reference pin between modes | at most 2 | 2.3037e-05 | mV | ff_cold mode=0 vdd=1.14 | 2.3035e-05 | 2.3037e-05 | met |
| Supply less the reference pin voltage | at least 0.25 | 0.65373 | V | ff_cold mode=0 vdd=1.14 | 0.65373 | 0.65373 | met |
| Supply less the highest line (vb1, vb2, vbb) that a PMOS output drives | at least 0.2 | 0.14508 | V | ff_cold mode=1 vdd=1.14 | 0.14508 | 0.14508 | missed |

1 of 10 measured rows missed.

The run did not finish cleanly; the end of its log:

```
row bias_ibuf_lp, met: 2.509196 mA (at least 2.25, at most 2.75) at ff_cold mode=0 vdd=1.14
row bias_iref_shift, met: 2.303668e-05 mV (at most 2) at ff_cold mode=0 vdd=1.14; 2 values from 2.3035e-05 to 2.3037e-05
row bias_headroom, met: 0.6537349 V (at least 0.25) at ff_cold mode=0 vdd=1.14; 2 values from 0.65373 to 0.65373
row bias_pmos_headroom, missed: 0.1450834 V (at least 0.2) at ff_cold mode=1 vdd=1.14; 2 values from 0.14508 to 0.14508, 2 outside
Not a sign-off. Configured netlists; runs in build/crossings/bias-ff_cold-vdd1.14/sim/spec
```

## bias-ff_hot-vdd1.14

Run: `signoff sim bias --corner ff_hot --at vdd=1.14`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Buffer current 1 us after a 100 ns supply ramp from 0 V with no initial solution, against the operating point | at most 2 | 1.4766e-05 | % | ff_hot mode=0 vdd=1.14 | 3.6455e-06 | 1.4766e-05 | met |
| Doubler base lines 1 us after a 100 ns supply ramp from 0 V with no initial solution, against the operating point, the worse of vb1 and vb2 | at most 5 | 4.5216e-05 | mV | ff_hot mode=1 vdd=1.14 | 4.5194e-05 | 4.5216e-05 | met |
| Buffer current with the reference 10 % low and high, against its value with exactly 20 uA | at most 15 | 13.851 | % | ff_hot iscale=1.1 mode=1 vdd=1.14 | 11.484 | 13.851 | met |
| Bias lines 1 us after en rises from a 10 us power-down, against the operating point, no RF | at most 5 | 4.5216e-05 | mV | ff_hot mode=1 vdd=1.14 | 4.5194e-05 | 4.5216e-05 | met |
| Bias generator's own supply current in power-down, no RF | at most 5 | 0.077372 | uA | ff_hot mode=0 vdd=1.14 | 0.077372 | 0.077372 | met |
| Buffer current set by the bias generator, high-output, within 10 % of 8 mA | at least 7.2, at most 8.8 | 8.2554 | mA | ff_hot mode=1 vdd=1.14 | 8.2554 | 8.2554 | met |
| Buffer current set by the bias generator, low-power, within 10 % of 2.5 mA | at least 2.25, at most 2.75 | 2.5359 | mA | ff_hot mode=0 vdd=1.14 | 2.5359 | 2.5359 | met |
| Move of the reference pin between modes | at most 2 | 1.5259e-05 | mV | ff_hot mode=0 vdd=1.14 | 1.5205e-05 | 1.5259e-05 | met |
| Supply less the reference pin voltage | at least 0.25 | 0.61206 | V | ff_hot mode=0 vdd=1.14 | 0.61206 | 0.61206 | met |
| Supply less the highest line (vb1, vb2, vbb) that a PMOS output drives | at least 0.2 | 0.21073 | V | ff_hot mode=0 vdd=1.14 | 0.21073 | 0.21073 | met |

Every measured row met.

## bias-ss_cold-vdd1.26

Run: `signoff sim bias --corner ss_cold --at vdd=1.26`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Buffer current 1 us after a 100 ns supply ramp from 0 V with no initial solution, against the operating point | at most 2 | 1.5169e-05 | % | ss_cold mode=1 vdd=1.26 | 1.0542e-05 | 1.5169e-05 | met |
| Doubler base lines 1 us after a 100 ns supply ramp from 0 V with no initial solution, against the operating point, the worse of vb1 and vb2 | at most 5 | 0.00042771 | mV | ss_cold mode=1 vdd=1.26 | 0.0004277 | 0.00042771 | met |
| Buffer current with the reference 10 % low and high, against its value with exactly 20 uA | at most 15 | 12.365 | % | ss_cold iscale=0.9 mode=1 vdd=1.26 | 11.031 | 12.365 | met |
| Bias lines 1 us after en rises from a 10 us power-down, against the operating point, no RF | at most 5 | 0.00042771 | mV | ss_cold mode=1 vdd=1.26 | 0.0004277 | 0.00042771 | met |
| Bias generator's own supply current in power-down, no RF | at most 5 | 8.2829e-05 | uA | ss_cold mode=0 vdd=1.26 | 8.2829e-05 | 8.2829e-05 | met |
| Buffer current set by the bias generator, high-output, within 10 % of 8 mA | at least 7.2, at most 8.8 | 7.7918 | mA | ss_cold mode=1 vdd=1.26 | 7.7918 | 7.7918 | met |
| Buffer current set by the bias generator, low-power, within 10 % of 2.5 mA | at least 2.25, at most 2.75 | 2.5102 | mA | ss_cold mode=0 vdd=1.26 | 2.5102 | 2.5102 | met |
| Move of the reference pin between modes | at most 2 | 1.6337e-05 | mV | ss_cold mode=1 vdd=1.26 | 1.6336e-05 | 1.6337e-05 | met |
| Supply less the reference pin voltage | at least 0.25 | 0.69511 | V | ss_cold mode=0 vdd=1.26 | 0.69511 | 0.69511 | met |
| Supply less the highest line (vb1, vb2, vbb) that a PMOS output drives | at least 0.2 | 0.22372 | V | ss_cold mode=1 vdd=1.26 | 0.22372 | 0.22372 | met |

Every measured row met.

## bias-ss_hot-vdd1.26

Run: `signoff sim bias --corner ss_hot --at vdd=1.26`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Buffer current 1 us after a 100 ns supply ramp from 0 V with no initial solution, against the operating point | at most 2 | 1.5725e-05 | % | ss_hot mode=0 vdd=1.26 | 7.1544e-06 | 1.5725e-05 | met |
| Doubler base lines 1 us after a 100 ns supply ramp from 0 V with no initial solution, against the operating point, the worse of vb1 and vb2 | at most 5 | 4.5563e-05 | mV | ss_hot mode=0 vdd=1.26 | 4.5557e-05 | 4.5563e-05 | met |
| Buffer current with the reference 10 % low and high, against its value with exactly 20 uA | at most 15 | 12.341 | % | ss_hot iscale=0.9 mode=1 vdd=1.26 | 11.066 | 12.341 | met |
| Bias lines 1 us after en rises from a 10 us power-down, against the operating point, no RF | at most 5 | 0.00024339 | mV | ss_hot mode=1 vdd=1.26 | 0.00016273 | 0.00024339 | met |
| Bias generator's own supply current in power-down, no RF | at most 5 | 0.004484 | uA | ss_hot mode=0 vdd=1.26 | 0.004484 | 0.004484 | met |
| Buffer current set by the bias generator, high-output, within 10 % of 8 mA | at least 7.2, at most 8.8 | 8.3333 | mA | ss_hot mode=1 vdd=1.26 | 8.3333 | 8.3333 | met |
| Buffer current set by the bias generator, low-power, within 10 % of 2.5 mA | at least 2.25, at most 2.75 | 2.5611 | mA | ss_hot mode=0 vdd=1.26 | 2.5611 | 2.5611 | met |
| Move of the reference pin between modes | at most 2 | 1.446e-06 | mV | ss_hot mode=0 vdd=1.26 | 1.4351e-06 | 1.446e-06 | met |
| Supply less the reference pin voltage | at least 0.25 | 0.65072 | V | ss_hot mode=0 vdd=1.26 | 0.65072 | 0.65072 | met |
| Supply less the highest line (vb1, vb2, vbb) that a PMOS output drives | at least 0.2 | 0.25523 | V | ss_hot mode=0 vdd=1.26 | 0.25523 | 0.25702 | met |

Every measured row met.

## loop-ff_cold-vdd1.14

Run: `signoff sim loop --corner ff_cold --at vdd=1.14`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of every feedback loop in the bias generator, the worst loop | at least 45 | 76.06 | deg | ff_cold mode=0 vdd=1.14 | 76.06 | 78.52 | met |

Every measured row met.

## loop-ff_hot-vdd1.14

Run: `signoff sim loop --corner ff_hot --at vdd=1.14`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of every feedback loop in the bias generator, the worst loop | at least 45 | 78.67 | deg | ff_hot mode=0 vdd=1.14 | 78.67 | 83.91 | met |

Every measured row met.

## loop-ss_cold-vdd1.26

Run: `signoff sim loop --corner ss_cold --at vdd=1.26`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of every feedback loop in the bias generator, the worst loop | at least 45 | 90.47 | deg | ss_cold mode=0 vdd=1.26 | 90.47 | 93.49 | met |

Every measured row met.

## loop-ss_hot-vdd1.26

Run: `signoff sim loop --corner ss_hot --at vdd=1.26`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of every feedback loop in the bias generator, the worst loop | at least 45 | 91.97 | deg | ss_hot mode=0 vdd=1.26 | 91.97 | 91.97 | met |

Every measured row met.

## stages-ff_cold-vdd1.14

Run: `signoff sim stages --corner ff_cold --at vdd=1.14`, exit status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output within 0.1 dB and supply current within 1 % of their final values after the input switches on at +6 dBm, mode final from the start | at most 5 | 2.4202 | ns | ff_cold mode=1 pin_dbm=6 vdd=1.14 | 1.854 | 2.4202 | met |
| Highest collector-emitter voltage in each stage at +6 dBm, stages metered apart | at most 1.5 | 1.1999 | V | ff_cold mode=1 pin_dbm=6 vdd=1.14 | 1.1216 | 1.1999 | met |
| Each pair's collector least less its bases' peak less 0.3 V, 0 dBm in | at least 0 | -0.43572 | V | ff_cold mode=1 pin_dbm=0 vdd=1.14 | -0.43572 | -0.32982 | missed |

1 of 3 measured rows missed.

The run did not finish cleanly; the end of its log:

```
stages ff_cold mode=1 pin_dbm=0 vdd=1.14: ibias_ma=0.5853, idbl1_ma=2.2652, idbl2_ma=2.2005, ibuf_ma=8.4311, vce_xdbl1_v=1.057, vce_xdbl2_v=0.8873, vce_xbuf_v=1.2066, vce_xbias_v=0.99836, vce_max_v=1.2066, vs12_dbv=-1.6588, vc1_dbv=-10.556, vs34_dbv=-7.4823, vc2_dbv=-16.628, vout_dbv=-9.4858, gdbl1_db=-8.8975, gdbl2_db=-9.146, gbuf_db=7.1424, sat_dbl1_v=-0.43572, sat_dbl2_v=-0.15902, sat_min_v=-0.43572, settle_ns=2.1059
row settle_drive, met: 2.420182 ns (at most 5) at ff_cold mode=1 pin_dbm=6 vdd=1.14; 2 values from 1.854 to 2.4202
row stage_vce, met: 1.199872 V (at most 1.5) at ff_cold mode=1 pin_dbm=6 vdd=1.14; 2 values from 1.1216 to 1.1999
row sat_margin, missed: -0.4357187 V (at least 0) at ff_cold mode=1 pin_dbm=0 vdd=1.14; 2 values from -0.43572 to -0.32982, 2 outside
Not a sign-off. Configured netlists; runs in build/crossings/stages-ff_cold-vdd1.14/sim/spec
```

## stages-ff_hot-vdd1.14

Run: `signoff sim stages --corner ff_hot --at vdd=1.14`, exit status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output within 0.1 dB and supply current within 1 % of their final values after the input switches on at +6 dBm, mode final from the start | at most 5 | 2.4988 | ns | ff_hot mode=1 pin_dbm=6 vdd=1.14 | 2.1272 | 2.4988 | met |
| Highest collector-emitter voltage in each stage at +6 dBm, stages metered apart | at most 1.5 | 1.1514 | V | ff_hot mode=1 pin_dbm=6 vdd=1.14 | 1.0586 | 1.1514 | met |
| Each pair's collector least less its bases' peak less 0.3 V, 0 dBm in | at least 0 | -0.30416 | V | ff_hot mode=1 pin_dbm=0 vdd=1.14 | -0.30416 | -0.20702 | missed |

1 of 3 measured rows missed.

The run did not finish cleanly; the end of its log:

```
stages ff_hot mode=1 pin_dbm=0 vdd=1.14: ibias_ma=0.63075, idbl1_ma=2.2156, idbl2_ma=2.1948, ibuf_ma=8.5137, vce_xdbl1_v=1.0012, vce_xdbl2_v=0.81965, vce_xbuf_v=1.1598, vce_xbias_v=0.93151, vce_max_v=1.1598, vs12_dbv=-1.6602, vc1_dbv=-11.379, vs34_dbv=-8.4878, vc2_dbv=-18.667, vout_dbv=-12.143, gdbl1_db=-9.7188, gdbl2_db=-10.179, gbuf_db=6.5235, sat_dbl1_v=-0.30416, sat_dbl2_v=-0.020103, sat_min_v=-0.30416, settle_ns=2.2936
row settle_drive, met: 2.498828 ns (at most 5) at ff_hot mode=1 pin_dbm=6 vdd=1.14; 2 values from 2.1272 to 2.4988
row stage_vce, met: 1.15143 V (at most 1.5) at ff_hot mode=1 pin_dbm=6 vdd=1.14; 2 values from 1.0586 to 1.1514
row sat_margin, missed: -0.3041649 V (at least 0) at ff_hot mode=1 pin_dbm=0 vdd=1.14; 2 values from -0.30416 to -0.20702, 2 outside
Not a sign-off. Configured netlists; runs in build/crossings/stages-ff_hot-vdd1.14/sim/spec
```

## stages-ss_cold-vdd1.26

Run: `signoff sim stages --corner ss_cold --at vdd=1.26`, exit status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output within 0.1 dB and supply current within 1 % of their final values after the input switches on at +6 dBm, mode final from the start | at most 5 | 2.0051 | ns | ss_cold mode=1 pin_dbm=6 vdd=1.26 | 1.7124 | 2.0051 | met |
| Highest collector-emitter voltage in each stage at +6 dBm, stages metered apart | at most 1.5 | 1.2541 | V | ss_cold mode=1 pin_dbm=6 vdd=1.26 | 1.1954 | 1.2541 | met |
| Each pair's collector least less its bases' peak less 0.3 V, 0 dBm in | at least 0 | -0.31511 | V | ss_cold mode=1 pin_dbm=0 vdd=1.26 | -0.31511 | -0.19072 | missed |

1 of 3 measured rows missed.

The run did not finish cleanly; the end of its log:

```
stages ss_cold mode=1 pin_dbm=0 vdd=1.26: ibias_ma=0.59809, idbl1_ma=1.9129, idbl2_ma=1.7628, ibuf_ma=7.9023, vce_xdbl1_v=1.1473, vce_xdbl2_v=0.96805, vce_xbuf_v=1.2702, vce_xbias_v=1.0384, vce_max_v=1.2702, vs12_dbv=-1.8848, vc1_dbv=-10.63, vs34_dbv=-9.2024, vc2_dbv=-19.596, vout_dbv=-13.482, gdbl1_db=-8.745, gdbl2_db=-10.394, gbuf_db=6.114, sat_dbl1_v=-0.31511, sat_dbl2_v=0.037504, sat_min_v=-0.31511, settle_ns=1.9579
row settle_drive, met: 2.005078 ns (at most 5) at ss_cold mode=1 pin_dbm=6 vdd=1.26; 2 values from 1.7124 to 2.0051
row stage_vce, met: 1.25405 V (at most 1.5) at ss_cold mode=1 pin_dbm=6 vdd=1.26; 2 values from 1.1954 to 1.2541
row sat_margin, missed: -0.3151141 V (at least 0) at ss_cold mode=1 pin_dbm=0 vdd=1.26; 2 values from -0.31511 to -0.19072, 2 outside
Not a sign-off. Configured netlists; runs in build/crossings/stages-ss_cold-vdd1.26/sim/spec
```

## stages-ss_hot-vdd1.26

Run: `signoff sim stages --corner ss_hot --at vdd=1.26`, exit status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output within 0.1 dB and supply current within 1 % of their final values after the input switches on at +6 dBm, mode final from the start | at most 5 | 1.1064 | ns | ss_hot mode=1 pin_dbm=6 vdd=1.26 | 0.89701 | 1.1064 | met |
| Highest collector-emitter voltage in each stage at +6 dBm, stages metered apart | at most 1.5 | 1.1694 | V | ss_hot mode=1 pin_dbm=6 vdd=1.26 | 1.1152 | 1.1694 | met |
| Each pair's collector least less its bases' peak less 0.3 V, 0 dBm in | at least 0 | -0.19048 | V | ss_hot mode=1 pin_dbm=0 vdd=1.26 | -0.19048 | -0.086334 | missed |

1 of 3 measured rows missed.

The run did not finish cleanly; the end of its log:

```
stages ss_hot mode=1 pin_dbm=0 vdd=1.26: ibias_ma=0.65207, idbl1_ma=1.8593, idbl2_ma=1.797, ibuf_ma=8.3436, vce_xdbl1_v=1.0944, vce_xdbl2_v=0.90728, vce_xbuf_v=1.166, vce_xbias_v=0.97808, vce_max_v=1.166, vs12_dbv=-1.8989, vc1_dbv=-11.413, vs34_dbv=-10.201, vc2_dbv=-22.99, vout_dbv=-17.594, gdbl1_db=-9.5141, gdbl2_db=-12.788, gbuf_db=5.3961, sat_dbl1_v=-0.19048, sat_dbl2_v=0.16686, sat_min_v=-0.19048, settle_ns=2.1051
row settle_drive, met: 1.10638 ns (at most 5) at ss_hot mode=1 pin_dbm=6 vdd=1.26; 2 values from 0.89701 to 1.1064
row stage_vce, met: 1.169412 V (at most 1.5) at ss_hot mode=1 pin_dbm=6 vdd=1.26; 2 values from 1.1152 to 1.1694
row sat_margin, missed: -0.1904809 V (at least 0) at ss_hot mode=1 pin_dbm=0 vdd=1.26; 2 values from -0.19048 to -0.086334, 2 outside
Not a sign-off. Configured netlists; runs in build/crossings/stages-ss_hot-vdd1.26/sim/spec
```

