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

The 20 uA reference is sunk by a long NMOS diode (the pin sits near 0.57 V at typical) and
copied once, 1:1, into the drive node of a single replica loop. The replica is an npn13G2
(Nx = 1) scaled from the buffer by about 1/70: rsil emitter, rppd base resistor in place of
the 650 ohm feed, both switched with the mode. Its collector is loaded by a PMOS diode
(Msense), and a one-fifth copy of that diode (Mgain) is compared with the NMOS sink at the
drive node, so the loop holds the replica at five times the reference, about 117 uA at
typical, in both modes. The drive node sets the PMOS output stage on vbb, which also carries
the replica's base current, so the buffer's base current never reaches the replica. The
dominant pole is a Miller capacitor from vbb to the drive node with a zero resistor; a second
capacitor is switched in for low-power, where the replica's smaller emitter resistor raises
the loop gain by about 2.3.

The doubler base lines are Vbe multipliers fed from Msense's gate (four-fifths of the replica
current, about 95 uA each), so they follow an npn13G2 Vbe and present about 0.4 kohm to the
centre-tap feeds. Each line is Vbe(1 + Rtop/Rbottom), where Rtop is the rsil slope resistor,
the rppd level resistor and, in high-output only, the rppd step resistor.

| line | high-output level | low-power level | temperature slope |
|---|---|---|---|
| vbb | Rbase_step and Remit_step (added in high-output) | Rbase_low and Remit_low | set by the buffer scaling: rsil emitter |
| vb1 | Rvb1_step, 14.5 um | Rvb1_level, 3.24 um | Rvb1_slope (rsil) against Rvb1_level |
| vb2 | Rvb2_step, 21.5 um | Rvb2_level, 10.2 um | Rvb2_slope (rsil) against Rvb2_level |

Each mode's level is set by one length once the resistors below it are fixed. The slope is the
rsil share of Rtop: rsil rises 3100 ppm/K and rppd 170 ppm/K, so moving all of Rtop into rsil
flattens a line by about 0.0031 times its drop across Rtop per kelvin (0.4 and 0.7 mV/K for vb1
and vb2 in high-output, 0.1 and 0.3 mV/K in low-power), from about -1.4 mV/K with rppd alone.
Levels at typical with 5 uA drawn at each centre tap: vb1 0.850 and 0.752 V, vb2 0.949 and 0.801
V, vbb 0.979 and 0.862 V. 10 nA into any node of the cell moves no line by more than 0.5 mV (the
replica base in high-output), and each doubler line has 0.4 to 0.5 kohm output resistance at
typical. The cell has 14 sg13_lv devices and three npn13G2 and draws 0.33 to 0.39 mA. The loop
bench opens three loops, each at one pin on a labelled net: the replica loop at the gain stage's
drain (drive), where the local loop through the Miller capacitor also passes, and each
multiplier at its npn13G2's base (vb1_base, vb2_base). The worst margin is the replica loop's,
57.3 degrees at ff_cold in low-power; the multipliers keep 80 degrees or more.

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
- Loop bench read 425 degrees in low-power. Cause: the loop was opened at the output stage's
  gate, which left the local loop through the Miller capacitor closed, so the return ratio had a
  right-half-plane pole. Fix: the loop is opened at the gain stage's drain, on the drive net,
  where both loops pass.
- Phase margin 37 to 40 degrees at ff_cold, low-power first and then high-output. Cause: the
  low-power crossover is about 2.3 times the high-output one, and one capacitor served both.
  Fix: a 6.6 kohm zero resistor and a Miller capacitor switched in for low-power only; the
  worst margin is 57.3 degrees (ff_cold, low-power).
- Open: after a mode toggle the buffer current is inside 2 % of its final value in 5.5 to
  15.3 ns over the corners, not 10 ns everywhere; high-output at ss_hot has the lowest
  crossover (34 MHz).
- Open: over 20 mismatch samples at typical the high-output buffer current spans 7.48 to
  8.97 mA. Mirrors twice as long and as large did not narrow it, which points at the
  npn13G2's 10 % area spread on the replica and on the buffer (about 3 % of the current a
  sigma between them, by arithmetic).

## Tools

- xschem loaded the wrong kit and dropped every kit symbol. Cause: the machine's environment
  names another kit in PDK. Fix: the Makefile sets PDK to ihp-sg13g2 itself.
- ngspice treats a node called gnd as global ground, also where it is a subcircuit port, so the
  leaf cells' gnd pins are always node 0. A separate ground return would need another pin name.
- The sign-off check found no use of pin_dbm in the RF decks. Cause: it reads the deck's
  expressions word by word, and a space inside pwr(10, pin_dbm/10) split the expression.
  Fix: no spaces inside parameter expressions.
