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
  replica): a different handful of corners, modes and mismatch draws for each set of solver
  options. Cause: the buffer replica loop and the HBT self-heating networks make the operating
  point ill-conditioned. Fix: a nodeset on the replica loop's nodes with rshunt = 1e8 and
  gmin = 1e-9 in the RF decks, and rshunt = 1e11, gmin = 1e-10 with a nodeset in the starting
  mode in the bias bench. Each set was chosen by solving the operating point of every run of
  the sign-off set (73 RF runs and the 10 bias runs) and keeping the set under which all
  converged; both shunts are under 10 nA per volt.
- Open: started from a supply ramp with no operating point, the bias block bench settles at
  6.8 mA instead of 8.2 mA in high-output at typical after 150 ns, and started from the
  nodeset values held as initial conditions it settles at 8.6 mA. The bias generator either has
  more than one stable state or a time constant well beyond 100 ns; this must be found before
  layout. The chain shows it too: at ss_hot in low-power the output was -17.2 dBm with one set
  of solver options and -28.6 dBm with the set now in the decks, the rest of the run unchanged.
- Chain transient went from 30 s to 145 s of CPU once the bias generator was on transistors.
  Cause: 38 PSP MOS devices evaluated at every 0.5 ps step. Fix: KLU as the solver (20 %). A
  leaner bias generator (14 MOS, one loop) brought the chain to 81 s at typical and settled a
  mode change in 3 to 10 ns, but it is not in this release; the chain stays over its 45 s budget.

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
- The retune costs 1 to 2 dB of output (low-power -7.9 dBm at tt, -17.8 dBm at ss_hot, against
  the specification's -18 dBm), mostly through the tank damping and the output match.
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

## Bias generator

The 20 uA reference is sunk by a self-cascode NMOS pair and copied by self-cascode NMOS and PMOS
mirrors into three replica loops: the buffer base (vbb) and the two doubler bases (vb1, vb2).
Each loop holds its npn13G2 replica at a fixed collector current (93 uA for the buffer, 70 uA
for the doublers) and drives its line through a PMOS output stage, so base current drawn from
the line does not reach the replica. The buffer replica is the buffer scaled by 1/91: rsil
emitter, base resistor scaled with the 650 ohm feed. Mode switches act on the replica's emitter
and base resistors only; the reference node moves by under 1 uV between modes.

At typical the buffer needs vbb = 0.98 V for 8 mA (1.03 V at ss_cold), not 0.88 V.

- Diode replica fed straight from a PMOS mirror: buffer current -20 % at ss_hot and +14 % at
  ff_cold in high-output. Cause: the buffer's beta is 220 to 1900 at 8 mA, so up to 36 uA of
  base current came out of a 100 to 200 uA replica; at ss_cold vbb sits 0.11 V below vcc and
  the PMOS source leaves saturation. Fix: replica inside a loop with a PMOS output stage.
- Loop oscillated, phase margin -20 degrees. Cause: the replica base pole and the output pole
  sat near crossover with a 40 fF Miller cap. Fix: 4:1 sense mirror, Miller cap with an 8 to
  12 kohm zero resistor, small cap across the replica base resistor.
- Latch at ff_hot in high-output, 24 mA in the buffer. Cause: the sense diode held the replica
  collector at 0.28 V; the saturated replica could not pull its current, and the loop drove vbb
  up. Fix: long narrow sense devices hold the node at 0.6 to 0.8 V.
- Buffer current -9 % at ss_cold. Cause: plain mirrors moved 3 to 5 % with drain voltage,
  which follows vcc and process. Fix: self-cascode mirrors, under 1 % over the corners.
- Mode change took 80 ns. Cause: one replica per mode; the newly enabled replica built its base
  drop through 160 kohm, and the Miller cap slewed on a 3 uA pull-up. Fix: one replica with
  switched emitter and base trims, 47 uA standing sense current, and a second Miller cap
  switched in for low-power only. The base trim and Miller switches are PMOS: their nodes sit
  near 0.9 V, where an NMOS has no gate drive.
- Doubler loops unstable with no load, margin 0 degrees at ss_hot. Cause: output stage at 13 uA.
  Fix: 25 kohm load resistor keeps it near 30 uA.

Open: a mode change settles to 2 % of the buffer current in 9 to 31 ns; high-output to
low-power at ss_hot is the slow case, still 11 % high 20 ns after the toggle. Supply current is
0.51 to 0.58 mA.

The doubler lines were later retuned for the RF chain: vb1 0.85 V in high-output and 0.75 V in
low-power, vb2 0.95 V and 0.80 V, at typical with no load. The emitter trims of the two doubler
replicas carry the whole change; the mode step is their switched part.

## Tools

- xschem loaded the wrong kit and dropped every kit symbol. Cause: the machine's environment
  names another kit in PDK. Fix: the Makefile sets PDK to ihp-sg13g2 itself.
- ngspice treats a node called gnd as global ground, also where it is a subcircuit port, so the
  leaf cells' gnd pins are always node 0. A separate ground return would need another pin name.
- The sign-off check found no use of pin_dbm in the RF decks. Cause: it reads the deck's
  expressions word by word, and a space inside pwr(10, pin_dbm/10) split the expression.
  Fix: no spaces inside parameter expressions.
