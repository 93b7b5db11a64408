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

Every figure below comes from the sign-off run of commit 5b0f8c7 on a clean clone (`.ci/run`,
which ended SIGNOFF OPEN: every failing item is in `signoff/pending`), simulated from the
schematic: the xschem leaf cells with estimated wire loads in the top cell. The commits after
it change only documents. No cell is drawn yet, so no figure comes from an extracted layout,
although the specification states its output power, flatness and spur rows on the extracted
core. The worst value is taken over the five corners (tt; ss at 1.14 V, -40 and 85 C; ff at
1.26 V, -40 and 85 C), both modes and 0 and +6 dBm in, as each row sets them.

| row | limit | value (worst) | where | from | status |
|---|---|---|---|---|---|
| function_tt | at least 59.5, at most 60.5 GHz | 60.002 GHz | tt mode=0 pin_dbm=0 | schematic | met |
| function | at least 59.5, at most 60.5 GHz | 59.996 GHz | ff_cold mode=0 pin_dbm=6 | schematic | met |
| pout_ho | at least -12 dBm | -6.55 dBm | ss_hot mode=1 pin_dbm=0 | schematic | met |
| pout_lp | at least -18 dBm | -14.03 dBm | ss_hot mode=0 pin_dbm=0 | schematic | met |
| pout_ho_stretch | at least -8 dBm | -0.30 dBm | tt mode=1 pin_dbm=0 | schematic | met (stretch) |
| pdc_ho | at most 24 mW | 16.89 mW | tt mode=1 pin_dbm=6 | schematic | met |
| pdc_lp | at most 12 mW | 8.20 mW | tt mode=0 pin_dbm=6 | schematic | met |
| flat_ho | at most 3 dB | 2.764 dB | ss_hot mode=1 pin_dbm=0 | schematic | met |
| flat_lp | at most 3 dB | 2.134 dB | ff_hot mode=0 pin_dbm=0 | schematic | met |
| spur15 | at least 25 dBc | 78.9 dBc | ss_cold mode=1 pin_dbm=6 | schematic | met |
| spur30 | at least 25 dBc | 36.9 dBc | ff_cold mode=1 pin_dbm=6 | schematic | met |
| spur45 | at least 25 dBc | 80.3 dBc | ss_hot mode=1 pin_dbm=6 | schematic | met |
| spur75 | at least 25 dBc | 81.0 dBc | ss_cold mode=1 pin_dbm=6 | schematic | met |
| spur_mismatch | at least 20 dBc | 26.7 dBc | tt imb=1 mode=0 pin_dbm=0 sample 11 | schematic | met |
| settle_to_ho | at most 20 ns | 4.62 ns | tt | schematic | met |
| settle_to_lp | at most 20 ns | 1.97 ns | tt | schematic | met |
| vce_peak | at most 1.5 V | 1.385 V | ff_cold mode=0 pin_dbm=6 | schematic | met |
| stable | at most -60 dBm | -167.8 dBm | ff_cold mode=0 | schematic | met |
| loop_pm | at least 45 deg | 51.7 deg | ff_cold mode=1 | schematic | met |
| start_ibuf | at most 2 % | 0.0003 % | ff_cold mode=0 | schematic | met |
| start_vb | at most 5 mV | 0.0035 mV | ff_hot mode=0 | schematic | met |
| model_agree | at most 1.5 dB | not measured | | | pending |
| bias_ibuf_ho | at least 7.2, at most 8.8 mA | 8.545 mA (7.476 least) | ff_hot mode=1 | schematic | met |
| bias_ibuf_lp | at least 2.25, at most 2.75 mA | 2.590 mA (2.462 least) | ff_cold mode=0 | schematic | met |
| bias_iref_shift | at most 2 mV | 0.00005 mV | ff_cold mode=0 | schematic | met |
| bias_headroom | at least 0.25 V | 0.506 V | ss_hot mode=0 | schematic | met |
| spur_nonharmonic | at least 25 dBc | 60.6 dBc | ss_hot mode=0 pin_dbm=0 | schematic | met |
| vce_band | at most 1.5 V | 1.384 V | ff_cold mode=1 pin_dbm=6 | schematic | met |
| stage_vce | at most 1.5 V | 1.385 V | ff_cold mode=1 pin_dbm=6 | schematic | met |
| flat_ho_inductance_high | at most 3 dB | 3.171 dB | ss_hot lscale=1.05 mode=1 pin_dbm=0 | schematic | unmet, pending |

