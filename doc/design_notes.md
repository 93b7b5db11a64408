# Design notes

Each design failure met on the way, with its cause and its fix. Figures are from the schematic
(xschem leaf cells, estimated wire loads), in ngspice, at the corner named.

## RF chain

- First cut peaked below the band: output fell 9 dB from 57 to 64 GHz. Cause: the 60 GHz tank
  carried about 100 fF (eight collectors with their substrate networks, the buffer input behind
  its coupling cap, wiring), so 150 pH resonated near 41 GHz; the interstage sat near 27 GHz.
  Fix: tank 120 pH, interstage windings 190 pH, both found by sweeping the input over the band
  and reading each node's tone.
- Interstage far too sharp: moving its windings by 20 % moved the output by 15 dB. Cause: the
  class-C bases of doubler two load the secondary lightly, so its loaded Q was high, and
  doubler two multiplies every dB of drive by about 2.7 in dB. Fix: 400 ohm rppd across the
  secondary; the band then spans 1.1 dB at typical in high-output.
- Vce reached 1.8 to 2.0 V at turn-on at typical, 1.3 V once settled. Cause: the cold ends of
  the collector windings were decoupled with 1.35 pF behind 100 ohm (135 ps), so the collector
  still sat at vcc while the first strong cycles swung it. Fix: 0.15 to 0.2 pF (15 to 20 ps),
  so the feed drop follows the envelope; peak Vce 1.25 V at typical, 1.40 V at ff_cold.
- 30 GHz spur at 22 to 25 dBc, with a balanced pair and balanced balun. Cause: doubler one's
  60 GHz current reaches doubler two's bases differentially through the interstage balun and
  mixes with the 30 GHz drive in the pair (the product of the two is even in the drive, so
  push-push keeps it). It was worst at ff_cold, 22 dBc in low-power. Fix: the interstage
  secondary carries more of its tuning as capacitance (30 fF across it, 140 pH halves), which
  shunts more of the differential 60 GHz; 29 dBc at ff_cold, about 32 dBc at typical.
- Low-power DC power 15 mW at +6 dBm against 12 mW. Cause: at +6 dBm the doublers' current is
  set by the drive rather than the base bias, and the 2.5 mA buffer, overdriven, rose to
  6 mA. Fix: emitter self-bias raised to 170 and 128 ohm, base bias raised by 50 mV to keep the
  output, and the low-power steps of vb1 and vb2 widened to 100 and 150 mV. At +6 dBm the
  doublers' current is set by the drive, so wider steps buy little: 100/150 mV gives 11.3 mW at
  typical and -17.2 dBm at ss_hot with 0 dBm in, 50/100 mV gives 12.5 mW and -12 dBm. Both
  margins are under 1 dB; the buffer's growth under drive is what a later revision should cut.
- Initial operating point failed in a few percent of the runs (timestep too small at the buffer
  replica). Cause: the first bias generator's buffer replica loop, with 130 kohm in its base
  path, was ill-conditioned. The first cut hid it with a nodeset, rshunt = 1e8 and gmin = 1e-9,
  which moved the buffer current by 4.8 %. Fix: the bias generator was redrawn (see Bias
  generator); every deck now runs with plain options and ngspice's own gmin stepping.
- At ss_hot in low-power the first cut gave -17.2 dBm with one set of solver options and
  -28.6 dBm with another. Cause: with the aids the operating point was not the circuit's own,
  and the 48 to 54 ns settling of the old bias generator left the 25 ns record far from it.
  Fix: the new bias generator, started from a supply ramp, reaches its operating point within
  1e-3 % (rows start_ibuf and start_vb); the chain at ss_hot in low-power now reads -14.0 dBm.
- Chain transient went from 30 s to 145 s of CPU once the first bias generator was on
  transistors. Cause: 38 PSP MOS devices evaluated at every step. Fix: the new bias generator
  has 12; the chain takes 80 to 100 s a run, still over its 60 s budget. The per-unit emitter
  resistors of the revised doublers add 16 R3_CMC devices to every step.

### Margins before drawing

The revision was checked against the margins that the cells must keep before they are drawn
(2 dB on output power, 3 dB on spurs, 0.5 dB on flatness, 1 mW on DC power, 50 mV on peak Vce),
with `signoff sim` runs of the chain and band benches at the five corners, commit d7e436e, on
the schematic. Worst over the corners:

| row | limit | worst | where | margin kept |
|---|---|---|---|---|
| pout_ho | at least -12 dBm | -6.55 dBm | ss_hot | 5.4 dB |
| pout_lp | at least -18 dBm | -14.03 dBm | ss_hot | 4.0 dB |
| flat_ho | at most 3 dB | 2.76 dB | ss_hot | 0.24 dB, short of 0.5 dB |
| flat_lp | at most 3 dB | 2.13 dB | ff_hot | 0.87 dB |
| spurs, every line, 0 and +6 dBm | at least 25 dBc | 36.9 dBc | ff_cold, +6 dBm | 11.9 dB |
| off-grid tone | at least 25 dBc | 60.6 dBc | ss_hot, low-power | 35.6 dB |
| pdc_ho, pdc_lp (tt) | at most 24 and 12 mW | 16.9 and 8.2 mW | +6 dBm | 7.1 and 3.8 mW |
| peak Vce, chain | at most 1.5 V | 1.385 V | ff_cold, low-power, +6 dBm | 115 mV |

At typical the output is -0.3 dBm in high-output and -9.1 dBm in low-power (targets -3 and
-10 dBm); from tt to ss_hot it moves 6.3 dB in high-output, against the plan's 5 dB, and 4.9 dB
in low-power. Shortfalls, each kept open:
- flat_ho keeps 0.24 dB at ss_hot, not 0.5 dB. In high-output the band peaks near 57 GHz at
  tt and the slow corners (the buffer's larger input capacitance at 8 mA pulls the tank about
  4.5 % lower than in low-power), so it falls 1.6 dB across the band at tt and 2.6 to 2.8 dB at
  ss_cold and ss_hot, while low-power rises at the fast corners. A tank tuned for high-output
  alone would tilt low-power the other way at ff_hot: with the tank at 119 pH instead of
  123 pH (band runs at the four outer corners, scratch), flat_ho fell to 2.52 dB at ss_hot and
  flat_lp rose to 2.83 dB at ff_hot and 2.67 dB at ff_cold. A mode-switched tank capacitor is
  the next step.
- tt to ss_hot in high-output moves 6.3 dB: the HBT corner alone costs about 3 dB (speed at 30
  and 60 GHz, see the stage table) and no bias law recovers it.
- The chain takes 80 to 100 s of CPU a run against the 60 s budget.
- The plan's saturation check at ss_cold, 1.14 V (collector minimum above the base peak less
  0.3 V) fails by 0.32 V in doubler one and, by the reviewer's arithmetic, by about 0.45 V in
  doubler two; no row is missed there (ss_cold gives -2.1 and -10.3 dBm).
- Doubler one conducts 97 degrees at typical, +3 dBm, high-output, not 120.

### Stage gains over the corners, first cut and revision

Each stage's conversion gain is its output tone over its input tone, in volts: doubler one from
15 GHz across s1-s2 to 30 GHz at c1, doubler two from 30 GHz across s3-s4 to 60 GHz at c2, the
buffer from 60 GHz at c2 to lo_out. The slope (dB out per dB in, in brackets) is taken between
0 and +1 dBm in. All runs are the stage bench on the schematic, 0 dBm, mode held from the start;
lo_out is the power into 50 ohm. Currents are each stage's mean supply current over the window.

