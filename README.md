# Mapquad

Mapquad is an x4 LO multiplier for a 60 GHz radar sensor on IHP SG13G2. It takes the PLL's
15 GHz tone and drives 57 to 64 GHz into the chip's 50 ohm LO line. Two push-push npn13G2
doublers, biased a little below class B (about 120 degrees of conduction), are joined by passive
baluns with no interstage amplifier, and a class-A buffer drives the output. A mode pin selects
high-output (ranging) or low-power (presence sensing). It runs from 1.14 to 1.26 V and -40 to
85 C, with 0 to +6 dBm at its input.

```
          15 GHz          15 GHz diff      30 GHz          30 GHz diff      60 GHz         60 GHz
 rfin ──► input balun ──► doubler one ───► interstage ───► doubler two ───► buffer ──────► match ──► lo_out
 50 ohm   tuned both      push-push pair,  balun, double   push-push pair   common         series C
          windings        degenerated,     tuned, both     on a damped      emitter,       shunt L
                          self-bias        windings damped shunt tank       inductive load
              ▲ vb1 (centre tap)   ▲ mode      ▲ vb2 (centre tap)  ▲ mode      ▲ vbb
 iref ──► ┌───┴────────────────────────────────────┴──────────────────────────────┴───────┐
 mode ──► │ bias generator: NMOS reference diode, one npn13G2 replica loop for vbb,       │
          │ Vbe multipliers for vb1 and vb2; the mode trims the replica and, in each      │
          │ doubler, switches the self-bias resistor; one inverter for mode_b             │
          └───────────────────────────────────────────────────────────────────────────────┘
```

## Ports

| port | kind | level |
|---|---|---|
| vcc, gnd | supply | 1.14 to 1.26 V |
| rfin | RF in | 14.25 to 16 GHz, 0 to +6 dBm available from 50 ohm; DC-blocked inside |
| lo_out | RF out | 57 to 64 GHz into 50 ohm; DC-blocked inside |
| mode | CMOS in | 0 = low-power, 1 = high-output, full swing |
| iref | bias in | 20 uA sourced into the pin; the pin sits near 0.55 V |

## Results

Every figure below comes from the sign-off run of commit a87c2ae on a clean clone (`.ci/run`,
which ended SIGNOFF OPEN: every failing item is in `signoff/pending`), with all four leaf cells
drawn and simulated extracted (wiring capacitance only) and the passive networks of the top
cell as SPICE; the commits after it change documents and the datasheet. The worst value is taken over the
five corners (tt; ss at 1.14 V, -40 and 85 C; ff at 1.26 V, -40 and 85 C), both modes and 0 and
+6 dBm in, as each row sets them.