At typical, with 0 dBm in, the output is -0.3 dBm in high-output and -9.1 dBm in low-power,
for 15.9 and 7.2 mW (16.9 and 8.2 mW with +6 dBm in). From tt to ss_hot the output falls
6.3 dB in high-output and 4.9 dB in low-power; the HBT corner alone accounts for about 3 dB.

Open items, each in `signoff/pending` with its figure: flatness in high-output at ss_hot with
every inductance 5 % high (a crossing run once outside CI, kept as the project row
`flat_ho_inductance_high`); the harmonic model and its agreement row; the four layouts; and
the planted layout and model faults. Short of the margins that the cells should keep before
they are drawn: flat_ho keeps 0.24 dB at ss_hot (0.5 dB wanted), and the tt-to-worst move in
high-output is 6.3 dB (5 dB wanted); both are analysed in the design notes ("Margins before
drawing"). One planted circuit fault (the buffer replica's low-power emitter resistor drawn ten
times too long) is run by the sign-off and caught by the row pdc_ho.

CPU time of the sign-off run, one ngspice thread a run, 8 cores, nothing else running (wall
time of each run, from its deck's and its last output's file times):

| bench | runs | median s | longest s | total CPU min |
|---|---|---|---|---|
| band | 21 | 73 | 114 | 26.7 |
| bias | 10 | 8 | 9 | 1.3 |
| chain | 60 | 87 | 112 | 87.8 |
| loop | 10 | 2 | 2 | 0.3 |
| quiet | 10 | 56 | 61 | 9.3 |
| settle | 1 | 233 | 233 | 3.9 |
| stages | 10 | 52 | 58 | 8.4 |
| fault replica_emitter_long | 2 | 99 | 103 | 3.3 |

The whole `.ci/run` of 5b0f8c7 took 20 minutes of wall time and 137 CPU-minutes. A second
clean-clone run, of 0bbf09f, added the four drawn cells' configurations (each SIGNOFF PASS, 23
to 53 s of wall time) and gave the same figures; it took 26 minutes and 171 CPU-minutes, with
the chain at 107 s median a run (other work shared the machine during part of it). Both are
within the 200 CPU-minute budget, so CI fits its 120 minutes on 2 cores. The chain is over its
plan budget of 60 s a run: the 12-device bias generator took it down from 144 s, and the revised
doublers' 16 emitter resistors added to every step. The stage bench, which runs the whole core,
is over the 30 s of a block bench.

## Getting started