First cut (commit a9d2192, the bias generator on transistors; stage runs of the sign-off tool at
tt, ss_hot and ff_hot, and the same tt deck with one .lib, .temp or supply line changed; at
ss_hot in high-output the bias generator found no operating point, so that row has the stand-in
below set to the first cut's lines, vb1 0.85 / 0.75 V and vb2 0.95 / 0.80 V at tt, no PTAT share):

| case | dbl1 / dbl2 / buf mA | dbl1 dB (dB/dB) | dbl2 dB (dB/dB) | buf dB (dB/dB) | lo_out dBm |
|---|---|---|---|---|---|
| tt, high-output | 1.99 / 2.26 / 9.09 | -8.1 (0.74) | -7.5 (0.98) | 5.7 (0.51) | 2.0 |
| tt, low-power | 1.53 / 1.11 / 3.38 | -10.0 (1.17) | -10.1 (1.20) | 2.3 (0.83) | -5.8 |
| ss_hot, high-output | no operating point with the bias generator; with the stand-in law of the first cut: 1.46 / 1.38 / 8.06 | -11.8 | -11.6 | 5.7 | -6.0 |
| ss_hot, low-power | 1.08 / 0.51 / 2.58 | -13.9 (1.24) | -16.0 (1.38) | 1.9 (0.96) | -16.3 |
| ff_hot, high-output | 1.84 / 1.96 / 9.34 | -9.0 (1.01) | -7.7 (0.91) | 6.4 (0.67) | 1.8 |
| ff_hot, low-power | 1.40 / 0.88 / 2.88 | -11.1 (1.30) | -12.7 (1.30) | 2.6 (0.91) | -9.2 |

One factor at a time from tt, high-output:

| case | dbl1 / dbl2 / buf mA | dbl1 dB (dB/dB) | dbl2 dB (dB/dB) | buf dB (dB/dB) | lo_out dBm |
|---|---|---|---|---|---|
| tt at -40 C | 2.54 / 3.30 / 9.88 | -6.5 | -6.5 | 4.6 | 3.5 |
| tt at 85 C | 1.62 / 1.60 / 8.53 | -9.9 | -9.7 | 6.3 | -1.5 |
| tt at 1.14 V | 1.96 / 2.20 / 8.76 | -8.3 | -7.7 | 5.6 | 1.6 |
| tt at 1.26 V | 2.01 / 2.31 / 9.41 | -8.0 | -7.3 | 5.8 | 2.4 |
| res wcs | 1.85 / 2.14 / 9.57 | -8.3 | -8.0 | 6.1 | 1.8 |
| res bcs | 2.17 / 2.41 / 8.62 | -7.9 | -7.0 | 5.2 | 2.1 |
| cap wcs | 2.00 / 2.16 / 8.99 | -8.5 | -7.7 | 6.2 | 1.7 |
| cap bcs | 1.97 / 2.28 / 8.99 | -8.2 | -7.6 | 5.5 | 1.8 |
| hbt wcs | 1.92 / 2.03 / 7.97 | -9.0 | -8.8 | 5.3 | -0.7 |
| hbt bcs | 2.05 / 2.47 / 10.51 | -7.4 | -6.8 | 5.8 | 3.6 |
| mos ss (bias only) | 1.96 / 2.19 / 8.83 | -8.2 | -7.5 | 5.7 | 1.8 |
| mos ff (bias only) | 2.02 / 2.32 / 9.33 | -8.0 | -7.5 | 5.8 | 2.2 |

The process share is the HBT corner: hbt wcs alone costs 2.7 dB (doubler one 0.9, interstage
drive 0.5, doubler two 1.3, buffer 0.5), against 0.2 dB for res wcs, 0.3 dB for cap wcs and
0.2 dB for the bias generator's MOS corner. It is the transistor's speed at the tones (cje +17 %,
cjc +13 %, tf +11 %, re +27 % in the kit's wcs set), not its bias: the pairs' currents move by 5 %.
Temperature (3.5 dB at 85 C) was the larger share, and it was bias: the pairs' currents fell by
19 and 29 %, because the self-bias resistors were rsil (+3100 ppm/K, +18 % at 85 C), and because
the self-bias node sat only 0.07 to 0.34 V above ground, so each volt of drive lost by doubler one
came off that small margin in doubler two (the drop compounds). In low-power at ss_hot doubler
two ran at 0.5 mA against 1.1 mA at tt.

Revision (stand-in bias, see below; scratch runs of the stage bench with the committed doublers
and buffer):

| case | dbl1 / dbl2 / buf mA | dbl1 dB (dB/dB) | dbl2 dB (dB/dB) | buf dB (dB/dB) | lo_out dBm |
|---|---|---|---|---|---|
| tt, high-output | 2.01 / 2.22 / 8.78 | -9.0 (0.77) | -7.6 (0.93) | 6.1 (0.65) | 1.4 |
| tt, low-power | 1.48 / 1.00 / 3.15 | -11.0 (0.90) | -10.7 (0.83) | 2.6 (0.84) | -7.1 |
| ss_hot, high-output | 2.00 / 2.11 / 8.08 | -11.0 (0.52) | -11.1 (1.03) | 5.6 (0.93) | -4.7 |
| ss_hot, low-power | 1.51 / 1.02 / 2.69 | -12.6 (0.78) | -12.5 (0.97) | 1.7 (0.91) | -11.6 |
| ff_hot, high-output | 2.33 / 2.67 / 9.53 | -8.5 (0.76) | -6.3 (0.99) | 5.7 (0.53) | 2.9 |
| ff_hot, low-power | 1.72 / 1.22 / 3.31 | -10.6 (0.88) | -10.2 (0.89) | 2.4 (0.90) | -6.4 |
| ss_cold, high-output | 1.70 / 1.67 / 8.22 | -10.5 | -9.2 | 6.5 | -1.5 |
| ss_cold, low-power | 1.25 / 0.74 / 2.82 | -12.7 | -11.9 | 3.3 | -9.5 |

One factor at a time from tt, high-output:

| case | dbl1 / dbl2 / buf mA | dbl1 dB (dB/dB) | dbl2 dB (dB/dB) | buf dB (dB/dB) | lo_out dBm |
|---|---|---|---|---|---|
| tt at -40 C | 1.81 / 1.92 / 9.07 | -9.1 | -7.2 | 6.4 | 2.1 |
| tt at 85 C | 2.16 / 2.43 / 8.50 | -9.1 | -8.4 | 5.9 | 0.2 |
| tt at 1.14 V | 2.00 / 2.20 / 8.70 | -9.1 | -7.9 | 6.1 | 1.1 |
| tt at 1.26 V | 2.01 / 2.24 / 8.85 | -8.9 | -7.4 | 6.1 | 1.6 |
| res wcs | 1.91 / 2.20 / 8.73 | -9.0 | -7.7 | 6.1 | 1.3 |
| res bcs | 2.12 / 2.25 / 8.84 | -8.9 | -7.6 | 6.1 | 1.4 |
| cap wcs | 2.02 / 2.15 / 8.64 | -9.4 | -8.1 | 6.6 | 0.9 |
| cap bcs | 1.99 / 2.23 / 8.71 | -9.1 | -7.6 | 5.8 | 1.2 |
| hbt wcs | 1.96 / 2.05 / 8.23 | -9.8 | -9.2 | 5.6 | -1.6 |
| hbt bcs | 2.05 / 2.39 / 9.92 | -8.3 | -6.2 | 5.9 | 3.4 |

What changed, and why:
- Self-bias resistors in rppd (+170 ppm/K) instead of rsil: the pairs' DC current no longer falls
  with temperature; 85 C alone now costs 1.2 dB instead of 3.5 dB.
- The mode switches the self-bias resistor (an sg13_lv NMOS adds a parallel rppd in high-output)
  instead of moving the base lines: doubler one 170 / 250 ohm, doubler two 128 / 300 ohm (210 ohm
  in low-power since the cells were drawn, see The core with drawn cells). The
  self-bias node then sits near 0.3 V in both modes, so a given loss of drive or shift of Vbe is a
  small part of it. With the base lines stepped down by 130 and 170 mV for low-power instead
  (and a PTAT share of +1.5 mV/K), low-power at ss_cold fell to -16.8 dBm, doubler two at 0.29 mA.
- Each unit has its own rsil emitter resistor (50 ohm in doubler one, 30 ohm in doubler two)
  ahead of the joined node: 40 to 60 mV at the unit's peak current in high-output, and rsil's
  temperature coefficient keeps that drop near a fixed number of VT, so the pulse shape holds.
- Doubler two's slope at the low-power drive is now 0.8 to 1.0 dB/dB (1.2 to 1.4 before).
- The buffer's emitter rsil is 8 um wide (was 4 um): at 9 to 10 mA the 4 um one ran past the
  kit's current density limit.
- What is left is the HBT corner (hbt wcs alone 3.0 dB, all of it speed at 30 and 60 GHz): no
  bias law recovers it, since more current at ss_hot raised the pairs' current by 15 % and the
  output by 0.4 dB only. High-output therefore still moves 6.1 dB from tt to ss_hot on the
  stage bench, against the 5 dB budget.

Bias law the doublers need (found with a stand-in for the bias generator: a diode-connected
npn13G2, Nx = 1, at 100 uA, plus an rppd offset, buffered; vbb set per corner and mode for 8.0 and
2.5 mA in the buffer):
- vb1 = 0.916 V and vb2 = 0.995 V at tt, the same in both modes (the mode acts in the doublers).
- Flat in temperature: 0.912 / 0.916 / 0.917 V for vb1 at -40 / 27 / 85 C. The replica's Vbe
  falls by 0.97 mV/K, so the offset must rise by about +1.0 mV/K: a PTAT share is needed. The
  stand-in offsets were 0.12 V (vb1) and 0.20 V (vb2) at 27 C plus +1.0 mV/K.
- Across process the lines follow the replica's Vbe (hbt corner) and the rppd offset (res
  corner): vb1 0.939 V at ss_hot, 0.896 V at ff_hot, 0.930 V at ss_cold.
- Steeper laws were tried in high-output with the same doublers: base lines rising by
  +1.5 mV/K more than flat gave 17 % more current in doubler two at ss_hot and 0.4 dB more
  output, and lost 5.5 dB at ss_cold. Flat is the choice.

Chain with the revised doublers and buffer (the chain bench on the schematic, scratch runs with
the same stand-in bias law; the stand-in draws 0.2 mA from the supply where the bias generator
draws 0.55 mA, so add about 0.4 mW to the pdc column):

| corner | mode | in dBm | pout dBm | worst spur dBc | off-grid dBc | pdc mW | peak Vce V |
|---|---|---|---|---|---|---|---|
| tt | high-output | +0 | 1.4 | 39.1 | 82 | 15.8 | 1.230 |
| tt | high-output | +6 | 2.5 | 44.3 | 106 | 17.3 | 1.241 |
| tt | low-power | +0 | -7.1 | 37.1 | 110 | 7.0 | 1.247 |
| tt | low-power | +6 | -4.7 | 62.9 | 72 | 8.5 | 1.246 |
| ss_hot | high-output | +0 | -4.7 | 48.6 | 80 | 14.1 | 1.058 |
| ss_hot | high-output | +6 | -3.5 | 42.0 | 68 | 14.5 | 1.070 |
| ss_hot | low-power | +0 | -11.6 | 46.4 | 84 | 6.2 | 1.150 |
| ss_hot | low-power | +6 | -9.9 | 54.5 | 77 | 6.8 | 1.144 |
| ff_hot | high-output | +0 | 2.9 | 38.9 | 77 | 18.5 | 1.312 |
| ff_hot | high-output | +6 | 3.9 | 40.0 | 59 | 20.5 | 1.323 |
| ff_hot | low-power | +0 | -6.4 | 34.3 | 77 | 8.1 | 1.315 |
| ff_hot | low-power | +6 | -3.4 | 54.5 | 106 | 10.2 | 1.329 |
| ss_cold | high-output | +0 | -1.5 | 38.9 | 83 | 13.4 | 1.135 |
| ss_cold | high-output | +6 | 0.1 | 44.1 | 65 | 14.5 | 1.154 |
| ss_cold | low-power | +0 | -9.5 | 39.2 | 88 | 5.7 | 1.182 |
| ss_cold | low-power | +6 | -7.3 | 46.1 | 84 | 6.9 | 1.175 |
| ff_cold | high-output | +0 | 3.8 | 32.8 | 81 | 18.1 | 1.348 |
| ff_cold | high-output | +6 | 4.7 | 38.1 | 68 | 21.8 | 1.383 |
| ff_cold | low-power | +0 | -6.1 | 29.6 | 111 | 7.4 | 1.361 |
| ff_cold | low-power | +6 | -1.8 | 60.7 | 102 | 10.7 | 1.389 |

From tt to the worst corner at 0 dBm: high-output 6.1 dB (ss_hot), low-power 4.5 dB (ss_hot).
The worst corners are -4.7 and -11.6 dBm. The worst spur is the 30 GHz line, 29.6 dBc at ff_cold
in low-power. Peak Vce stays at 1.39 V or less.

Still open after this revision:
- High-output moves 6.1 dB from tt to ss_hot against the 5 dB budget; the rest is the HBT
  corner at 30 and 60 GHz (above).
- Saturation at ss_cold, 1.14 V, 0 dBm: doubler one's base peaks at 1.33 V while its collector
  dips to 0.71 V, 0.32 V past the limit of base peak minus 0.3 V (first cut: 0.45 V past, same
  stand-in law). Doubler two now passes in low-power (+0.13 V) and misses by 0.07 V in
  high-output (first cut: 0.32 V past). The 0.4 V a side of drive at doubler one's bases sits
  above a collector that the 1.14 V supply and the feed drop hold near 0.95 V.
- Conduction at tt, +3 dBm, high-output: 123 degrees in doubler two, but 97 degrees in doubler
  one (equivalent truncated-cosine angle from a unit's mean and peak current).
- The bias generator of that moment still stepped vb1 and vb2 down for low-power (0.85 / 0.75 V
  and 0.95 / 0.80 V at tt), which left the doublers far below their design current in
  low-power: the chain at tt gave +0.1 dBm and -15.8 dBm. Its lines were then set to one
  level in both modes (vb1 0.914 V, vb2 0.990 V at tt), falling 0.66 and 0.48 mV/K rather than
  flat (see Bias generator); with them and the retuned networks the chain reads -0.3 and
  -9.1 dBm at tt and -6.55 and -14.03 dBm at ss_hot.

## Networks

Figures in this section are from the schematic. Band flatness (peak less least of the eight
band steps, 0 dBm in) comes from the band bench, run by `signoff sim signoff/mapquad.toml band
--corner CORNER --at mode=MODE --at pin_dbm=0` with every block as transistors: before, the
first cut's sign-off run (commit 8ba89f6); after, this retune with the band bench as committed
with it. The output at 60 GHz is the band step at 15 GHz in. Network shapes are from small-signal
AC decks of the core, loaded by the real devices at their bias, and stage slopes from transients
with the bias lines held by ideal sources; those decks are exploration only, and no figure in
the table comes from them.

| corner | low-power before | low-power after | high-output before | high-output after | output at 60 GHz after, low-power / high-output |
|---|---|---|---|---|---|
| tt | 2.13 dB | 0.82 dB | 2.36 dB | 1.18 dB | -7.9 / +0.7 dBm |
| ss_cold | 4.25 dB | 1.21 dB | 2.67 dB | 1.95 dB | -5.5 / +1.0 dBm |
| ss_hot | 5.84 dB | 1.47 dB | 6.08 dB | 2.45 dB | -17.8 / -7.7 dBm |
| ff_hot | 5.28 dB | 2.33 dB | 1.64 dB | 0.76 dB | -10.4 / +0.2 dBm |
| ff_cold | 3.93 dB | 2.38 dB | 0.21 dB | 0.32 dB | +0.8 / +4.4 dBm |

- Band tilt of 5 to 6 dB at ss_hot and ff_hot. Cause: at the wcs and bcs corners cap_cmim moves
  by 10 % and the npn13G2 junction capacitances by 11 to 17 %, so every network's centre moves
  by about 5 %, not the 3 % of the budget; the buffer's input capacitance moves the tank by a
  further 4.5 % between the modes (60.5 GHz in low-power, 57.5 GHz in high-output at tt). The
  interstage (single tuned, loaded Q about 4) and the tank (loaded Q 4.4 to 5.6) turned those
  shifts into a falling band at ss_hot and a rising one at ff_hot. Fix: the interstage is
  double tuned with both windings damped (primary 1 kohm, alone at 31.5 GHz, Q 4.8; secondary
  545 ohm, alone at 25.5 GHz, Q 2.8; k = 0.37), flat within 0.5 dB from 28.5 to 32 GHz at every
  corner and placed so that its slight slope opposes the tank's; the input balun is centred at
  15.1 to 15.3 GHz (it sat at 16.7 GHz) with loaded Q about 1; the tank is damped by 1.5 kohm
  and the output match restaggered.
- The tank cannot be flattened for free. Cause: its Q is set mostly by the buffer's input (the
  coupling cap in series with the base), so widening it is limited by gain-bandwidth: in AC, a
  coupled damped resonator on the tank bought 1 dB of band flatness for each 2 to 2.5 dB of
  transimpedance, no better than damping. Fix: none beyond the 1.5 kohm damping; a second resonator
  between doubler two and the buffer input (double tuning across the coupling cap) would need
  the buffer's input node, which is outside the networks.
- The retune costs 1 to 2 dB of output (with the first-cut doublers and bias generator,
  low-power -7.9 dBm at tt and -17.8 dBm at ss_hot, against the specification's -18 dBm),
  mostly through the tank damping and the output match. With the revised doublers and bias
  generator the chain reads -14.0 dBm there.
- The small-signal AC of the whole chain predicted 5.7 dB of tilt at tt in high-output where
  the transient showed 2.5 dB. Cause: doubler two's output follows its 30 GHz drive with a slope of only 1.1 to
  1.3 dB/dB in low-power at tt and far less in high-output, where it is compressed, while the AC
  cascade had weighted the interstage by 2.5. Fix: each network was shaped in AC, and the
  weights were taken from transients at 0 and +1 dBm. In high-output doubler two is compressed,
  so only the tank and the output match act on the band there.
- A 100 kohm rppd across the interstage primary, meant to disable it, moved the interstage by
  2 GHz. Cause: the parasitic capacitance of a 390 um rppd. Fix: damping resistors are short
  (under 30 um) and sized in place.
- The band bench was cut from 8 ns to 4 ns a step, a window of 15 input periods at the end. A
  1 ps time step, tried to save CPU, misread the band by 0.23 dB against 0.5 ps (ff_cold,
  low-power, bias lines held by ideal sources) and 2 ps by about 1 dB. Cause: gear integration
  damps the 64 GHz end more than the 57 GHz end, so the error tilts the band, in either
  direction. Fix: the step stays 0.5 ps; it cost no more CPU than 1 ps with the bias generator's
  devices in the run.
- With the input switched on at 1 ns the supply power still moved by 1.0 to 1.3 % between the
  window's halves at ff_cold (0.15 dB on the 60 GHz tone in low-power). Cause: the bias
  generator's loops restore vb1, vb2 and vbb against the rectified base current over 1 to 2 ns;
  with ideal bias lines the supply settles 0.6 ns after the input. Fix: the input comes on at
  0.2 ns, because the operating point is already the settled bias of the final mode, which
  leaves 2.8 ns to settle in the same 4 ns.
- With the revised doublers and bias generator, the 4 ns steps were still not settled at
  ff_cold: at 14.25 GHz the supply current moved 1.44 % between the window's halves in
  high-output and the tone 0.14 dB in low-power, and the post refused both. Cause: after the
  input comes on, the supply current overshoots and comes back over 4 to 6 ns (in high-output
  15.8 mA at 2.2 ns, 15.1 mA at 4 ns), as the centre-tap self-bias (2 kohm with 0.6 pF) and the
  vbb loop (crossover 130 to 210 MHz at ff_cold) take up the rectified base current. Fix: the
  eight inputs run in one 20 ns record; the input's phase runs on without a jump as the
  frequency steps, the first input is held 6 ns and each later one 2 ns (1 ns to settle after a
  step in frequency, which moves the drive by a fraction of a dB, and a window of 15 periods).
  ss_hot read the same band as with eight separate records (2.764 against 2.777 dB in
  high-output, 1.790 against 1.792 dB in low-power), and a run costs about as much as a chain.

## Bias generator

The bias generator holds three lines: vbb, the buffer's base line, and vb1 and vb2, the
doublers' base lines (through each balun's centre tap, 2 kohm and 0.6 pF). The mode acts
inside the doublers and the buffer (their emitter resistances), so every line has one level in
both modes and the cell has no mode pin. Its pins are vcc, gnd, iref, en (1 = on) and pd, the
inverse of en for doubler one's input switch.

**Reference.** The 20 uA into iref is sunk by a long NMOS diode, Mref (4/4 um; the pin sits
at 0.546 V at typical). Two pairs of copies take 40 uA each: Msink sinks from the loop's drive
node, Mline_sink from the line reference. Each pair reaches its node through an NMOS cascode
whose gate is en (Msink_switch, Mline_switch), so power-down opens the sink without moving
the mirror's own gate.

**Replica loop (vbb).** Qreplica is one npn13G2 (Nx = 1) with a 1.36 kohm rsil emitter
(Remit) and a 15 kohm rppd base resistor (Rbase) from vbb. Its collector, sense, is loaded by a
PMOS diode (Msense, ten 4/0.5 um units), and Mgain (three of the same units) copies 3/10 of
its current into drive against the 40 uA sink, so the loop holds the replica at
40 uA x 10/3, 134.8 uA at typical (operating point of the bias bench's deck, extracted cell).
drive sets the PMOS output stage Mout (30/0.25 um, four fingers) on vbb; Rload (24.5 kohm)
keeps Mout on when the buffer draws nothing. The dominant pole is Cmiller (200 fF) from vbb to
drive through Rzero (6.2 kohm). A 55 fF capacitor (Cbase_bypass) across Rbase makes a doublet
near 190 MHz, 0.8 ns, short beside the 5 ns that the wake and the drive step allow. The
replica is not a scaled copy of the buffer: its current is about 1/60 of the buffer's in
high-output, its emitter 140 times the buffer's 9.7 ohm and its base resistor 23 times the
buffer's 650 ohm feed. The resistors were set by measurement for the buffer's current over
the corners, and the buffer current moves 1.38 times as much as the reference (the row on the
reference's tolerance, below).

**Lines (vb1, vb2).** Each is a Vbe multiplier on its own npn13G2 (Nx = 1): Vbe (1 + Rlevel /
Rbottom), Rlevel in rsil (vb1 1.32 kohm, vb2 2.10 kohm) and Rbottom in rppd (15 um, about
7.8 kohm, so about 100 uA through the string). The multipliers are fed by five copies each of a
PMOS diode (Mline_ref, 7.6/0.2 um) that carries the second 40 uA, about 200 uA a line. The line
reference is separate from the replica loop, so the loop's transient after a drive step or a
wake does not reach the doublers' bases. rsil rises 3100 ppm/K and rppd 170 ppm/K, so the
ratio grows with temperature and takes back part of the Vbe's fall: over the slow corners
(-40 to 85 C) vb1 falls 0.61 mV/K and vb2 0.43 mV/K (bias bench, extracted cell).

**Power-down.** With en low: Mdrive_off (PMOS, gate en) pulls drive to vcc so that Mout is off;
the cascodes open both sinks; Mline_off (PMOS, gate en) pulls lineg to vcc so that the line
sources are off; Mvbb_off (NMOS, gate pd) pulls vbb to ground, so the buffer is off at once;
vb1 and vb2 fall through their own strings. An inverter (Minv_p, Minv_n) makes pd. iref keeps
sinking its 20 uA through Mref, since the chip's reference may stay on. The cell alone draws
under 0.1 uA in power-down (row pd_bias_supply) and doubler one's switch shorts its bases, so
a +6 dBm tone at rfin rectifies nothing (rows pd_supply and pd_vbe).

| line | typical | over the five corners | set by |
|---|---|---|---|
| vbb | 0.985 V | 0.930 to 1.030 V | the replica loop: Remit, Rbase, Mgain against Msink |
| vb1 | 0.914 V | 0.859 to 0.961 V | Rvb1_level (rsil) against Rvb1_bottom (rppd) |
| vb2 | 0.988 V | 0.938 to 1.020 V | Rvb2_level (rsil) against Rvb2_bottom (rppd) |

Figures from the bias bench on the extracted cell (`signoff run signoff/mapquad.toml` of commit
6eab8ff, before the records were trimmed; the trim did not change the bias bench). The cell draws 0.537 to
0.662 mA; the buffer current is 7.39 to 8.61 mA in high-output and 2.44 to 2.58 mA in
low-power. With the reference 10 % low or high the buffer current moves at most 13.8 % (row
bias_ibuf_iref, at most 15 %), and the output stays within the specification's limits at
ss_hot (rows pout_ho_iref and pout_lp_iref).

The loop bench opens three loops, each at one pin on a labelled net: the replica loop at the
drain of Mgain (drive), where the local loop through Cmiller also passes, and each multiplier
at its npn13G2's base. Replica loop on the drawn cell (same run), phase margin in degrees and
crossover in MHz (same run); the buffer's mode changes the loop only through the buffer's
base current:

| buffer mode | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| low-power | 85.8, 129 | 91.8, 132 | 91.3, 72 | 75.2, 234 | 79.0, 126 |
| high-output | 91.8, 114 | 96.5, 114 | 96.8, 56 | 78.1, 219 | 84.6, 114 |

The multipliers keep 98.6 degrees or more.

### Settling after a drive step

When the input switches on, the doublers' and the buffer's self-bias draw more current from
their lines. In the first design the mode switched vbb, the doubler lines were fed from the
replica's mirror and the loop's crossover was 24 to 133 MHz with a 52 kohm base resistor; the
buffer's current rang for about 8 ns. Now the mode acts on the emitters, the lines have their
own reference and Rbase is 15 kohm: the chain's output is within 0.1 dB and its supply within
1 % of their final values 2.37 ns after the input switches on at worst (row settle_drive,
stage bench, every corner and mode; limit 5 ns). The records now end where the settled-window
check allows, each window starting at least twice the worst measured settling after the last
step (clean-clone CI of 9cb045e): the chain's runs at the corners take the mode excursion,
which ends at 1.1 ns and after which the chain settles within 2.85 ns at worst (ff_hot,
low-power), so they end 8.9 ns in, their 2 ns window 5.8 ns after it; the forty mismatch runs
(imb = 1) start in their final mode with no excursion and end 7.1 ns in, their window 4.8 ns
after the input's ramp, twice the worst settle_drive (2.37 ns); the stage bench ends 7.1 ns in
likewise; the band's first input holds to 6.3 ns (its window 5 ns after the ramp) and each
further step 2 ns; the settle bench toggles at 6 and 16 ns. One mismatch run (tt, low-power,
sample 17) without the excursion read -9.961 against -9.964 dBm with it, 7.351 against
7.352 mW, and settled 1.81 ns after the input's ramp. The powerdown bench is not held to twice
its settling: its 0 dBm wake ends 14 ns after en rises, its window 12 ns after, 1.3 times the
worst wake to 1 dB (9.24 ns, ss_cold, clean-clone CI of 6b76451); the post holds the window's tone within 0.1 dB between
its halves, and wake_ns needs only the 1 dB band. Nor are the model bench's records: each
block level's window starts 2.9 ns after its step and the chain's second level's 3 ns after
its step; the block windows are held to 0.2 dB and 2 %, the chain's to the chain post's bounds.

Two checks of those lengths, run once outside CI (`signoff sim` on a scratch configuration,
extracted cells, commit b22fd58):
- Band with 5 ns steps against 2 ns, 0 dBm: the largest difference of any point is 0.01 dB
  (tt and ss_hot, both modes; flatness 2.431 against 2.423 dB at ss_hot in high-output).
- Chain with a 40 ns record against 8.3 ns, high-output, 0 dBm: output -8.320 against
  -8.308 dBm at ss_hot and 1.218 against 1.217 dBm at ff_cold; DC power 13.87 against
  13.81 mW at ss_hot (0.48 %) and 17.93 against 17.93 mW at ff_cold. The ss_hot DC power
  still creeps: the transistors' self-heating has a time constant of about 5 ns, and its tail
  moves the current by about 0.5 % between 8 and 40 ns. No row stands within 5 % of a DC power
  limit.

### The wake, by charge

A wake is a start-up, so its time is the charge each node must move over the current that
moves it. With en low the loop's capacitor is not held at its operating charge: drive is at
vcc and vbb at ground, so Cmiller holds 1.2 V against -0.27 V in operation. A transient run of
the powerdown bench at tt (0 dBm, high-output, extracted cells of commit b22fd58, its deck with the internal nodes saved and the record cut to 12 ns)
shows the order of events after en's edge:

| node | moves | by | estimate | measured |
|---|---|---|---|---|
| lineg | 1.2 to 0.64 V | 40 uA from Mline_sink | under 1 ns | 0.7 ns to 10 % |
| drive | 1.2 to 0.66 V, Mout on | 40 uA from Msink | under 1 ns | 1 ns |
| vbb | 0 to 1.0 V | the same 40 uA through Cmiller: 200 fF x 1.0 V / 40 uA | 5.0 ns | 4.0 ns (slope 0.24 V/ns) |
| vb1, vb2 | 0 to 0.92 and 1.0 V | 200 uA a line less the 100 uA of its string | 3 ns | 3.1 and 3.4 ns to 10 % |
| centre taps (0.6 pF each) | 0 to 0.92 and 0.99 V | about 100 uA through 2 kohm: 0.6 pF x 0.92 V / 100 uA | 5.5 ns | 5.4 and 5.3 ns to 10 % |
| emitters of the pairs and the buffer | to their self-bias | the stages' own mA | under 1 ns once the bases are up | |

So the wake is set by two paths of about 5 ns each, the Miller slew on vbb and the centre
taps' charge, and the output is within 1 dB after 5.0 to 9.2 ns over the corners (row pd_wake,
clean-clone CI of 6b76451; 9.24 ns at ss_cold, where the lines sit highest). Holding Cmiller at its operating charge
through power-down would shorten the first path only; the centre taps would then set the wake.

### Failures on the way

This revision (schematic unless said):
- The plan's power-down, the mirrors' PMOS gates taken to vcc, was not built: by the third
  review's arithmetic it leaves 408 fC on the old Miller capacitors for a 20 uA copy to move,
  about 20 ns before the loop starts. Instead the sinks carry 40 uA, the loop has one Miller
  capacitor (the mode no longer switches the loop), and the wake is bounded above.
- Supply current about 30 % over its final value at ff_cold just after the wake, while drive
  slews and the output stage opens fully. It lasts a few ns and no row limits it; peak Vce
  through the wake at +6 dBm is 1.337 V at worst (row pd_wake_vce, limit 1.5 V; clean-clone CI of
  6b76451).
- The drive's fall after the input switched on was slow: the drive sink and the line sources
  shared one NMOS switch, so a line's transient moved the sink's drain and the drive node with
  it. Fix: each sink has its own cascode switch, and the lines their own 40 uA reference.
- Rbase at 52 kohm with its 55 fF bypass made a doublet near 56 MHz, inside the loop's band,
  whose slow tail held the buffer current off its final value after a drive step. Fix: Rbase
  15 kohm, the doublet near 190 MHz.
- With the line sources' gates on Msense's gate, the sense node carried their capacitance,
  which slowed the loop. Fix: the separate line reference (lineg).
- After en fell, vbb and the lines coasted down through their resistors. Fix: Mvbb_off pulls
  vbb down at once and Mline_off turns the line sources off; the tone at lo_out is below
  -40 dBm within 3.47 ns at worst (row pd_off; 2.99 ns before doubler one's switch became
  thick-oxide).
- The powerdown post first read its off window up to en's half swing, so the window took part
  of en's rise. Fix: the window ends where en first moves (under 1e-3 of its high level).
- The wake's end was first taken at en's half swing, so a small overshoot of en through its
  1 kohm counted as an edge. Fix: the wake runs to the last sample with en above 95 % of its
  high level.

- The quiet bench failed at ss_cold in high-output in the clean-clone CI of 9cb045e: the bias
  point for its output match, taken with KLU, met a singular matrix, and ngspice fell back to
  its pseudo-transient operating point, which the posts refuse. ngspice's own sparse solver
  finds it by gmin stepping. Fix: that bias point on the sparse solver, the transient on KLU as
  before; the chain without KLU took 51 s against 24 s, so KLU stays for every transient.
- The planted fault on the replica's emitter stopped applying in the same run: its patch held
  the schematic's old label as context. Fix: the patch re-made from the corrected files.

The first design (kept for the reasons they give):
- Replica loop oscillated near 8 MHz from start-up. Cause: three high-impedance nodes in
  the loop (the replica collector under a PMOS current source, the drive node, vbb) and one
  Miller capacitor around the gain stage; the crossover sat above the second pole. Fix: a PMOS
  diode as the replica's load, so the collector is a low-impedance node, the comparison moved
  to the drive node against the NMOS sink, and the Miller capacitor from vbb to the drive node.
- Buffer current 10 % lower at ss_cold than at ff_hot in high-output. Cause: the NMOS mirror
  from the reference ran at 0.48 V drain against 0.65 to 0.77 V, and short devices let the copy
  move with the drain. Fix: 4 um long reference and sink; the spread fell to 7.50 to 8.43 mA.
- Replica emitter partly in rppd to trim the temperature drift: 9.3 mA at ss_cold and 11.3 mA
  at ff_cold against 8.9 mA at typical. Cause: the buffer's own emitter is rsil, so an rppd
  share breaks the scaling with temperature. Fix: the replica emitter stays rsil.
- Doubler lines taken from vbb by resistor drops followed vbb at -0.37 mV/K instead of a Vbe.
  Cause: vbb holds the buffer's current through its rsil emitter, not a base-emitter voltage.
  Fix: lines from their own npn13G2.
- A diode with a resistor string made each line 2 to 6 kohm, which adds to the 2 kohm feed
  that sets the doublers' self-bias under drive. Fix: Vbe multipliers at 95 uA, about 0.4 kohm.
- Doubler lines fell 1.45 mV/K (vb1 1.011 V at ss_cold, 0.830 V at ss_hot), while the revised
  doublers want flat lines (see RF chain): the chain gave -15.0 dBm in low-power at ss_hot.
  Cause: a multiplier on a low-density Nx = 10 npn13G2 with an rppd ratio multiplies the
  Vbe's -1.15 mV/K by 1.29. Fix: the npn13G2 at Nx = 1 (higher density, smaller slope), the
  whole top resistor in rsil and the bottom in rppd at a tenth of the impedance, fed with
  190 uA: -0.66 and -0.48 mV/K, and -12.9 dBm at ss_hot in low-power. Flat lines need a
  current-mode reference (a Vbe current plus a PTAT current into a resistor), since a Vbe plus
  a PTAT voltage is flat only near 1.2 V, above what 1.14 V leaves.
- Loop bench read 425 degrees in low-power. Cause: the loop was opened at the output stage's
  gate, which left the local loop through the Miller capacitor closed, so the return ratio had a
  right-half-plane pole. Fix: the loop is opened at the gain stage's drain, on the drive net,
  where both loops pass.
- Phase margin 37 to 40 degrees at ff_cold, low-power first and then high-output. Cause: the
  low-power crossover is about 2.3 times the high-output one, and one capacitor served both.
  Fix: a 6.6 kohm zero resistor and a Miller capacitor switched in for low-power only; the
  worst margin is 57.3 degrees (ff_cold, low-power).
- Phase margin 27.3 and 29.6 degrees at ff_cold on the drawn cell (see Layout / mq_bias).
  Cause: the replica's base resistor (52 kohm in high-output) with the base node's capacitance,
  Qreplica's own and some 40 fF of rbase and base_mid wiring, made a pole near the crossover,
  and the zero resistor with the drive node's wiring made another. Fix: Cbase_bypass across the
  base resistor, and the zero resistor from 6.6 to 5.7 kohm. A larger Miller capacitor also
  raises the margin (13 um alone gave 52.8 degrees in high-output), but it lowers every
  crossover: with 12 um and the bypass the bias bench settled in up to 20.7 ns at ss_hot. A larger low-power capacitor (16 um) helped low-power
  but the high-output to low-power step then settled in 25.8 ns at ss_cold, since the switched
  capacitor comes in with its old charge.

## Tools

- xschem loaded the wrong kit and dropped every kit symbol. Cause: the machine's environment
  names another kit in PDK. Fix: the Makefile sets PDK to ihp-sg13g2 itself.
- ngspice treats a node called gnd as global ground, also where it is a subcircuit port, so the
  leaf cells' gnd pins are always node 0. A separate ground return would need another pin name.
- The sign-off check found no use of pin_dbm in the RF decks. Cause: it reads the deck's
  expressions word by word, and a space inside pwr(10, pin_dbm/10) split the expression.
  Fix: no spaces inside parameter expressions.
- Every run printed the HBT model's 'temperature limiting function received NaN' once. Cause:
  at the first Newton iteration of the operating point every inner node starts at 0 V, and the
  npn13G2 card's self-heating evaluates its temperature limit for a device that dissipates
  nothing. A lone npn13G2 with its base held at 0 V prints the same line, with its base at
  0.85 V it does not, and a first-cut chain run at typical (low-power, 0 dBm) printed it with the
  sparse solver as with KLU, with the same figures to 0.001 dB. Not a circuit fault; left as it is.
- rppd and rsil 'vmax' and 'jmax' warnings in slow-hot runs. Cause: the kit's R3_CMC cards leave
  vmax and jmax at their defaults of 9.9e9 V and 100 A/um, so the warnings mean that a node went
  past 1e10 V or a current past 100 A/um during a failing operating-point search (they came
  between 'gmin stepping failed' and 'source stepping failed'). Fix: an operating point that
  converges without aids; the posts now fail a run whose log shows a failed operating point.
- KLU gave no speed: the same first-cut chain run took 124 s of CPU with KLU and 126 s without;
  a maximum step of 1 ps in place of 0.5 ps took longer (164 s against 150 s), because the
  truncation-error control, not the step limit, sets the step (about 0.42 ps on average).
- The chain's window was not settled in the first cut: at typical in low-power the 60 GHz tone
  rose 0.31 dB between the two halves of the window, 20 ns after the mode toggle (the bias
  generator's 48 to 54 ns settling). The posts now refuse such a window.
- The layout pictures in the documents were older than the last changes of the layout scripts
  (the bias generator's line sources, the doublers' mode switch and its drain via redrawn).
  Cause: `make pictures` is run by hand and nothing tied it to the layout.
  Fix: `make datasheet` renders the pictures from the built GDS before it writes the datasheet,
  and refuses to name a run whose commit has other layout scripts than the working tree.

## Layout

### mq_buf

The kit's GDS holds the npn13G2 cell with one emitter only, so q1 (Nx = 6) is six kit cells in parallel, their substrate rings abutted, which LVS merges into one npn13G2 with Nx = 6.
- Magic's rppd at w = 0.5 um has Metal2 end pads of 0.13 um², under the 0.144 um² minimum (M2.d). Fix: a Metal2 patch over each end in the cell script.
- The outer substrate taps, drawn as 0.5 um psc on the ring, failed Cnt.c, M1.c1 and npnG2.e (contact to TRANS 0.27 um). Cause: Magic's contact arrays have no border, so a 0.5 um box takes two 0.16 um cuts at 0.34 um pitch, flush with both ring edges. Widening the tap outwards to 1 um then failed npnG2.c and Cnt.g2, because Magic draws pSD only 0.03 um past its own Activ against 0.2 um inside an npn substrate tie. Fix: the psc box 0.3 um wide, centred in the ring (one column), with Metal1 0.1 um past the contacts at the ends. The inner taps span two abutted rings (1 um) and take three columns cleanly.
- The TopMetal1 strip over the emitter bus, drawn 1.6 um wide, failed TM1.a (1.64 um minimum) and TV1.d (0.42 um of TopMetal1 around each TopVia1) at its ends. Fix: the strip 2 um wide, and the TopVia1 row kept 1 um inside its ends.
- Magic writes rppd without EXTBlock (111/0). The first form of the fix took the poly under the salicide block and found two bodies for one resistor, because Magic draws rppd's poly (5/0) only at the contact heads. Fix: the EXTBlock covers the pSD of each poly resistor under a salicide block, as the kit's rppd cell draws it, added after Magic by a KLayout script in the layout rule.

- The mode switch moved from the bias generator to the buffer's emitter, so vbb holds one
  level in both modes: r2 (rsil 4 x 32 um, 58 ohm) and r3 (rsil 8 x 9 um) hang from the
  emitter's TopMetal1 strip right of the array, and r3 drops onto m1 (sg13_lv_nmos, 20 fingers
  of 10 um) through one Metal3 band, so the switched node hi is r3's lower head, the band and
  the strips' ends. The first drawing ran Metal2 fingers along the switch's strips, which put
  140 fF on hi; the strips are on Metal1 only. The emitter strip is 3.4 um wide, since it
  carries the whole 8 mA to r3 and r2.

### mq_dbl1 and mq_dbl2

Both pairs are drawn by one Magic Tcl script each (layout/mq_dbl1.tcl, layout/mq_dbl2.tcl), which
set each cell's resistor lengths and source one common body (layout/common/pair.tcl), the same
floorplan for both. The eight npn13G2 sit in two rows of six
columns at 9 um pitch, bp bn bn bp over bn bp bp bn, with an npn13G2 dummy at each row end whose
terminals are all grounded. Every device has the same orientation and the same collector, base and
emitter stubs. Collectors go up to a Metal4 bus per row, bases down to two Metal2 buses per row,
and each emitter on Metal3 to its own rsil, above the top row and below the bottom row. Both rows'
buses are joined at the array's centre. Each row holds two devices of each side, so the difference
between the rows' emitter routes is common to both sides. The MIM bypass, the two rppd and the mode
switch sit to the right of the array.

- LVS found the mode switch's drain on ground. Cause: Magic's sg13_lv_nmos generator puts Via1 and
  Metal2 along the whole of every source and drain finger, so the drain strap on Metal2 touched the
  source fingers. Fix: the switch is generated with `viasrc 0 viadrn 0`, and the script draws its
  own Via1 on the drain fingers (Metal2 strap) and the source fingers (a second strap to the guard
  ring).
- pSD.j (pSD within 0.3 um of an NFET gate) with the switch's bottom gate contacts left out
  (`botc 0`): the generator then moves the gates to the guard ring. Fix: gate contacts at both ends.
- M1.b and M2.d on the switch's gate contacts: the generator leaves its four gate pads 0.08 um apart
  and their Metal2 pads below the minimum area. Fix: a Metal1 and a Metal2 bar across each row of
  pads.
- M1.e (0.22 um beside a wide Metal1 line) where the guard ring was joined to the ground strap by a
  2.4 um wide Metal1 block under the gate bar. Fix: two narrow legs at the ring's corners.
- The first cut ran both rows' base buses 0.4 um apart over the whole 58 um array and joined the
  rows at both ends: the extraction gave 15.7 fF from bp to bn and 8.6 fF from each base to ground,
  against the 5 fF that the top cell estimates, across an interstage secondary tuned by 26 fF.
  On doubler two's block bench at ss_hot in low-power, the supply current fell from 0.863 mA on
  the schematic to 0.771 mA extracted. Fix: buses over the four active columns only, 0.9 um
  apart, joined once at the centre. The extraction now gives 4.0 fF from bp to bn, 4.5 and
  4.3 fF to ground and 8.2 fF on the collector (estimate 8 fF), and the same run gives 0.820 mA.
- Magic writes rppd without EXTBlock (111/0). `make layout` adds it over each rppd's pSD with
  layout/extblock.py, on every drawn cell.
- LVS found one source strip of the mode switch off ground, and the guard ring floating, when
  the switch went from four fingers of 5 um to two of 10 um. Cause: the ring of a two-finger
  device is 1 um narrower, so the ground legs and the source tie, placed for the four-finger
  ring, landed outside it. Fix: the legs and the tie are placed on the two-finger ring's edges.
- The first block bench ran 8 ns and took about 40 s of CPU a run. The supply current averaged over
  3 to 4 ns and over 4 to 5 ns differs by 0.2 %, so the bench now runs 4 ns.
- Doubler two's supply current moves with the capacitance on its collector and bases, because
  its drive and its 60 GHz swing both come through networks tuned by 10 to 26 fF. On its block
  bench (no estimated wire loads) the schematic gives 0.80 to 1.11 mA in low-power and 1.78 to
  2.60 mA in high-output over the five corners, and the extracted cell 0.74 to 1.02 mA and 1.64 to
  2.29 mA. The first windows, set from the extracted runs alone, left the schematic 7 % under the
  high-output ceiling; the windows (0.55 to 1.35 mA and 1.3 to 3.1 mA) now hold both with at least
  19 % margin, and the low-power ceiling stays under the high-output current at every corner.
- Doubler one's power-down switch was two single-finger sg13_lv_nmos of 5 um at l = 0.13 um.
  In operation at ff_cold with +6 dBm in, its gate sits at 0 V while a base peaks at 1.642 V and
  the bases differ by up to 1.60 V, at the 1.6 V that the lv card allows gate to drain and drain
  to source. Fix: sg13_hv_nmos, 40 um at l = 0.45 um. 20 um left 4.6 uA of rectified supply
  current in power-down at ss_hot with +6 dBm in, too near the 5 uA limit. It is drawn as two
  four-finger devices of 5 um, turned and stacked on the centre line where the two lv devices
  were, the upper one's strips bp bn bp bn bp from the top and the lower one's the same with bp
  and bn exchanged, so that each net has five strips, each taken up by a via stack to its riser.
  The pd contact joins the gate bars below the self-bias bus, clear of its Metal2. DRC and LVS
  passed at the first run; the outline did not change (3566 um2), and the wiring rose from 85.1
  to 91.3 fF. On the core with the extracted cells, at +6 dBm in: the power-down supply current
  rose from 0.029 to 0.83 uA at ss_hot and from 0.003 to 0.17 uA at ff_cold, the tone at lo_out
  from -104.7 to -89.1 dBm, the least base-emitter voltage went from -0.48 to -0.58 V, and the
  off time from 3.0 to 3.5 ns. Flatness at ss_hot, 0 dBm in, went from 2.41 to 2.51 dB in
  high-output and from 1.43 to 1.54 dB in low-power; at tt the output fell 0.04 dB. Still open:
  the hv card, like the lv one, limits drain to bulk at 1.6 V, and the 1.642 V base peak stands
  0.04 V past it against the substrate; the npn13G2's own bases see the same swing.
- The bp and bn buses are one drawing with the rows exchanged (bp nearer the top row, bn
  nearer the bottom one), joined by two mirror-image Metal3 risers of one length with the ports
  on Metal5 pads at the centre, so that neither side of a pair sees a longer bus.
- The layout pictures mark each unit of a pair A or B by the port (bp or bn) that its base bar
  reaches in the GDS, and `make pictures` fails when a pair's units do not trace to both.

### mq_bias

The bias generator is drawn by one Magic Tcl script (layout/mq_bias.tcl) as two rows of devices
between three routing channels, the upper row upside down, so that both rows turn their drains
to the shared middle channel and the upper row's sources and ties go to the top one. Each net
has one Metal3 track in a channel. The lower row holds the doubler lines and then the replica
loop under its mirror, in the order of its nets (remit, rbase, vbb, drive, miller_zero), so
that each of the loop's tracks is short; the upper row holds the line sources about their
reference, the copies of the 20 uA reference and the replica mirror, its gain copies in the
middle. The loop's tracks lie beside quiet ones or none, sense and drive nearest the mirror,
and drive apart from vbb, where coupling would bypass the zero resistor. The long resistors
are legs side by side joined at alternate ends; the schematic draws them as segments in
series, each segment shortened by its share of the end resistance that every leg adds (about
18 ohm in rsil and 140 ohm in rppd), so each chain is within 0.03 % of its single bar at tt.
Each MOS has its drain on the right-hand strip, which Magic writes first, so the extracted
devices keep the schematic's pin order (the loop bench finds the gain stage by it). The
benches' probe and break nets are labelled beside the eight ports.

`signoff run signoff/mq_bias.toml` on the extracted layout, capacitance only (commit 85fbc46,
and again at commit ebb944b), gives SIGNOFF PASS: DRC, LVS and the cell's row
(buffer current in high-output, 7.39 to 8.61 mA over the five corners, limit 7.2 to 8.8 mA).
The cell is 113.6 by 49.5 um (5620 um2, aspect ratio 2.3), and its wiring 330 fF, of which the
loop's nets carry little: sense 40.1 fF, lineg 31.0, vbb 29.0, drive 22.2, miller_zero 5.6 and
rbase 4.7 fF (sums of the extracted capacitors on each net). The loop's margins on this cell
are under Bias generator.

The first drawing, of the first design, was one row of devices 330 by 45 um between two
channels with each resistor one unbroken bar; its traps still shape the script:

- The first generator call after loading the cell landed outside it, and later paint and moves
  failed with 'The box isn't in a window on the edit cell'. Cause: `magic::gencell` leaves its
  own new cell as the edit cell. Fix: every `load` is followed by `select top cell` and `edit`.
- 27 pSD.i and 5 pSD.j errors, one at each gate. Cause: with a guard ring and a gate contact at
  one end only (topc 0), the generator puts the ring's implant too close to the other gate end.
  Fix: gate contacts at both ends. The unused upper contact is grown away from the strips to
  reach Metal2's minimum area (M2.d).
- 62 M2.b errors. Cause: Metal2 source and drain stubs ran past the upper gate contact 0.2 um
  away, or 0.055 um at l = 0.13 um. Fix: those stubs climb on Metal3 and drop back to Metal2 just
  below the channel.
- Body vias missed the NMOS guard rings (M1.b, and LVS found the bodies open). Cause: Magic's
  bounding box of an NMOS is 0.28 um wider on each side than its GDS. Fix: the body via sits
  0.46 um inside Magic's box for both types.
- M2.b inside the 0.5 um NMOS (Minv_n). Cause: the generator puts its gate via 0.12 um from the
  drain and source vias. Fix: that device is drawn without a gate via and without a ring. Its
  gate leaves upward on Metal1, and its body is the substrate, tied by the other NMOS rings.
- LVS counted each two-finger device as two devices. Cause: the generator labels only one of
  the two outer strips, so the other strip stayed unrouted. Fix: the script routes the mirror
  strip too. An M1.b notch (0.08 um) between the two gate contacts at l = 0.13 um is bridged.
- Minv_n's gate was open. Cause: Magic places cuts on a 10 nm grid, so a 0.2 um via box whose
  edges fall on an odd 5 nm gets no cut. Fix: via boxes are 0.26 um.
- 11 M2.a slivers. Cause: pins were taken at the label's centre, which lies 2.5 nm off the
  grid, and the rounding split. Fix: pins are taken at the label's corner.
- The extracted buffer current read 1.1 to 1.7 % above the schematic (8.69 against 8.55 mA at
  ff_hot) while the long resistors were drawn in series pieces. Cause: each R3_CMC device adds
  its own end resistance. In a scratch deck at tt, 72.4 um of rsil measured 992.6 ohm whole and
  1010.6 ohm in two halves. 69 um of rppd measured 35.18 kohm whole and 35.32 kohm in two.
  Rvb2_level in five pieces would have read 3.4 % high and raised vb2. Fix then: every resistor
  one unbroken bar; in the folded cell, segments shortened by their end resistance.
- The loop bench could not open the extracted cell ('expected one pmos with pin 1 on drive').
  Cause: Magic wrote Mgain source first. Fix: drains on the right-hand strip.
- The replica loop's phase margin on the extracted cell fell to 20 to 34 degrees at tt (from
  69 and 82 degrees) in the first arrangement, which had the replica at the far left, the
  capacitors at the far right and all risers past the capacitors. Putting the quiet nets
  between the loop's tracks changed nothing. Cause: the tracks of rbase (52 kohm from vbb in
  high-output) and vbb (the Miller stage's output) spanned the whole row, about 100 fF on each.
  Fix: the loop's devices were gathered beside the resistors, with the risers next to them.
  Wiring fell from 1088 to 602 fF, and vbb went from 114 to 46 fF. Moving the Miller switch
  alone did nothing.
- A `.mag` left in build/layout by an earlier run was read back in place of a new cell. Fix:
  the script writes only the GDS.
- With Cbase_bypass in, the drawn cell took 24.7 ns at ss_hot to settle within 2 % after the
  low-power to high-output toggle (the schematic 14.3 ns): the buffer current overshot by 7.4 %
  at 13 ns. Cause: the mode_b track lay beside rbase (6.3 fF) and iref (9.4 fF). Its edge put
  charge on the replica's base, which now leaves only through the base resistor and the bypass,
  some 5 ns. Without those two couplings the same netlist took 11.2 ns. Fix: mode and mode_b
  run between vcc and gnd in both channels; 11.2 ns.
- Moving Qvb1, Qvb2 and Minv_p to the left of the mirror and Msink beside Mout shortened drive
  from 58 to 47 fF and gave 1 degree, but the track order that followed put base_mid beside
  vb1_base and vb2_base over their long runs into the resistor bank (34 fF instead of 22 fF),
  and iref ran the whole row. Not kept.

Magic writes rppd without EXTBlock (111/0). layout/extblock.py adds it over each rppd's pSD,
as the kit's own cell draws it. It runs from the layout rule of the Makefile.

Open points:
- The mirror copies are interleaved, not common-centroid, and there are no dummies. The HBTs
  have no substrate strap of their own.
- Antenna and density rules were not run.

![mq_bias layout](mq_bias_layout.png)

### The core with drawn cells

The core configuration simulates all four leaf cells extracted (capacitance only), and their
estimated wire loads in the top cell are at 0. The doublers and the buffer went in first, then
mq_bias once its replica loop was mended; the notes below follow that order.

- With the extracted doublers every chain and band run failed: the extracted netlists do not
  keep the unit emitter nets (emitter1 to emitter8) that the decks' Vce lists probed. Cause:
  the extraction names a net after the match with the schematic, and the match pairs the four
  units of a side in any order (a bn unit came out on emitter1, two nets as emitter4_ and
  emitter4). Labels with the schematic's names in the layout changed nothing. Fix: each
  doubler's Vce is read from its collector to its common emitter node e, which the extraction
  keeps by name. Each unit's emitter current flows out through its own rsil into e, so
  c less e bounds every unit's Vce from above, and the bound is tight where Vce peaks: at the
  collector's crest both sides are off and no current crosses the rsil. The Vce coverage test
  accepts that bound only where one lone resistor is all that sits on an inner emitter net.
- With the drawn cells in, the band fell across 57 to 64 GHz at ss_hot in high-output: 3.23 dB
  (`signoff sim ... band --corner ss_hot`, commit 266e1aa with the configuration change
  uncommitted), against 2.76 dB on the schematic. Cause: the extraction puts 11 fF on the
  buffer's base (its six abutted kit cells and its bias rppd), which the tank sees behind the
  coupling cap, and 12 fF on doubler two's collector against the 8 fF estimate: about 10 fF
  more on a tank of about 56 fF. The stage bench at 14.25 and 16 GHz in (posts rerun with the
  input frequency) put the whole tilt in doubler two's conversion gain, that is in the tank:
  -3.65 dB from 57 to 64 GHz at ss_hot in high-output, -3.16 dB in low-power, -0.96 dB at ff_hot
  in high-output and +1.2 dB in low-power; the input balun, the interstage and the buffer with
  its output match each moved by under 0.6 dB. Fix: the tank at 116 pH (123 pH before) and its
  damping at 800 ohm (1.5 kohm before). Band runs at ss_hot in high-output and ff_hot in
  low-power, the two ends of the spread, in flatness dB:

  | tank | damping | ss_hot, high-output | ff_hot, low-power | ss_hot low-power at 60 GHz |
  |---|---|---|---|---|
  | 123 pH | 1.5 kohm | 3.23 | 1.49 | -15.77 dBm |
  | 115.6 pH | 1.5 kohm | 2.89 | 2.85 | |
  | 115.6 pH | 1 kohm | 2.66 | 2.72 | -15.75 dBm |
  | 113 pH | 1 kohm | 2.42 | 3.25 | -15.66 dBm |
  | 110.7 pH | 800 ohm | 2.04 | 3.54 | |
  | 115.6 pH | 800 ohm | 2.50 | 2.62 | |
  | 116.5 pH | 800 ohm | 2.57 | 2.44 | -16.04 dBm |
  | 116.5 pH | 650 ohm | 2.40 | 2.34 | -16.32 dBm |

  Moving the tank trades one end for the other, and damping narrows both at about 1 dB of
  low-power output for each 0.3 dB. The chosen pair keeps pout_lp's 2 dB margin.
- With the tank at 116 pH and 800 ohm (`signoff sim signoff/mapquad.toml band` and `chain` at
  the five corners, --samples 0, commit 6cbc463), flat_ho read 2.53 dB at ss_hot and flat_lp
  2.54 dB at ff_hot, 0.47 and 0.46 dB under the limit against the 0.5 dB margin wanted. Once
  doubler two's low-power current was raised (below), the damping went to 600 ohm: in the
  clean-clone CI run of 07fc763 flat_ho reads 2.22 dB (ss_hot) and flat_lp 2.38 dB (ff_cold),
  with pout_ho at -8.38 dBm and pout_lp at -14.69 dBm (ss_hot), every margin kept. The spread
  between the modes is the buffer's input capacitance, larger at 8 mA than at 2.5 mA, which
  tunes the tank lower in high-output.
- The crossing kept as a row, flat_ho_inductance_high (ss_hot, every inductance 5 % high),
  read 3.40 dB with 800 ohm, 3.15 dB in the CI run of 82d074f and 3.09 dB in that of 07fc763.
- A capacitance switched with the mode was tried on the tank: an NMOS varactor (gate on the
  tank, source and drain on a node fed from the mode pin through 5 kohm and held by 150 fF), so
  that low-power gains capacitance and high-output could be tuned higher. With w = 4 um and the
  tank at 112 pH, ss_hot read 2.35 dB in high-output and ff_hot 2.42 dB in low-power; with
  w = 6 um and 110 pH, 2.24 and 2.44 dB; low-power at 60 GHz and ss_hot fell to -16.6 and
  -16.8 dBm (band runs, scratch). Cause: the step between inversion and depletion was only about
  3 fF at w = 6 um, with the channel's loss, so low-power's rising band at ff_hot barely moved.
  Not kept; the crossing row's three attempts are in its attempts note.
- The chain's record was cut from 25 to 23 ns (input on at 0.2 ns, mode toggled at 1 ns, the
  window still from 20 ns after the toggle). At ss_hot in low-power and at ff_cold in
  high-output (+6 dBm) the figures equal the 25 ns record's to 0.001 dB.