| row | limit | value (worst) | where | from | status |
|---|---|---|---|---|---|
| function_tt | at least 59.5, at most 60.5 GHz | 60.00 GHz | tt mode=0 pin_dbm=0 | extracted | met |
| function | at least 59.5, at most 60.5 GHz | 60.00 GHz | ff_cold mode=0 pin_dbm=0 | extracted | met |
| pout_ho | at least -12 dBm | -8.38 dBm | ss_hot mode=1 pin_dbm=0 | extracted | met |
| pout_lp | at least -18 dBm | -14.69 dBm | ss_hot mode=0 pin_dbm=0 | extracted | met |
| pout_ho_stretch | at least -8 dBm | -2.52 dBm | tt mode=1 pin_dbm=0 | extracted | met (stretch) |
| pdc_ho | at most 24 mW | 16.33 mW | tt mode=1 pin_dbm=6 | extracted | met |
| pdc_lp | at most 12 mW | 8.41 mW | tt mode=0 pin_dbm=6 | extracted | met |
| flat_ho | at most 3 dB | 2.224 dB | ss_hot mode=1 pin_dbm=0 | extracted | met |
| flat_lp | at most 3 dB | 2.381 dB | ff_cold mode=0 pin_dbm=0 | extracted | met |
| spur15 | at least 25 dBc | 71.5 dBc | ss_cold mode=1 pin_dbm=6 | extracted | met |
| spur30 | at least 25 dBc | 38.7 dBc | ff_cold mode=0 pin_dbm=0 | extracted | met |
| spur45 | at least 25 dBc | 52.1 dBc | ss_hot mode=1 pin_dbm=6 | extracted | met |
| spur75 | at least 25 dBc | 52.1 dBc | ff_cold mode=0 pin_dbm=6 | extracted | met |
| spur_mismatch | at least 20 dBc | 24.1 dBc | tt imb=1 mode=0 pin_dbm=0 sample 18 | extracted | met |
| settle_to_ho | at most 20 ns | 5.79 ns | tt | extracted | met |
| settle_to_lp | at most 20 ns | 3.00 ns | tt | extracted | met |
| vce_peak | at most 1.5 V | 1.344 V | ff_cold mode=1 pin_dbm=6 | extracted | met |
| stable | at most -60 dBm | -160.8 dBm | ss_cold mode=1 | extracted | met |
| loop_pm | at least 45 deg | 55.7 deg | ff_cold mode=0 | extracted | met |
| start_ibuf | at most 2 % | 0.0001 % | ff_hot mode=1 | extracted | met |
| start_vb | at most 5 mV | 0.0003 mV | ss_cold mode=1 | extracted | met |
| model_agree | at most 1.5 dB | 0.74 dB | ss_hot mode=0 | model against extracted | met |
| bias_ibuf_ho | at least 7.2, at most 8.8 mA | 8.545 mA (7.476 least) | ff_hot mode=1 | extracted | met |
| bias_ibuf_lp | at least 2.25, at most 2.75 mA | 2.590 mA (2.462 least) | ff_cold mode=0 | extracted | met |
| bias_iref_shift | at most 2 mV | 0.00005 mV | ff_cold mode=0 | extracted | met |
| bias_headroom | at least 0.25 V | 0.506 V | ss_hot mode=0 | extracted | met |
| spur_nonharmonic | at least 25 dBc | 61.5 dBc | ss_hot mode=0 pin_dbm=6 | extracted | met |
| vce_band | at most 1.5 V | 1.342 V | ff_cold mode=1 pin_dbm=6 | extracted | met |
| stage_vce | at most 1.5 V | 1.342 V | ff_cold mode=1 pin_dbm=6 | extracted | met |
| model_conduction2 | at least 110, at most 130 deg | 114.1 deg (120.5 in high-output) | tt mode=0 | model fitted to extracted | met |
| pout_ho_mismatch | at least -12 dBm | -2.93 dBm | tt imb=1 mode=1 pin_dbm=0 sample 3 | extracted | met |
| pout_lp_mismatch | at least -18 dBm | -10.40 dBm | tt imb=1 mode=0 pin_dbm=0 sample 3 | extracted | met |
| pdc_ho_mismatch | at most 24 mW | 16.57 mW | tt imb=1 mode=1 pin_dbm=0 sample 8 | extracted | met |
| pdc_lp_mismatch | at most 12 mW | 7.90 mW | tt imb=1 mode=0 pin_dbm=0 sample 8 | extracted | met |
| pout_ho_rsplit | at least -12 dBm | -3.87 dBm | tt mode=1 pin_dbm=0 rsplit=-1 | extracted | met |
| pout_lp_rsplit | at least -18 dBm | -11.65 dBm | tt mode=0 pin_dbm=0 rsplit=-1 | extracted | met |
| pdc_ho_rsplit | at most 24 mW | 17.17 mW | tt mode=1 pin_dbm=0 rsplit=1 | extracted | met |
| pdc_lp_rsplit | at most 12 mW | 8.27 mW | tt mode=0 pin_dbm=0 rsplit=1 | extracted | met |
| spur_rsplit | at least 25 dBc | 42.7 dBc | tt mode=0 pin_dbm=0 rsplit=-1 | extracted | met |
| flat_ho_inductance_high | at most 3 dB | 3.091 dB | ss_hot lscale=1.05 mode=1 pin_dbm=0 | extracted | unmet, pending |
| sat_margin | at least 0 V | -0.418 V (-0.305 in low-power) | ss_cold mode=1 pin_dbm=0 | extracted | unmet, pending |
| bias_pmos_headroom | at least 0.2 V | 0.116 V (0.117 in low-power) | ss_cold mode=1 | extracted | unmet, pending |