On a fresh machine with the EDA tools of this project's image (ngspice 45, xschem, Magic,
KLayout, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`), two commands do everything,
set-up included:

| command | what it does |
|---|---|
| `make sim` | builds the Python environment and the netlists, runs the chain at the typical corner in both modes at 0 and +6 dBm, prints output power, spurs, DC power and peak Vce, and writes the output spectrum to `build/sim/spectrum_tt.png` |
| `make test` | builds the same, then runs the tests (pytest): the harmonic measurement, the bench post-processing with its settled-window and operating-point checks, the loop-gain phase margin, the netlists, the passive models, the Vce coverage of the benches and the crossings report |

`make layout` runs each cell's Magic Tcl script in `layout/` into `build/layout/CELL.gds` (and
adds the EXTBlock layer that Magic leaves out over each rppd); `make pictures` renders the
layout pictures in `doc/` from those GDS files. `make signoff` runs `signoff run` whole on each
configuration in `signoff/`: `mapquad.toml` (kind models, every row of the specification on the
whole circuit) and one kind-analog configuration for each drawn cell. CI (`.ci/run`) runs
`make test`, then `make signoff`, then prints `signoff/pending`.

`signoff` is the project's sign-off tool and is needed to run the benches at the corners. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the pending list, which is the state of this release: see below.

The Python packages are numpy, scipy, scikit-rf, matplotlib and pytest, from PyPI
(`requirements.txt`), installed into `build/venv`.

## Design

| block | contents |
|---|---|
| `mq_bias` | 20 uA reference sunk by an NMOS diode and copied once into one replica loop: an npn13G2 scaled about 1/70 from the buffer, held at five times the reference, drives vbb through a PMOS output stage, so the buffer's base current never reaches the replica; the mode switches the replica's emitter and base resistors. vb1 and vb2 are Vbe multipliers on their own npn13G2, rsil over rppd, so they fall only 0.5 to 0.7 mV/K. 12 sg13_lv devices, 0.48 to 0.58 mA |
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
double tuned (primary and secondary damped and staggered, k = 0.37); the 60 GHz tank is damped
by 1.5 kohm and the output match is staggered against it. The design review lists the faults
found in the plan and in the revision and what covers each, and the design notes record each
failure met on the way; both are in `doc/`.

## Layout

Each leaf cell is drawn by one Magic Tcl script (`layout/CELL.tcl`) that places and wires its
own devices (the two pairs give their sizes to one common body, `layout/common/pair.tcl`); the npn13G2 are the kit's cells, the resistors, capacitors and MOS devices Magic's
IHP generators. Each has a configuration of kind analog (`signoff/CELL.toml`) with the five
corners and one row on the block alone, from its own short bench, held on the extracted netlist
(wiring capacitance only).

| cell | area | wiring | row on the block | picture |
|---|---|---|---|---|
| `mq_dbl1` | 3566 um2 | 79 fF | supply current at 0 dBm in each mode | `doc/mq_dbl1_layout.png` |
| `mq_dbl2` | 3303 um2 | 73 fF | supply current at 0 dBm in each mode | `doc/mq_dbl2_layout.png` |
| `mq_buf` | 2123 um2 | 60 fF | buffer current against its target in each mode | `doc/mq_buf_layout.png` |
| `mq_bias` | 15067 um2 | 602 fF | buffer current in high-output | `doc/mq_bias_layout.png` |

Each pair is common-centroid: two rows of six npn13G2, bp bn bn bp over bn bp bp bn with a
dummy at each end, every device in one orientation with identical stubs, the rows' buses joined
once at the centre. The buffer's Nx = 6 device is six kit cells in parallel. A planted layout
fault (the buffer's emitter via stack with its TopVia1 row left out) is run by its
configuration and caught by LVS. The core configuration still simulates the schematics of all
four cells: the design notes ("The core with drawn cells") give what switching each drawn cell
in did, and `signoff/pending` what each still lacks.

## Benches

Plain ngspice decks in `benches/`; the post-processing is the `mapquad` package
(`python3 -m mapquad.post BENCH`).

| bench | what it does | figures |
|---|---|---|
| chain | the top cell between a 50 ohm source and a 50 ohm load; input off until 0.2 ns, ramped on in 100 ps; mode switched into its final state at 1 ns; window the last 30 input periods, from 21 ns | fout_ghz, pout_dbm, spur15/30/45/75_dbc, spur_dbc, spurnh_dbc, pdc_mw, vce_max_v (whole record, every npn13G2) |
| band | eight inputs from 14.25 to 16 GHz in one 20 ns record, final mode from the start, input on at 0.2 ns; the first input held 6 ns, each later one 2 ns, the input's phase continuous across each step; a window of 15 input periods at the end of each step | flat_db, pout_dbm_0 to _7, vce_max_v |
| quiet | a 1 ns burst at 0 dBm, then silence | osc_dbm (last 5 ns of 25 ns) |
| settle | 0 dBm; mode to high-output at 5 ns, back at 35 ns | settle_ho_ns, settle_lp_ns |
| stages | the core with a metered supply for each stage | each stage's DC current, peak Vce, tone levels and conversion gain |
| bias | the bias generator loaded by the buffer and the doubler bias feeds: operating point in both modes, a mode toggle, and a start from a 100 ns supply ramp with no initial solution | ibuf_ma, vb1_v, vb2_v, vbb_v, iref_shift_mv, iref_headroom_v, settle_ns, start_ibuf_err_pct, start_vb_err_mv |
| loop | command bench (`python3 -m mapquad.loop`): a copy of the bias generator's netlist with each of its three loops opened at one pin on a labelled net, Middlebrook's double injection (current and voltage) in .ac | pm_deg (the worst loop), each loop's margin and crossover |

The chain and band posts refuse a window whose 60 GHz tone moves by more than 0.1 dB, or whose
supply current moves by more than 1 %, between its two halves, and every post fails a run whose
simulator log shows a failed operating point. No deck carries a nodeset, an rshunt or a raised
gmin.

`make crossings` runs, once and outside CI, the bias, loop and stage benches at the slow corners
with 1.26 V and the fast corners with 1.14 V, and the band bench with the inductances 5 % low
and high at ss_hot and ff_cold; it writes `doc/crossings.md`.