- The extracted doublers' dummies (four npn13G2 a pair, every terminal on ground) make each run
  print 'singular matrix' at a dummy's inner base node, then 'Starting dynamic gmin stepping'
  and 'Dynamic gmin stepping completed'. Cause: an npn13G2 with every terminal at 0 V has no
  conductance of its own at its inner nodes; a scratch deck of one grounded npn13G2 beside a
  biased one goes through the same gmin stepping and ends with gmin back at 1e-12. ngspice's own
  stepping starts the operating point; no figure rests on it, and the posts still fail a run
  whose operating point failed.
- The dummies cost CPU: the same chain run at tt in high-output took 112 s with them and 97 s
  with their eight lines deleted from a scratch copy of the netlist. They stay: the pairs'
  outer devices need them.
- With the drawn doublers and buffer, low-power read -11.26 dBm at tt (0 dBm in) against the
  -10 dBm target, and -15.89 dBm at ss_hot, 2.1 dB over pout_lp (chain runs at the five corners,
  commit 6cbc463). Cause: the extracted cells' capacitance and the tank damping cost about 2 dB
  of low-power output, while low-power DC power kept 3 mW under its limit. Fix: doubler two's
  low-power self-bias resistor 210 ohm (300 before), with the high-output parallel rppd
  lengthened so that high-output keeps its 128 ohm; doubler two draws 1.0 to 1.36 mA in
  low-power over the corners (0.74 to 1.02 before; signoff/mq_dbl2.toml, extracted), and the
  block's low-power window moved with it. Low-power then reads -9.20 dBm at tt for 7.5 mW
  (8.56 mW with +6 dBm in) and -14.21 dBm at 60 GHz at ss_hot (chain and band runs, scratch,
  before the tank was damped further).
