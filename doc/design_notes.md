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
