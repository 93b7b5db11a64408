# Crossings

The corners of the sign-off pair the slow process with 1.14 V and the fast process with 1.26 V.
These runs cross them once, outside CI: the slow corners at 1.26 V and the fast corners at 1.14 V
on the bias, loop and stage benches, and the passives' inductance 5 % low and high against the
slow-hot and fast-cold corners on the band bench at 0 dBm. Every figure is from the schematic
(xschem leaf cells with estimated wire loads). The rows are the sign-off rows that each bench
feeds, judged by `signoff sim`; this file is written by `make crossings` (commit 053ae1b) and is not
edited by hand.

## band-ff_cold-lscale0.95

Run: `signoff sim band --corner ff_cold --at lscale=0.95 --at pin_dbm=0`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power 57 to 64 GHz, peak minus least, high-output mode, 0 dBm in | at most 3 | 1.3938 | dB | ff_cold lscale=0.95 mode=1 pin_dbm=0.0 | 1.3938 | 1.3938 | met on the schematic |
| Output power 57 to 64 GHz, peak minus least, low-power mode, 0 dBm in | at most 3 | 2.9708 | dB | ff_cold lscale=0.95 mode=0 pin_dbm=0.0 | 2.9708 | 2.9708 | met on the schematic |
| Highest collector-emitter voltage of any npn13G2 over the eight band inputs | at most 1.5 | 1.3625 | V | ff_cold lscale=0.95 mode=1 pin_dbm=0.0 | 1.293 | 1.3625 | met on the schematic |

Every measured row met.

## band-ff_cold-lscale1.05

Run: `signoff sim band --corner ff_cold --at lscale=1.05 --at pin_dbm=0`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power 57 to 64 GHz, peak minus least, high-output mode, 0 dBm in | at most 3 | 0.45718 | dB | ff_cold lscale=1.05 mode=1 pin_dbm=0.0 | 0.45718 | 0.45718 | met on the schematic |
| Output power 57 to 64 GHz, peak minus least, low-power mode, 0 dBm in | at most 3 | 1.2409 | dB | ff_cold lscale=1.05 mode=0 pin_dbm=0.0 | 1.2409 | 1.2409 | met on the schematic |
| Highest collector-emitter voltage of any npn13G2 over the eight band inputs | at most 1.5 | 1.3834 | V | ff_cold lscale=1.05 mode=1 pin_dbm=0.0 | 1.3133 | 1.3834 | met on the schematic |

Every measured row met.

## band-ss_hot-lscale0.95

Run: `signoff sim band --corner ss_hot --at lscale=0.95 --at pin_dbm=0`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power 57 to 64 GHz, peak minus least, high-output mode, 0 dBm in | at most 3 | 2.3131 | dB | ss_hot lscale=0.95 mode=1 pin_dbm=0.0 | 2.3131 | 2.3131 | met on the schematic |
| Output power 57 to 64 GHz, peak minus least, low-power mode, 0 dBm in | at most 3 | 1.1857 | dB | ss_hot lscale=0.95 mode=0 pin_dbm=0.0 | 1.1857 | 1.1857 | met on the schematic |
| Highest collector-emitter voltage of any npn13G2 over the eight band inputs | at most 1.5 | 1.1357 | V | ss_hot lscale=0.95 mode=0 pin_dbm=0.0 | 1.0835 | 1.1357 | met on the schematic |

Every measured row met.

## band-ss_hot-lscale1.05

Run: `signoff sim band --corner ss_hot --at lscale=1.05 --at pin_dbm=0`, exit status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power 57 to 64 GHz, peak minus least, high-output mode, 0 dBm in | at most 3 | 3.1712 | dB | ss_hot lscale=1.05 mode=1 pin_dbm=0.0 | 3.1712 | 3.1712 | missed on the schematic |
| Output power 57 to 64 GHz, peak minus least, low-power mode, 0 dBm in | at most 3 | 2.4247 | dB | ss_hot lscale=1.05 mode=0 pin_dbm=0.0 | 2.4247 | 2.4247 | met on the schematic |
| Highest collector-emitter voltage of any npn13G2 over the eight band inputs | at most 1.5 | 1.1415 | V | ss_hot lscale=1.05 mode=0 pin_dbm=0.0 | 1.0925 | 1.1415 | met on the schematic |

1 of 3 measured rows missed.

The run did not finish cleanly; the end of its log:

```
band ss_hot lscale=1.05 mode=0 pin_dbm=0.0: pout_dbm_0=-13.553, pout_dbm_1=-13.728, pout_dbm_2=-13.999, pout_dbm_3=-14.333, pout_dbm_4=-14.706, pout_dbm_5=-15.108, pout_dbm_6=-15.528, pout_dbm_7=-15.978, flat_db=2.4247, vce_max_v=1.1415
row flat_ho, missed on the schematic: 3.171183 dB (at most 3) at ss_hot lscale=1.05 mode=1 pin_dbm=0.0
row flat_lp, met on the schematic: 2.424745 dB (at most 3) at ss_hot lscale=1.05 mode=0 pin_dbm=0.0
row vce_band, met on the schematic: 1.141491 V (at most 1.5) at ss_hot lscale=1.05 mode=0 pin_dbm=0.0; 2 values from 1.0925 to 1.1415
Not a sign-off. Schematic of mq_bias, mq_dbl1, mq_dbl2, mq_buf; runs in build/crossings/band-ss_hot-lscale1.05/sim/spec
```

## bias-ff_cold-vdd1.14

Run: `signoff sim bias --corner ff_cold --at vdd=1.14`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Buffer current 1 us after a 100 ns supply ramp from 0 V with no initial solution, against the operating point | at most 2 | 0.00046687 | % | ff_cold mode=0 vdd=1.14 | 2.0871e-05 | 0.00046687 | met on the schematic |
| Doubler base lines 1 us after a 100 ns supply ramp from 0 V with no initial solution, against the operating point, the worse of vb1 and vb2 | at most 5 | 4.4539e-05 | mV | ff_cold mode=0 vdd=1.14 | 3.6016e-05 | 4.4539e-05 | met on the schematic |
| Buffer current set by the bias generator, high-output, within 10 % of 8 mA | at least 7.2, at most 8.8 | 7.7935 | mA | ff_cold mode=1 vdd=1.14 | 7.7935 | 7.7935 | met on the schematic |
| Buffer current set by the bias generator, low-power, within 10 % of 2.5 mA | at least 2.25, at most 2.75 | 2.4268 | mA | ff_cold mode=0 vdd=1.14 | 2.4268 | 2.4268 | met on the schematic |
| Move of the reference pin between modes | at most 2 | 3.5747e-05 | mV | ff_cold mode=0 vdd=1.14 | 3.5712e-05 | 3.5747e-05 | met on the schematic |
| Supply less the reference pin voltage | at least 0.25 | 0.63345 | V | ff_cold mode=0 vdd=1.14 | 0.63345 | 0.63345 | met on the schematic |

Every measured row met.

## bias-ff_hot-vdd1.14

Run: `signoff sim bias --corner ff_hot --at vdd=1.14`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Buffer current 1 us after a 100 ns supply ramp from 0 V with no initial solution, against the operating point | at most 2 | 0.00023545 | % | ff_hot mode=1 vdd=1.14 | 0.00011523 | 0.00023545 | met on the schematic |
| Doubler base lines 1 us after a 100 ns supply ramp from 0 V with no initial solution, against the operating point, the worse of vb1 and vb2 | at most 5 | 0.00019965 | mV | ff_hot mode=1 vdd=1.14 | 7.5574e-06 | 0.00019965 | met on the schematic |
| Buffer current set by the bias generator, high-output, within 10 % of 8 mA | at least 7.2, at most 8.8 | 8.0113 | mA | ff_hot mode=1 vdd=1.14 | 8.0113 | 8.0113 | met on the schematic |
| Buffer current set by the bias generator, low-power, within 10 % of 2.5 mA | at least 2.25, at most 2.75 | 2.3798 | mA | ff_hot mode=0 vdd=1.14 | 2.3798 | 2.3798 | met on the schematic |
| Move of the reference pin between modes | at most 2 | 2.937e-05 | mV | ff_hot mode=1 vdd=1.14 | 2.8941e-05 | 2.937e-05 | met on the schematic |
| Supply less the reference pin voltage | at least 0.25 | 0.58402 | V | ff_hot mode=0 vdd=1.14 | 0.58402 | 0.58402 | met on the schematic |

Every measured row met.

## bias-ss_cold-vdd1.26

Run: `signoff sim bias --corner ss_cold --at vdd=1.26`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Buffer current 1 us after a 100 ns supply ramp from 0 V with no initial solution, against the operating point | at most 2 | 5.228e-05 | % | ss_cold mode=0 vdd=1.26 | 6.0089e-06 | 5.228e-05 | met on the schematic |
| Doubler base lines 1 us after a 100 ns supply ramp from 0 V with no initial solution, against the operating point, the worse of vb1 and vb2 | at most 5 | 0.00015163 | mV | ss_cold mode=1 vdd=1.26 | 0.00010953 | 0.00015163 | met on the schematic |
| Buffer current set by the bias generator, high-output, within 10 % of 8 mA | at least 7.2, at most 8.8 | 8.0006 | mA | ss_cold mode=1 vdd=1.26 | 8.0006 | 8.0006 | met on the schematic |
| Buffer current set by the bias generator, low-power, within 10 % of 2.5 mA | at least 2.25, at most 2.75 | 2.6146 | mA | ss_cold mode=0 vdd=1.26 | 2.6146 | 2.6146 | met on the schematic |
| Move of the reference pin between modes | at most 2 | 4.13e-05 | mV | ss_cold mode=1 vdd=1.26 | 4.1299e-05 | 4.13e-05 | met on the schematic |
| Supply less the reference pin voltage | at least 0.25 | 0.67281 | V | ss_cold mode=0 vdd=1.26 | 0.67281 | 0.67281 | met on the schematic |