- mq_bias is in the core as drawn since its replica loop keeps 56 degrees extracted (see
  mq_bias above); its wire loads in the top cell are at 0 too.
- The first clean-clone CI with all four cells drawn (commit 82d074f) took 273 CPU-minutes
  (40 minutes of wall time on 8 cores), against 171 for the schematics, with the chain at 150 to
  210 s a run. Cause: the extraction writes every drawn MOS finger and every mirror copy as its
  own PSP device, 40 where the schematics have 14 (the bias generator's mirror copies alone went
  from 4 instances with m to 22 devices), and each PSP device costs the chain 2 to 3.5 s; the
  pairs' eight dummies add about 14 % (a chain at tt took 112 s with them and 97 s without, in a
  scratch copy of the netlist), while the 411 wiring capacitors cost nothing measurable (162 s
  with and without them). Fix, first step: the bias generator's line sources are drawn as four
  16 um copies each instead of eight of 8 um (same width in all, interleaved about Mgain with
  the sense copies), 8 devices fewer; the same chain then took 152 s against 168 s, run side by
  side. Second step: each doubler's mode switch is drawn as two fingers of 10 um instead of four
  of 5 um (the same 20 um), 4 devices fewer in all.
  Both steps took the chain's median in CI from 182 to 168 s a run (8 runs at a time), not
  enough. With ngspice's `rusage all` on a 4 ns chain at tt (scratch copies of the two decks),
  the schematic and the extracted core take the same 32,000 Newton iterations over the same
  9,900 time points, but the device load time rises from 13.6 to 25.0 s (532 and 690 circuit
  equations): the time goes into evaluating devices, and by the two removal tests above each
  PSP device costs about 3.6 s of a 23 ns chain and each npn13G2 about 1.9 s. The extracted
  core still has 28 PSP devices against the schematic's 14 instances, 24 of them in the bias
  generator (its 14 mirror copies are unit devices, for the ratio between sense and gain). Open:
  feeding the Vbe multipliers from resistors instead of PMOS copies would remove 8 devices but
  tie vb1 and vb2 to the supply; drawing the copies as fewer, wider units trades matching.
  Neither is done. A scratch run of the bias bench at tt (schematic, the two PMOS line sources
  replaced in a copy of the netlist by rppd feeds from vcc of 1.5 and 1.1 kohm, sized for the
  same current at 1.2 V) gave vb1 0.904 / 0.918 / 0.929 V and vb2 0.976 / 0.996 / 1.011 V at
  1.14 / 1.2 / 1.26 V, against 0.905 / 0.909 / 0.912 V and 0.977 / 0.984 / 0.988 V with the
  PMOS sources: three times the supply slope, mostly at the fast corners' 1.26 V, where Vce
  keeps 156 mV and spur30 13.7 dB of margin. By the device costs above it would save about
  29 s a chain run, about a fifth, not enough alone for the budget.
  The loop keeps 55.7 degrees at ff_cold, and the cell's area fell to 14457 um2 (wiring 599 fF).