The doublers' Vce is read from each pair's collector to its common emitter node, an upper bound
of every unit's Vce (design notes, "The core with drawn cells").

At typical, with 0 dBm in, the output is -2.5 dBm in high-output and -9.9 dBm in low-power
(the plan's targets are -3 and -10 dBm), for 15.5 and 7.3 mW (16.3 and 8.4 mW with +6 dBm in).
From tt to ss_hot the output falls 5.9 dB in high-output, against the plan's 5 dB, and 4.8 dB in
low-power; the HBT corner alone accounts for about 3 dB.

Against the margins that the design keeps (2 dB on output power, 3 dB on spurs, 0.5 dB on
flatness, 1 mW on DC power, 50 mV on Vce), every row holds: the least are pout_lp 3.3 dB,
spur_mismatch 4.1 dB, flat_lp 0.62 dB and flat_ho 0.78 dB.

Open items, each in `signoff/pending` with its figure. Three rows are measured, unmet and
named by their rows as out of reach, each with its attempts recorded under `doc/attempts/`:
flatness in high-output at ss_hot with every inductance 5 % high (`flat_ho_inductance_high`, a
crossing run once outside CI and kept as a row, four attempts); the architecture's saturation
check at ss_cold, 1.14 V and 0 dBm (`sat_margin`, three attempts; under drive the bases peak
near 1.33 V, which a collector at 1.14 V less its 30 GHz swing cannot clear by 0.3 V); and the
bias generator's PMOS headroom at ss_cold (`bias_pmos_headroom`, three attempts; vbb is at least
the buffer's base-emitter voltage at -40 C). No locked row is missed at ss_cold. As the
project's own row, the 5.85 dB fall of high-output from tt to ss_hot against the revision's
budget of 5 dB (`corner-spread-ho`, five attempts under `doc/attempts/corner-spread-ho/`): only
doubler current that rises with temperature closes it (4.83 dB emulated), which would take a
PTAT core in the bias generator, not built. And the CI's CPU budget (`ci-cpu`, below).

Of the design review's last round (V1 to V7), the four points that had no figure are now
measured or covered: V1 and V4 by the two rows above, V5 by the chain with rsil and rppd 3 sigma apart (bench `rsplit`, five rows), and V6 by the
chain's output and DC power over the mismatch samples (the buffer's current spreads 7.8 % a
sigma in low-power over 20 samples of the bias bench, and the output over 0.9 dB). See
`doc/design_review.rst`.