Every measured row met.

## bias-ss_hot-vdd1.26

Run: `signoff sim bias --corner ss_hot --at vdd=1.26`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Buffer current 1 us after a 100 ns supply ramp from 0 V with no initial solution, against the operating point | at most 2 | 0.0001012 | % | ss_hot mode=1 vdd=1.26 | 1.3506e-05 | 0.0001012 | met on the schematic |
| Doubler base lines 1 us after a 100 ns supply ramp from 0 V with no initial solution, against the operating point, the worse of vb1 and vb2 | at most 5 | 7.7504e-05 | mV | ss_hot mode=1 vdd=1.26 | 4.1058e-05 | 7.7504e-05 | met on the schematic |
| Buffer current set by the bias generator, high-output, within 10 % of 8 mA | at least 7.2, at most 8.8 | 8.4551 | mA | ss_hot mode=1 vdd=1.26 | 8.4551 | 8.4551 | met on the schematic |
| Buffer current set by the bias generator, low-power, within 10 % of 2.5 mA | at least 2.25, at most 2.75 | 2.6945 | mA | ss_hot mode=0 vdd=1.26 | 2.6945 | 2.6945 | met on the schematic |
| Move of the reference pin between modes | at most 2 | 4.3048e-05 | mV | ss_hot mode=1 vdd=1.26 | 4.3021e-05 | 4.3048e-05 | met on the schematic |
| Supply less the reference pin voltage | at least 0.25 | 0.62005 | V | ss_hot mode=0 vdd=1.26 | 0.62005 | 0.62005 | met on the schematic |

Every measured row met.

## loop-ff_cold-vdd1.14

Run: `signoff sim loop --corner ff_cold --at vdd=1.14`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of every feedback loop in the bias generator, the worst loop | at least 45 | 51.91 | deg | ff_cold mode=1 vdd=1.14 | 51.91 | 60.97 | met on the schematic |

Every measured row met.

## loop-ff_hot-vdd1.14

Run: `signoff sim loop --corner ff_hot --at vdd=1.14`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of every feedback loop in the bias generator, the worst loop | at least 45 | 62.08 | deg | ff_hot mode=1 vdd=1.14 | 62.08 | 76.58 | met on the schematic |

Every measured row met.

## loop-ss_cold-vdd1.26

Run: `signoff sim loop --corner ss_cold --at vdd=1.26`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of every feedback loop in the bias generator, the worst loop | at least 45 | 70.67 | deg | ss_cold mode=0 vdd=1.26 | 70.67 | 71.8 | met on the schematic |

Every measured row met.

## loop-ss_hot-vdd1.26

Run: `signoff sim loop --corner ss_hot --at vdd=1.26`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of every feedback loop in the bias generator, the worst loop | at least 45 | 80.5 | deg | ss_hot mode=1 vdd=1.26 | 80.5 | 91.06 | met on the schematic |

Every measured row met.

## stages-ff_cold-vdd1.14

Run: `signoff sim stages --corner ff_cold --at vdd=1.14`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest collector-emitter voltage in each stage at +6 dBm, stages metered apart | at most 1.5 | 1.2482 | V | ff_cold mode=1 pin_dbm=6 vdd=1.14 | 1.1911 | 1.2482 | met on the schematic |

Every measured row met.

## stages-ff_hot-vdd1.14

Run: `signoff sim stages --corner ff_hot --at vdd=1.14`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest collector-emitter voltage in each stage at +6 dBm, stages metered apart | at most 1.5 | 1.1855 | V | ff_hot mode=1 pin_dbm=6 vdd=1.14 | 1.1656 | 1.1855 | met on the schematic |

Every measured row met.

## stages-ss_cold-vdd1.26

Run: `signoff sim stages --corner ss_cold --at vdd=1.26`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest collector-emitter voltage in each stage at +6 dBm, stages metered apart | at most 1.5 | 1.2798 | V | ss_cold mode=1 pin_dbm=6 vdd=1.26 | 1.2791 | 1.2798 | met on the schematic |

Every measured row met.

## stages-ss_hot-vdd1.26

Run: `signoff sim stages --corner ss_hot --at vdd=1.26`, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest collector-emitter voltage in each stage at +6 dBm, stages metered apart | at most 1.5 | 1.2636 | V | ss_hot mode=0 pin_dbm=6 vdd=1.26 | 1.2174 | 1.2636 | met on the schematic |

Every measured row met.