- CPU, third step: the core's rows now simulate the extraction reduced the way a PEX netlister
  reduces parallel devices (`make reduced`, `mapquad/reduce.py`, named as the core
  configuration's `extracted` netlists). Devices of one kit model in one cell, on the same nets
  and with the same sizes, become one device with m (a MOS's drain and source are put in one
  order first, with its ad/as and pd/ps), and a device with every terminal on one net is
  dropped: the pairs' eight dummies, which stay drawn. Both rules are exact. Since the
  power-down revision, MOS copies that differ only in their junctions' areas and perimeters
  (an outer strip against a shared one: the output stage's four fingers, doubler one's
  thick-oxide switch, the buffer's emitter switch) merge as well, each junction given the
  m-weighted mean, so that each net keeps the sum of its areas and perimeters, which the
  kit's junction model scales with. That took the core from 24 to 20 PSP devices; the chain
  at tt then read the same output within 0.001 dB and DC power within 0.01 % (spurs within
  0.04 dB, at 43 dBc and more) and ran 5.5 % faster (17.1 against 18.1 s, the two decks run
  side by side). The same chain at
  tt in high-output at 0 dBm (signoff sim, one run, the machine otherwise idle) gave -2.523269
  dBm with Magic's netlist and with the reduced one, and took 142 s against 101 s of CPU time,
  over the same 49,691 time points. The core then holds 14 PSP devices (the bias generator 12,
  one switch in each doubler) and 20 npn13G2 instead of 28 and 28. The kit's MOS mismatch
  scales with m (its delvto spread is over sqrt(m w l)), so a merged mirror copy keeps its
  spread; the draws of a mismatch sample follow the device count, so the samples are other
  draws than before. An npn13G2 draws one area factor (10 %, one sigma) an instance, whatever
  its Nx or m, so merged npn13G2 copies would share one draw, which is pessimistic and leaves
  no copy different from another: the units of a doubler pair are therefore never merged
  (a test holds it), and in the drawn cells the merges are MOS alone (the bias generator's
  mirror copies and multi-finger devices, the buffer's emitter switch, each doubler's mode
  switch fingers). The buffer's six kit cells come out of the extraction as one Nx = 6 device,
  one draw, as in the schematic. signoff compares the reduced netlist with the schematic before it
  simulates it: a copy with one MOS deleted was refused with the missing gate and body named.
  Where the rest goes, by `rusage all` on a 4 ns chain at tt: 3.7 Newton iterations a time
  point, 70 % of the time in device evaluation, the rest in factoring (564 equations). By a
  scratch deck of 20 devices of one kind, a PSP device costs 8.5 us an evaluation, an npn13G2
  4.9 us and an rsil (R3_CMC with its thermal node) 1.4 us, so the bias generator's 12 PSP
  devices are about a fifth of a chain run.
- The time step is not a saving: the same chain at tt with the maximum step at 1, 0.75, 0.5
  and 0.25 ps gave -2.723, -2.700, -2.523 and -2.405 dBm (42,565 to 92,014 time points; the
  error control alone takes about 0.54 ps on average). At 0.5 ps the output reads about
  0.12 to 0.16 dB low, on the safe side of the power rows; a longer step would move figures,
  so 0.5 ps stays in every deck.
- With the reduction, the clean-clone CI of 17974db took 180 CPU-minutes (28 minutes of wall
  time on 8 cores) against 269 for 07fc763: chain median 110 s a run (169 before), band 96 s
  (158), quiet 58 s (97), stages 57 s (91), settle 280 s (452). Every row's worst value is the
  same as in the run of 07fc763 to the digits printed, but spur_mismatch (24.1 dBc at sample
  18, other draws than 23.1 dBc at sample 9) and spur45 (51.9 dBc, a tone 52 dB down).
- The model bench adds about 15 CPU-minutes to CI and its fault about 3, which would leave
  almost nothing of the budget. The chain's mode toggle moved from 1 ns to 0.3 ns, as the input
  reaches full drive, and its record from 23 to 22.3 ns, the window still from 20 ns after the
  toggle: 3 % of every chain run. At tt in high-output and at ss_hot in low-power (0 dBm,
  signoff sim) the output read -2.52332 and -14.68847 dBm against -2.52327 and -14.68885 dBm
  with the 23 ns record (clean-clone CI of 17974db); the spurs 45 to 75 dB down moved by up to
  0.4 dB. With the dummies dropped, the operating point no longer reports a singular matrix,
  but ngspice still starts it with its dynamic gmin stepping, which ends at 1e-12.

### The last review's open points, measured

All on the four extracted cells at commit 0d68d2f, with `signoff sim` runs and copies of their
run folders with single values edited (each listed under doc/attempts where it is an attempt).

- Saturation check (V1) had no printed figure. Fix: the stage bench writes each pair's two
  bases, and its post prints the margin of each pair (collector least less the bases' peak less
  0.3 V over the window) as row sat_margin at ss_cold. It reads -0.418 V in high-output and
  -0.305 V in low-power, doubler one in both; doubler two -0.053 and +0.090 V. Three attempts
  reached -0.321 V; the row is pending as out of reach (doc/attempts/sat_margin).
- The bias generator's PMOS headroom (V4) had no printed figure either. Fix: the bias bench
  prints the supply less the highest of vb1, vb2 and vbb, row bias_pmos_headroom at ss_cold:
  0.117 V in low-power (vb2) and 0.116 V in high-output, where vbb, which the finding did not
  name, sets it. Three attempts reached 0.166 V; pending as out of reach
  (doc/attempts/bias_pmos_headroom).
- The resistor kinds' independent spread (V5) was not run. Fix: bench rsplit, the chain deck
  with rsh_rsil and rsh_rppd set 3 sigma apart about typical both ways (the kit's statistical
  spreads, 4.67 % and 3.3 % a sigma), five rows at tt. High-output reads -1.44 and -3.87 dBm,
  low-power -8.33 and -11.65 dBm, DC power up to 17.17 and 8.27 mW, the worst spur 42.7 dBc.
  A deck cannot set a kit parameter relative to the corner's own value (ngspice refuses
  rsh_rsil = {rsh_rsil * ...} as a loop of dependent parameters), so the split is taken about
  the typical sheet resistances only; the chain deck's title line became a comment so that the
  split deck can include it.
- The single-instance replica and buffer (V6): over 20 mismatch samples at tt the bias bench
  reads the buffer's current 2.20 to 3.08 mA in low-power (sigma 7.8 %) and 7.48 to 9.40 mA in
  high-output (5.3 %), outside the 10 % that rows bias_ibuf_ho and bias_ibuf_lp hold over the
  corners. Not changed in the design: splitting the buffer's device moves the tank's
  capacitance at 60 GHz. The chain's output and DC power rows are held instead over the
  mismatch samples that spur_mismatch runs (rows pout_ho_mismatch to pdc_lp_mismatch).
- The baluns' imbalance in the circuit (above, and under Model) is not an unmet figure: the
  row spur_mismatch sets imb = 1 as the locked limits and the architecture define it, 0.5 dB
  and 5 degrees with 100 ohm on each half, and is met. It left the pending list; the model's
  stronger imbalance at the bases stays described under Model.
- The corner spread in high-output (5.85 dB from tt to ss_hot against 5 dB): more buffer
  current at ss_hot gave -0.05 dB; a fifth more doubler current at every corner raised tt and
  ss_hot alike (+1.34 and +1.31 dB); lines 48 mV higher at ss_hot and lower at ss_cold,
  emulated, would give 4.83 dB. The Vbe multipliers cannot give that slope; a PTAT core would
  (doc/attempts/corner-spread-ho). The item stays pending.
- CPU: the clean-clone CI of a87c2ae took 204 CPU-minutes on 8 cores and 209 on 2 cores
  (106.5 minutes of wall time), against 151 for 0d68d2f earlier the same day with 9 CPU-minutes
  less work. The model bench's own CPU time for the same decks rose 18 % between the two 8-core
  runs, and one chain deck took 81 s alone on the idle machine against a median of 106 s in CI:
  the machine's speed, not the work, moved most of it. The budget is back on the pending list
  (ci-cpu, doc/attempts/ci-cpu); by `rusage all` on the chain at tt, 180,276 Newton iterations
  over 48,184 accepted and 6,973 rejected time points, 69 % of the time in device evaluation.

## Model

The harmonic model (`mapquad/model.py`) describes each push-push pair by one side's cosine
pulse. A side driven with a peak amplitude Va about its base-emitter DC level vbe conducts
where vbe + Va cos(theta) rises above a threshold Von, with a slope gm (the unit emitter rsil
makes each side close to linear above its threshold):

    i(theta) = gm Va (cos theta - cos alpha)   for |theta| < alpha,   cos alpha = (Von - vbe) / Va

The conduction angle is 2 alpha. The pulse's mean and harmonics are

    I0 = gm Va (sin alpha - alpha cos alpha) / pi
    I1 = gm Va (alpha - sin alpha cos alpha) / pi
    In = 2 gm Va (sin n alpha cos alpha - n cos n alpha sin alpha) / (pi n (n^2 - 1)),  n >= 2

and the pair, whose second side is driven in antiphase, draws 2 I0 and delivers 2 I2 at twice
the drive frequency, while its odd harmonics cancel. The self-bias lowers the base-emitter DC
as the drive grows (the rectified base current in the centre-tap feed, the pair's current in
its emitter resistors), taken as a line in the side amplitude, vbe = v0 - s Va. The collector tone is
Rt (2 I2) / sqrt(1 + (Rt 2 I2 / Vlim)^2): Rt is the loaded collector network at the tone and
Vlim the collector's swing limit. The tank loss is 20 log(Rt / Rp), where Rp = 1/Re(Y) is the
network's own parallel resistance at the tone (149.6 ohm for the interstage primary at 30 GHz
and 79.05 ohm for the tank at 60 GHz at tt, from the networks above). The buffer gives
Vout = G Vin / sqrt(1 + (G Vin / Vsat)^2) and draws I0 + k Vin^2.