The harmonic model agrees with the transistors within 0.16 to 0.74 dB over the five corners and
both modes (model_agree, limit 1.5 dB); it reads high in every case. Three planted faults are
run by the sign-off: the buffer replica's low-power emitter resistor drawn ten times too long
(in the bias generator's schematic and layout script), caught by pdc_ho (26.7 mW against 24);
doubler two's centre tap fed from vb1 instead of vb2, caught by the model's fitted conduction
angle of doubler two (model_conduction2: 107.1 degrees in low-power against at least 110); and
the buffer's emitter via stack missing its TopVia1 row, caught by LVS in `signoff/mq_buf.toml`.

The row spur_mismatch unbalances the baluns as the locked limits and the architecture define
`imb`, a component's imbalance: 0.5 dB and 5 degrees with 100 ohm on each half. In the circuit (chain at tt, high-output, 0 dBm) that reads 0.27 dB
and 0.3 degrees at doubler one's bases and 1.27 dB and 3.0 degrees at doubler two's; the model,
which sets 0.5 dB and 5 degrees at the bases, reads the odd spurs lower (spur75 at 17 dBc at
typical against 24.1 dBc, the least over the transistors' mismatch samples). The design notes
("Model") give the measurement.

CPU time of that sign-off run, one ngspice thread a run, 8 runs at a time on 8 cores (wall time
of each run from its files' times; the model bench from the CPU time of its decks, which it
prints):

| bench | runs | median s | longest s | total CPU min |
|---|---|---|---|---|
| band | 21 | 89 | 110 | 31.7 |
| bias | 10 | 9 | 9 | 1.4 |
| chain | 60 | 106 | 125 | 105.5 |
| loop | 10 | 3 | 3 | 0.5 |
| model | 10 | 96 | 109 | 16.3 |
| quiet | 10 | 56 | 67 | 9.2 |
| rsplit | 4 | 86 | 90 | 5.7 |
| settle | 1 | 258 | 258 | 4.3 |
| stages | 12 | 52 | 57 | 10.2 |
| fault doubler_two_on_vb1 (model) | 2 | 84 | 92 | 2.8 |
| fault replica_emitter_long (chain) | 2 | 101 | 103 | 3.4 |

The whole `.ci/run` of a87c2ae took 29.7 minutes of wall time and 204 CPU-minutes (user and
system time of all its processes), over the architecture's budget of 200; the same clean clone
run on 2 cores (`taskset -c 6,7`, signoff then runs two at a time) took 106.5 minutes of wall
time, within CI's 120, and 209 CPU-minutes. The clean-clone run of 0d68d2f, with 9 CPU-minutes
less work (no bench rsplit, no stage runs at ss_cold), took 151 CPU-minutes on the same machine
earlier the same day: the model bench's own CPU time rose 18 % between the two runs for the same
decks, so the machine's speed moves the total by about a third. The budget is listed in
`signoff/pending` (`ci-cpu`), with the steps that brought it from 340 to about 180 CPU-minutes
under `doc/attempts/ci-cpu/`. The core's rows simulate the extracted netlists reduced as a PEX
netlister reduces them (`make reduced`): parallel copies of a device merged into one with m, and
the pairs' tied-off dummies, which stay drawn, dropped. Both are exact (the same chain at tt
gives the same -2.523269 dBm either way). The chain is over the plan's 60 s a run; its time is
device evaluation (design notes, "The core with drawn cells"), and the time step stays at
0.5 ps because a longer one moves the figures.

## Getting started

On a fresh machine with the EDA tools of this project's image (ngspice 45, xschem, Magic,
KLayout, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`), two commands do everything,
set-up included:

| command | what it does |
|---|---|
| `make sim` | builds the Python environment and the netlists, runs the chain at the typical corner in both modes at 0 and +6 dBm, prints output power, spurs, DC power and peak Vce, and writes the output spectrum to `build/sim/spectrum_tt.png` |
| `make test` | builds the same, then runs the tests (pytest): the harmonic measurement, the bench post-processing with its settled-window and operating-point checks, the loop-gain phase margin, the harmonic model and its fits, the netlists, the passive models, the Vce coverage of the benches and the crossings report |

`make layout` runs each cell's Magic Tcl script in `layout/` into `build/layout/CELL.gds` (and
adds the EXTBlock layer that Magic leaves out over each rppd); `make pictures` renders the
layout pictures in `doc/` from those GDS files. `make signoff` runs `signoff run` whole on each
configuration in `signoff/`: `mapquad.toml` (kind models, every row of the specification on the
whole circuit) and one kind-analog configuration for each drawn cell. CI (`.ci/run`) runs
`make test`, then `make signoff`, then prints `signoff/pending`. `make datasheet` rewrites the
datasheet's tables and plots from a sign-off run (`RUN`, default
`build/signoff/mapquad`, with `COMMIT` and `COMMAND` naming what made it; `WITHOUT_MODEL=1`
until the model bench runs).

`signoff` is the project's sign-off tool and is needed to run the benches at the corners. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the pending list, which is the state of this release: see below.

The Python packages are numpy, scipy, scikit-rf, matplotlib and pytest, from PyPI
(`requirements.txt`), installed into `build/venv`.

## Design

Mapquad has no logic beyond the mode inverter inside the bias generator (two transistors in
its schematic), so it has no RTL, no Icarus test and no OpenROAD flow.

| block | contents |
|---|---|
| `mq_bias` | 20 uA reference sunk by an NMOS diode and copied once into one replica loop: an npn13G2 scaled about 1/70 from the buffer, held at five times the reference, drives vbb through a PMOS output stage, so the buffer's base current never reaches the replica; the mode switches the replica's emitter and base resistors, and a 55 fF MIM across the base resistor keeps the loop's phase margin with the drawn wiring. vb1 and vb2 are Vbe multipliers on their own npn13G2, rsil over rppd, so they fall only 0.5 to 0.7 mV/K, each fed by a PMOS copy of the replica's sense current. 12 sg13_lv devices in the schematic (the mirror copies drawn as unit devices), 0.48 to 0.58 mA |
| `mq_dbl1`, `mq_dbl2` | push-push pairs, four separate npn13G2 (Nx = 1) on each side, each unit with its own rsil emitter resistor (50 and 30 ohm) into a joined self-bias node on rppd bypassed by 0.6 pF; the mode switches a second rppd in parallel (170 / 250 ohm and 128 / 210 ohm in high-output / low-power) |
| `mq_buf` | common-emitter npn13G2 (Nx = 6), 150 fF input coupling, 650 ohm base feed, 9.2 ohm emitter rsil (8 um wide) bypassed by 0.94 pF |
| top cell (`spice/mapquad.sp`) | the four leaf cells, the input network, interstage, tank and output network, collector feeds, decoupling and estimated wire loads |
| passives (`spice/passives.sp`) | coupled-inductor models of the baluns and the 60 GHz windings, each winding with Q = 12 at its centre (15.1, 30.2 and 60.4 GHz); `imb = 1` puts 0.5 dB and 5 degrees on both baluns; `lscale` scales every inductance (default 1) |

Each pair's conduction is set in volts: the per-unit emitter resistors drop 40 to 60 mV at a
unit's peak current in high-output, and the self-bias node sits near 0.3 V in both modes,
because the mode acts on the self-bias resistor and not on the base lines. Each collector
winding is fed from vcc at its cold end through an rppd decoupled in 15 to 30 ps, so its DC
level follows the drive and the peak collector-emitter voltage stays under 1.5 V when the input
switches on. The input balun is centred near 15.2 GHz with a loaded Q near 1; the interstage is
double tuned (primary and secondary damped and staggered, k = 0.37); the 60 GHz tank (116 pH) is
damped by 600 ohm and the output match is staggered against it. The design review lists the faults
found in the plan and in the revision and what covers each, and the design notes record each
failure met on the way; both are in `doc/`.

## Layout

Each leaf cell is drawn by one Magic Tcl script (`layout/CELL.tcl`) that places and wires its
own devices (the two pairs give their sizes to one common body, `layout/common/pair.tcl`); the npn13G2 are the kit's cells, the resistors, capacitors and MOS devices Magic's
IHP generators. Each has a configuration of kind analog (`signoff/CELL.toml`) with the five
corners and one row on the block alone, from its own short bench, held on the extracted netlist
(wiring capacitance only). Areas and wiring below are from the same clean-clone run of a87c2ae,
where each configuration ended SIGNOFF PASS; the four cells add up to 23449 um2.

| cell | area | wiring | row on the block | picture |
|---|---|---|---|---|
| `mq_dbl1` | 3566 um2 | 79 fF | supply current at 0 dBm in each mode | `doc/mq_dbl1_layout.png` |
| `mq_dbl2` | 3303 um2 | 73 fF | supply current at 0 dBm in each mode | `doc/mq_dbl2_layout.png` |
| `mq_buf` | 2123 um2 | 60 fF | buffer current against its target in each mode | `doc/mq_buf_layout.png` |
| `mq_bias` | 14457 um2 | 599 fF | buffer current in high-output | `doc/mq_bias_layout.png` |

Each pair is common-centroid: two rows of six npn13G2, bp bn bn bp over bn bp bp bn with a
dummy at each end, every device in one orientation with identical stubs, the rows' buses joined
once at the centre. The buffer's Nx = 6 device is six kit cells in parallel. A planted layout
fault (the buffer's emitter via stack with its TopVia1 row left out) is run by its
configuration and caught by LVS. The core configuration (`signoff/mapquad.toml`) simulates all
four cells extracted, with their estimated wire loads in the top cell at 0; the design notes
("The core with drawn cells") give what that moved and how the networks were retuned.

## Benches

Plain ngspice decks in `benches/`; the post-processing is the `mapquad` package
(`python3 -m mapquad.post BENCH`).

| bench | what it does | figures |
|---|---|---|
| chain | the top cell between a 50 ohm source and a 50 ohm load; input off until 0.2 ns, ramped on in 100 ps; mode switched into its final state at 0.3 ns; window the last 30 input periods, from 20.3 ns | fout_ghz, pout_dbm, spur15/30/45/75_dbc, spur_dbc, spurnh_dbc, pdc_mw, vce_max_v (whole record, every npn13G2) |
| band | eight inputs from 14.25 to 16 GHz in one 20 ns record, final mode from the start, input on at 0.2 ns; the first input held 6 ns, each later one 2 ns, the input's phase continuous across each step; a window of 15 input periods at the end of each step | flat_db, pout_dbm_0 to _7, vce_max_v |
| quiet | a 1 ns burst at 0 dBm, then silence | osc_dbm (last 5 ns of 25 ns) |
| settle | 0 dBm; mode to high-output at 5 ns, back at 35 ns | settle_ho_ns, settle_lp_ns |
| rsplit | the chain deck, included whole, with the rsil and rppd sheet resistances set 3 sigma apart about typical (`rsplit` = 1: rsil high and rppd low; -1 the other way), which the kit's corners move together | as chain |
| stages | the core with a metered supply for each stage | each stage's DC current, peak Vce, tone levels and conversion gain; each pair's saturation margin (collector least less its bases' peak less 0.3 V), sat_dbl1_v, sat_dbl2_v, sat_min_v |
| bias | the bias generator loaded by the buffer and the doubler bias feeds: operating point in both modes, a mode toggle, and a start from a 100 ns supply ramp with no initial solution | ibuf_ma, vb1_v, vb2_v, vbb_v, iref_shift_mv, iref_headroom_v, pmos_headroom_v (supply less the highest of vb1, vb2 and vbb), settle_ns, start_ibuf_err_pct, start_vb_err_mv |
| loop | command bench (`python3 -m mapquad.loop`): a copy of the bias generator's netlist with each of its three loops opened at one pin on a labelled net, Middlebrook's double injection (current and voltage) in .ac | pm_deg (the worst loop), each loop's margin and crossover |
| model | command bench (`python3 -m mapquad.model bench`) over the four cells: the core stepped through 0, +3 and +6 dBm with each stage metered, the harmonic model fitted to it, a 10 ns chain at 0 dBm on transistors, and .noise at the bias point | err_db, each doubler's conduction angle at 0 and +3 dBm, gm1/gm2, tank losses, buffer gain and compression, CPU time of each deck; model.json |

The chain and band posts refuse a window whose 60 GHz tone moves by more than 0.1 dB, or whose
supply current moves by more than 1 %, between its two halves, and every post fails a run whose
simulator log shows a failed operating point. No deck carries a nodeset, an rshunt or a raised
gmin.

The model bench fits a truncated-cosine model of each doubler (conduction angle, gm, self-bias,
collector load and swing limit) and a gain-and-compression model of the buffer to block decks
that it writes from the corner's header and the cells' netlists, with the passive networks as
scikit-rf networks read from `spice/passives.sp` and `spice/mapquad.sp`. It predicts the 60 GHz
output at 0 dBm, compares it with a chain on transistors run in the same command, and writes the
curves that CI's two input levels cannot give: output and DC power from 0 to +6 dBm in 0.5 dB
steps, spurs with the balun imbalance and over 100 seeded draws of the pairs' units, and
output phase noise as the input's plus 12.04 dB over a floor from .noise, which is an estimate.
The design notes ("Model") give its equations, fits and agreement; it takes about 95 s of CPU a
run.

`make crossings` runs, once and outside CI, the bias, loop and stage benches at the slow corners
with 1.26 V and the fast corners with 1.14 V, and the band bench with the inductances 5 % low
and high at ss_hot and ff_cold; it writes `doc/crossings.md`.