The passive networks come from ngspice at the run's corner. The bench writes one deck with
mq_input, mq_interstage, mq_tank and mq_output from spice/mapquad.sp and spice/passives.sp under
the corner's header; each network is instantiated once for each of its ports, that port driven
with 1 V in .ac at 15, 30, 45, 60 and 75 GHz and the others shorted, and the currents in the
shorts are the columns of its admittance matrix, which scikit-rf holds (and writes as
Touchstone files in the run folder). Bias and supply pins are AC ground. ngspice 45's .sp
analysis stalled with ten ports or more in one circuit, and the deck has fifteen, hence .ac. The
two baluns are solved twice, balanced and at imb = 1, the passives' own imbalance, so the
spurs carry the imbalance as the circuit does. The reader refuses a file with other
frequencies, too few numbers or an admittance matrix that is not symmetric. At tt the input
network passes 1.285 from the source's EMF to s1 - s2 at 15 GHz and the interstage 1.311 from c1
to s3 - s4 at 30 GHz, both with the secondaries open. The pairs' bases load both, so each is
given a correction in dB that is linear in its input level in dBV.

The chain is then: source EMF 2 sqrt(2 x 50 ohm x Pin), input network, doubler one at the side
amplitude (s1 - s2)/2, interstage, doubler two, buffer, and Pout = Vout^2 / (2 x 50 ohm). DC
power is the supply times the three stages' currents, plus the bias generator's power.

### Fitting

The bench (`python3 -m mapquad.model bench`, bench model of signoff/mapquad.toml) writes three
decks from the corner's header and the four cells' netlists as signoff simulates them
(extracted and reduced):
- blocks: the core (mq_core) between the 50 ohm source and the 50 ohm load, each stage on its
  own supply, the mode held from the start, and the input stepped to 0, +3 and +6 dBm, each
  level held 4 ns with a window of 16 input periods at its end. Doubler one is driven through
  its real source and input network, doubler two through doubler one and the interstage, and
  the buffer at 60 GHz by doubler two's tank.
- chain: the top cell at 0 dBm, the mode held from the start, its window of 30 input periods
  ending 7.1 ns in (4.8 ns after the input's ramp, twice the worst settling after a drive
  step), then +1.5 dBm held 5 ns with a window at its end; each window checked as the chain
  bench's post checks its window (the tone within 0.1 dB and the supply current within 1 %
  between the halves).
- noise: .noise of the top cell at the bias point from 57 to 64 GHz, output at lo_out, without
  KLU.

From each level of the blocks record: the differential tone at the bases (s1 - s2 at 15 GHz,
s3 - s4 at 30 GHz), the base-emitter DC of each pair (the mean of the base ends less the joined
emitter node e), the DC current of each stage's supply, and the tones at c1 (30 GHz), c2 and
lo_out (60 GHz). Each doubler's gm and Von are fitted to its three DC currents by least squares
on their logarithm, v0 and s by a line through vbe against Va, and Rt and Vlim to its three
collector tones in dB. The input and interstage corrections come from the measured tones over
the passive transfer, the buffer's G and Vsat from c2 to lo_out, its current line from its DC
current against Vin^2. The bench prints err_db = |Pout(model) - Pout(chain)| at 0 dBm, the
fitted conduction angles of each doubler at 0 and +3 dBm, gm, the tank losses, the buffer gain
and compression, and the CPU time of each deck, and writes model.json (the sweeps from 0 to
+6 dBm in 0.5 dB steps, DC power, spurs, phase noise and every fitted parameter).

Spurs come from the same pulses evaluated on a 256-point grid of one input period, unit by
unit: each of the four npn13G2 a side gets its own area (10 % one sigma, the kit's
per-instance spread), which moves its threshold by VT ln(area); harmonics 1 to 5 of 15 GHz
are carried through the interstage to doubler two's bases, each collector network resonated
at its tone by the capacitance that the devices add and loaded to the fitted Rt; the baluns are
the imb = 1 networks. The sweep gives the balun imbalance alone; 100 seeded draws at 0 and
+6 dBm give each spur's mean, sigma and least value.

Phase noise is an estimate. The output's is the input's raised by 20 log 4 = 12.04 dB, with an
additive floor 20 log(en / A): en is the output noise density at 60 GHz from .noise at the bias
point and A the model's carrier amplitude at lo_out. The input is taken as -90 dBc/Hz to
100 kHz and -20 dB a decade beyond, an assumed PLL. ngspice has no periodic noise analysis,
and the class-C pairs' noise under drive, which .noise at the bias point does not see, is not
in the floor.

### Agreement

err_db, the model less the transistors at 0 dBm, absolute, and err_unfitted_db, the same at
+1.5 dBm, a level the fit does not use (rows model_agree and model_agree_unfitted, limit 1.5 dB
each), from `signoff run signoff/mapquad.toml` of commit 6eab8ff on the extracted cells (model /
chain on transistors at 0 dBm in brackets, dBm):

| mode | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| high-output, 0 dBm | 0.24 (-2.19 / -2.43) | 0.18 (-3.97 / -4.15) | 0.38 (-7.94 / -8.32) | 0.13 (1.35 / 1.22) | 0.28 (-1.18 / -1.46) |
| high-output, +1.5 dBm | 0.23 | 0.19 | 0.15 | 0.24 | 0.26 |
| low-power, 0 dBm | 0.44 (-9.70 / -10.14) | 0.40 (-10.56 / -10.95) | 0.70 (-14.23 / -14.93) | 0.26 (-7.17 / -7.43) | 0.50 (-9.70 / -10.20) |
| low-power, +1.5 dBm | 0.18 | 0.25 | 0.24 | 0.15 | 0.13 |

The model reads high at 0 dBm in every case, most in low-power (0.26 to 0.70 dB); which stage's
fit carries the difference is not isolated. With the networks from ngspice (design review
A7) and the circuit of this revision, model_agree's worst case is 0.704 dB at ss_hot in
low-power against 0.742 dB before (clean-clone CI of f0a001c), 0.038 dB apart; the circuit
changed between the two runs (reference at 20 uA, the bias generator and the buffer's mode
switch), so the move is not the networks' alone.

Fitted conduction angles at +3 dBm (doubler one / doubler two, degrees), same run: tt 111.6 /
120.6 in high-output and 100.6 / 113.6 in low-power; ss_cold 110.4 / 119.7 and 98.9 / 111.9;
ss_hot 117.3 / 145.2 and 107.5 / 140.3; ff_cold 110.0 / 101.4 and 95.3 / 96.1; ff_hot 113.1 /
119.1 and 102.0 / 114.9. The design holds 120 degrees at typical in the middle of the input
range; the row model_conduction2 (110 to 130 degrees) holds doubler two there, at typical only,
since the corners move it by design.

CPU a run, same run: networks under 0.3 s, blocks 29 to 41 s, chain 38 to 52 s (two levels),
noise under 1 s; 68 to 92 s a run, twelve runs with the two at imb = 1.

### The planted fault on a model figure

The fault doubler_two_on_vb1 (a patch to the top cell, listed in signoff/mapquad.toml) feeds
doubler two's centre tap from vb1 instead of vb2, about 75 mV lower at typical (bias bench at
tt: vb1 0.910 V, vb2 0.985 V). Doubler two's self-bias takes up most of it: its base-emitter DC
falls by only 15 to 30 mV and its current by about a quarter, and the output by 1.7 dB in
high-output and 1.9 dB in low-power at typical, which no row of the specification catches.
The row model_conduction2 holds doubler two's fitted conduction angle at +3 dBm within 110 to
130 degrees at typical; with the patch on a copy (`signoff sim signoff/mapquad.toml model
--corner tt -j 2`, commit f0deac9) it read 114.2 degrees in high-output and 107.1 in low-power,
and the row was missed. Without the patch the same run gives the figures under Agreement.

### Failures on the way

- The first run at typical in low-power did not finish in 3 minutes. Cause: the spur
  statistics rebuilt every network at every draw, and scikit-rf converted S to Z 3400 times a
  level. Fix: each network is kept by cell and frequency; statistics at 0 and +6 dBm only, the
  sweep with the balun imbalance alone. The Python part takes about 1.5 s.
- With the self-bias taken as a line of vbe against the pair's DC current, the planted fault
  below made the bench fail with a math domain error in high-output. Cause: doubler two's
  current fell at +6 dBm (1.53, 1.62 and 1.33 mA at 0, +3 and +6 dBm) while vbe kept falling, so
  the line came out with a negative resistance and the solved bias left the pair off. Fix:
  vbe as a line in the drive amplitude, which both the design and the fault obey, and a model
  that gives no output fails with that message.
- The fixed collector load read doubler one 0.5 dB high at +6 dBm. Cause: its collector swing
  saturates (the 30 GHz tone at c1 rose only from 0.318 to 0.323 V between +3 and +6 dBm at tt).
  Fix: a swing limit Vlim on each collector, fitted with Rt.
- The balun imbalance of the passives (imb = 1) came out at 0.02 dB and 0.2 degrees in the
  model. Cause: dk and dl are sized for 0.5 dB and 5 degrees with 100 ohm on each half, and the
  model's secondaries are open. Fix then: the model set the halves 0.5 dB and 5 degrees apart
  itself. Since the third review (A7) it takes the imb = 1 networks from ngspice instead, so the
  imbalance at the bases is the circuit's.
- With levels held 2.5 ns and a 6 ns chain, ss_cold in low-power moved 0.104 dB across its
  +6 dBm window and ff_cold in high-output 1.79 % in supply current at 0 dBm; with 3 ns and 6 ns,
  1.01 % (blocks) and 1.03 % (chain). Cause: after each drive step the buffer's DC current rings
  with a period of about 5 ns and settles in about 8 ns (low-power at ff_cold: 2.76, 3.59, 3.33
  and 3.73 mA at 0.5, 2, 3.5 and 6 ns), through the bias generator's vbb loop, while the
  doublers settle within 1 ns. The 6 ns chain at ff_cold read 1.244 dBm against 1.129 dBm
  settled, 0.035 dB high at 8 ns and 0.004 dB at 10 ns. Fix: a 10 ns chain, and 4 ns a level. At
  4 ns the first level at ff_cold in low-power still moved 0.144 dB, so the block windows are
  held to 0.2 dB and 2 % (twice the chain's bound): the fit takes each level as it stands, and
  the settled chain is the check on what that costs. Since the bias revision the buffer settles
  within 2.4 ns of a drive step (row settle_drive); the holds were kept.

Open points:
- The model's spurs with the baluns' imbalance come from the imb = 1 networks: at typical at
  0 dBm its worst spur reads 23.91 dBc in high-output and 25.02 dBc in low-power, 1.91 and
  1.86 dB from the chain's with imb = 1 (row model_spur_agree, limit 3 dB; signoff run of commit
  6eab8ff). Before, with 0.5 dB and 5 degrees set at the bases, it read 17 dBc against the
  transistors' 24.1. The interstage's loaded primary peaks near 45 GHz (223 ohm against 136 ohm
  at 30 GHz, by the passive network), so doubler one's uncancelled 45 GHz reaches doubler two's
  bases and mixes there with the 30 GHz drive; balance, not filtering, holds that line.
- Phase noise is an estimate (above); the floor reads -148 to -155 dBc/Hz over the corners.
- The transistors' imbalance is not the model's. In the chain at tt, high-output, 0 dBm, with
  imb = 1 (scratch copy of a signoff run's deck, reduced netlist, 6 ns record, the halves' tones
  from 4 to 6 ns), doubler one's bases stand 0.27 dB and 0.3 degrees apart at 15 GHz and doubler
  two's 1.27 dB and 3.0 degrees at 30 GHz; with imb = 0, 0.01 dB and 0.04 degrees. The passives'
  dk and dl give 0.5 dB and 5 degrees with 100 ohm on each half, a component's definition; in
  the circuit the tuned, lightly damped secondary and the bases hold the input balun's halves
  together. Trying other ways to unbalance the input balun in the same scratch deck: doubling
  dl gave 0.5 degrees, 20 fF from the primary to one half alone 0.02 degrees, 100 fF from one half to
  the centre tap 1.8 degrees with 1.1 dB of amplitude, so 5 degrees at the bases would take
  elements far outside any balun's asymmetry. The row spur_mismatch is therefore run with the
  baluns unbalanced by the component's definition, and the model now takes the same networks,
  so it sees the imbalance that the circuit sees.
- Doubler one conducts 100.6 degrees in low-power and 111.6 in high-output at +3 dBm at typical,
  short of the 120 that the architecture's revision keeps there; no row holds it.
