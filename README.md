# Mapquad

Mapquad is an x4 LO multiplier IP for a 60 GHz radar sensor on IHP SG13G2. It takes the PLL's
15 GHz tone and drives 57 to 64 GHz into the chip's 50 ohm LO line. Two push-push npn13G2
doublers, biased a little below class B (about 120 degrees of conduction), are joined by passive
baluns with no interstage amplifier, and a class-A buffer drives the output. A mode pin selects
high-output (ranging) or low-power (presence sensing), and an enable pin, en, powers the IP down
between frames and wakes it within 20 ns. It runs from 1.14 to 1.26 V and -40 to 85 C, with 0
to +6 dBm at its input.

The datasheet (`doc/datasheet.md`) gives every figure, curve and the area; the design notes
(`doc/design_notes.md`) give how each block was sized and every failure met on the way; the
design review (`doc/design_review.rst`) lists the faults found in the plan and what covers each.

## Block diagram

```
          15 GHz          15 GHz diff      30 GHz          30 GHz diff      60 GHz         60 GHz
 rfin ──► input balun ──► doubler one ───► interstage ───► doubler two ───► buffer ──────► match ──► lo_out
 50 ohm                   mq_dbl1          balun           mq_dbl2, tank    mq_buf
              ▲           ▲  ▲ mode            ▲           ▲ mode           ▲  ▲ mode
              │ vb1       │ pd                 │ vb2                        │ vbb
 iref ──► ┌───┴───────────┴────────────────────┴────────────────────────────┴───────────┐
 en ────► │ bias generator mq_bias: reference, replica loop for vbb, vb1 and vb2 lines, │
          │ and the en inverter for pd, which shorts doubler one's bases                │
          └─────────────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure here comes from the clean-clone `.ci/run` of commit 6b76451 (empty HOME), which
ended SIGNOFF OPEN: all four leaf cells drawn and simulated extracted (wiring capacitance only)
with the passive networks of the top cell as SPICE, five corners (tt; ss at 1.14 V, -40 and
85 C; ff at 1.26 V, -40 and 85 C). 55 of the 58 rows are met; the three that are not are on the
pending list, each out of reach with its attempts recorded (Open items, below). The datasheet
gives every row at every corner.

| figure | high-output | low-power | limit |
|---|---|---|---|
| output at 60 GHz, 0 dBm in, typical | -2.47 dBm | -10.19 dBm | |
| output at 60 GHz, 0 dBm in, worst corner (ss_hot) | -8.38 dBm | -15.01 dBm | at least -12 and -18 dBm |
| DC power at typical, +6 dBm in | 16.48 mW | 8.13 mW | at most 24 and 12 mW |
| flatness 57 to 64 GHz, worst corner | 2.51 dB | 1.94 dB | at most 3 dB |
| worst spur at the corners (30 GHz, ff_cold) / over mismatch (tt) | 37.9 / 24.9 dBc | 37.6 / 23.7 dBc | at least 25 / 20 dBc |
| peak Vce of any npn13G2 | 1.337 V | | at most 1.5 V |
| settling after a mode change / a drive step | 0.58 ns / 2.32 ns | 0.71 ns | at most 20 / 5 ns |
| power-down supply, no input / +6 dBm in | 0.08 / 0.84 uA | | at most 5 uA |
| wake at 0 dBm, en rising | 5.1 to 9.1 ns | 5.0 to 9.2 ns | at most 20 ns |
| largest tone at lo_out in power-down, +6 dBm in | -89.1 dBm | | at most -40 dBm |

The core's four cells take 15,375 um2; the baluns, tanks and match are models outside it.

## Ports

| port | kind | level |
|---|---|---|
| vcc, gnd | supply | 1.14 to 1.26 V |
| rfin | RF in | 14.25 to 16 GHz, 0 to +6 dBm available from 50 ohm; DC-blocked inside |
| lo_out | RF out | 57 to 64 GHz into 50 ohm; DC-blocked inside |
| mode | CMOS in | 0 = low-power, 1 = high-output, full swing to vcc |
| en | CMOS in | 1 = on, 0 = power-down, full swing to vcc |
| iref | bias in | 20 uA sourced into the pin, on and in power-down; the pin sits near 0.55 V |

Neither RF pin is matched for return loss: the input reflects most of the available power
(about 1 dB of return loss under drive), since the input balun is set for the drive that
doubler one needs, and the output has about 5 dB at 60 GHz (datasheet, "Port match").

## Getting started

On a fresh machine with the EDA tools of this project's image (ngspice 45, xschem, Magic,
KLayout, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`), two commands do everything,
set-up included:

| command | what it does |
|---|---|
| `make sim` | builds the Python environment and the netlists, runs the chain at the typical corner in both modes at 0 and +6 dBm, prints output power, spurs, DC power and peak Vce, and writes the output spectrum to `build/sim/spectrum_tt.png` |
| `make test` | builds the same, then runs the tests (pytest): the harmonic measurement, the bench post-processing with its settled-window and operating-point checks, the loop-gain phase margin, the harmonic model and its fits, the netlists, the reducer, the passive models, the Vce and Vbe coverage of the benches, the datasheet generator and the crossings report |

`make layout` runs each cell's Magic Tcl script in `layout/` into `build/layout/CELL.gds` (and
adds the EXTBlock layer that Magic leaves out over each rppd); `make reduced` merges the
extracted netlists' parallel devices as a PEX netlister does; `make pictures` renders the layout
pictures in `doc/` from the GDS files. `make signoff` runs `signoff run` whole on each
configuration in `signoff/`: `mapquad.toml` (kind models, every row of the specification and the
project's own rows on the whole circuit, its four cells extracted) and one kind-analog
configuration for each drawn cell. CI (`.ci/run`) runs `make test`, then `make signoff`, then
prints `signoff/pending`. `make datasheet` rewrites the datasheet's tables and plots from a
sign-off run (`RUN`, default `build/signoff/mapquad`, with `COMMIT` and `COMMAND` naming what made
it). `make crossings` runs the corner crossings once, outside CI (Benches, below).

`signoff` is the project's sign-off tool and is needed to run the benches at the corners. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list, which is the state of this release (Open items, below).

The Python packages are numpy, scipy, scikit-rf, matplotlib and pytest, from PyPI
(`requirements.txt`), installed into `build/venv`.

## Design

Mapquad has no logic beyond the enable inverter inside the bias generator (two transistors in
its schematic), so it has no RTL, no Icarus test and no OpenROAD flow. Each leaf cell is an
xschem schematic in `xschem/`, with the reason for each size beside its device.

| block | contents |
|---|---|
| `mq_bias` | the 20 uA reference sunk by a long NMOS diode and copied twice at 40 uA. One copy holds a replica loop: an npn13G2 at about 134 uA, its collector sensed by a PMOS diode and compared at the drive node, drives vbb through a PMOS output stage with a 200 fF Miller capacitor, so the buffer's base current never reaches the replica. The other feeds a PMOS reference for two Vbe multipliers, vb1 and vb2 (rsil over rppd, falling only 0.4 to 0.6 mV/K), about 200 uA each, apart from the loop. With en low the sinks open through cascode switches, the output stage and line sources turn off, vbb is pulled to ground, and pd goes high. 0.54 to 0.66 mA in operation, under 0.1 uA in power-down |
| `mq_dbl1`, `mq_dbl2` | push-push pairs, four separate npn13G2 (Nx = 1) on each side, each unit with its own rsil emitter resistor (50 and 30 ohm) into a joined self-bias node on rppd bypassed by 0.6 pF; the mode switches a second rppd in parallel (170 / 250 ohm and 128 / 210 ohm in high-output / low-power). Doubler one has a thick-oxide switch (sg13_hv_nmos, 40 um) across its bases, gate pd, that shorts its drive in power-down |
| `mq_buf` | common-emitter npn13G2 (Nx = 6), 150 fF input coupling, 650 ohm base feed from vbb; emitter 58 ohm of rsil in low-power, with 9 ohm and an NMOS switch in parallel in high-output (about 9.7 ohm), bypassed by 0.94 pF; about 8 and 2.5 mA |
| top cell (`spice/mapquad.sp`) | the four leaf cells, the input network, interstage, tank and output network, collector feeds, decoupling and estimated wire loads |
| passives (`spice/passives.sp`) | coupled-inductor models of the baluns and the 60 GHz windings, each winding with Q = 12 at its centre (15.1, 30.2 and 60.4 GHz); `imb = 1` puts 0.5 dB and 5 degrees on both baluns; `lscale` scales every inductance (default 1) |

Each pair's conduction is set in volts: the per-unit emitter resistors drop 40 to 60 mV at a
unit's peak current in high-output, and the self-bias node sits near 0.3 V in both modes,
because the mode acts on the emitter resistances and not on the base lines. Each collector
winding is fed from vcc at its cold end through an rppd decoupled in 15 to 30 ps, so its DC
level follows the drive and the peak collector-emitter voltage stays under 1.5 V when the input
switches on. The input balun is centred near 15.2 GHz with a loaded Q near 1; the interstage is
double tuned (primary and secondary damped and staggered, k = 0.37); the 60 GHz tank (116 pH) is
damped by 600 ohm and the output match is staggered against it.

The bias settles within 5 ns of a drive step: the mode acts on the emitters, so the lines hold
one level, and the doubler lines have their own reference apart from the replica loop. A wake
is a start-up whose time is the charge each node moves over the current that moves it; the
design notes ("The wake, by charge") take it node by node.

## Layout

Each leaf cell is drawn by one Magic Tcl script (`layout/CELL.tcl`) that places and wires its
own devices (the two pairs give their sizes to one common body, `layout/common/pair.tcl`); the
npn13G2 are the kit's cells, the resistors, capacitors and MOS devices Magic's IHP generators.
Each has a configuration of kind analog (`signoff/CELL.toml`) with the five corners and one row
on the block alone, from its own short bench, held on the extracted netlist (wiring capacitance
only).

Areas and wiring from the same clean-clone run, where each cell's configuration ended SIGNOFF
PASS:

| cell | area | wiring | row on the block | picture |
|---|---|---|---|---|
| `mq_bias` | 5620 um2 (113.6 by 49.5 um) | 330 fF | buffer current in high-output | `doc/mq_bias_layout.png` |
| `mq_dbl1` | 3566 um2 | 91 fF | supply current at 0 dBm in each mode | `doc/mq_dbl1_layout.png` |
| `mq_dbl2` | 3303 um2 | 74 fF | supply current at 0 dBm in each mode | `doc/mq_dbl2_layout.png` |
| `mq_buf` | 2886 um2 | 129 fF | buffer current against its target in each mode | `doc/mq_buf_layout.png` |

Each pair is common-centroid: two rows of six npn13G2, bp bn bn bp over bn bp bp bn with a
dummy at each end, every device in one orientation with identical stubs, the bp and bn buses
drawn as mirror images with the ports at the centre; the pictures mark each unit A or B by the
port its base reaches. The buffer's Nx = 6 device is six kit cells in parallel. The bias
generator is folded into two rows between three channels, its long resistors drawn as legs in
series. The core configuration (`signoff/mapquad.toml`) simulates all four cells extracted and
reduced, with their estimated wire loads in the top cell at 0.

## Benches

Plain ngspice decks in `benches/`; the post-processing is the `mapquad` package
(`python3 -m mapquad.post BENCH`). Every deck feeds iref exactly 20 uA and holds en high unless
it says otherwise.

| bench | what it does | figures |
|---|---|---|
| chain | the top cell between a 50 ohm source and a 50 ohm load, from its mode's operating point; input off until 0.2 ns, ramped on in 100 ps; the mode pin held in the other state from 1 ps to 1 ns, so that every switch moves under drive; an 8.3 ns record, its window the last 30 input periods | fout_ghz, pout_dbm, spur15/30/45/75_dbc, spur_dbc, spurnh_dbc, pdc_mw, vce_max_v (whole record, every npn13G2), rl_in_db (large-signal input return loss), settle_ns |
| band | eight inputs from 14.25 to 16 GHz in one 20.3 ns record, final mode from the start, input on at 0.2 ns; the first input held to 6.3 ns, each later one 2 ns, the input's phase continuous across each step; a window of 15 input periods at the end of each step | flat_db, pout_dbm_0 to _7, vce_max_v |
| quiet | a 1 ns burst at 0 dBm, then silence; and the output's small-signal return loss at 60 GHz at the bias point | osc_dbm, rl_out_db |
| settle | 0 dBm; mode to high-output at 6 ns, back at 16 ns | settle_ho_ns, settle_lp_ns |
| rsplit | the chain deck, included whole, with the rsil and rppd sheet resistances set 3 sigma apart about typical (`rsplit` = 1: rsil high and rppd low; -1 the other way), which the kit's corners move together | as chain |
| stages | the core with a metered supply for each stage | each stage's DC current, peak Vce, tone levels and conversion gain; each pair's saturation margin; settle_ns, output and total supply within 0.1 dB and 1 % after the input switches on |
| powerdown | the top cell from its off operating point: at +6 dBm, en low with the input on, a wake held 12 ns and off again; at 0 dBm, a wake alone in each mode, and once with the mode switched on en's edge | pd_idle_ua, pd_supply_ua, pd_vbe_min_v, pd_tone_dbm, wake_ns, wake_pout_dbm, wake_vce_max_v, wake_vbe_min_v, off_ns |
| bias | the bias generator loaded by the buffer and the doubler bias feeds: operating point in both modes, a mode toggle, a start from a 100 ns supply ramp with no initial solution, a 10 us power-down with the lines read 1 us after it ends, and the reference scaled by `iscale` | ibuf_ma, vb1_v, vb2_v, vbb_v, iref_shift_mv, iref_headroom_v, pmos_headroom_v, settle_ns, start_ibuf_err_pct, start_vb_err_mv, pd_bias_ua, wake_lines_err_mv, ibuf_iref_pct |
| loop | command bench (`python3 -m mapquad.loop`): a copy of the bias generator's netlist with each of its three loops opened at one pin on a labelled net, Middlebrook's double injection (current and voltage) in .ac; a loop whose gain at the lowest frequency is not positive real above 1 is refused | pm_deg (the worst loop), each loop's margin and crossover |
| model | command bench (`python3 -m mapquad.model bench`): the passive networks from ngspice's .ac at the corner, the core stepped through 0, +3 and +6 dBm with each stage metered, the harmonic model fitted to it, a chain on transistors at 0 and +1.5 dBm, and .noise at the bias point | err_db, err_unfitted_db, spur_err_db (with imb = 1), each doubler's conduction angle, CPU time of each deck; model.json |

The chain and band posts refuse a window whose 60 GHz tone moves by more than 0.1 dB, or whose
supply current moves by more than 1 %, between its two halves, and every post fails a run whose
simulator log shows a failed operating point. No deck carries a nodeset, an rshunt or a raised
gmin.

The model bench fits a truncated-cosine model of each doubler (conduction angle, gm, self-bias,
collector load and swing limit) and a gain-and-compression model of the buffer, predicts the
60 GHz output, and writes the curves that CI's two input levels cannot give: output and DC power
from 0 to +6 dBm in 0.5 dB steps, spurs with the baluns' imbalance and over 100 seeded draws of
the pairs' units, and output phase noise, an estimate. The design notes ("Model") give its
equations, fits and agreement.

`make crossings` runs, once and outside CI, the bias, loop and stage benches at the slow corners
with 1.26 V and the fast corners with 1.14 V, and the band bench with the inductances 5 % low
and high at ss_hot and ff_cold; it writes `doc/crossings.md`.

## Open items and CPU

Open items, each in `signoff/pending` with its figure and each with three or more attempts
recorded under `doc/attempts/`, named by its row as out of reach:
- `sat_margin`: the architecture's saturation check at ss_cold, 1.14 V and 0 dBm,
  -0.415 V against 0 (doubler one, high-output): under drive the bases peak near 1.33 V, which
  a collector at 1.14 V less its 30 GHz swing cannot clear by 0.3 V. No locked row is missed at
  ss_cold.
- `bias_pmos_headroom`: the bias generator's PMOS headroom at ss_cold, 0.110 V against 0.2
  (vbb, both modes): vbb is at least the buffer's base-emitter voltage at -40 C.
- `flat_ho_inductance_high`: flatness in high-output at ss_hot with every inductance 5 % high,
  3.358 dB against 3 (a crossing kept as a row).
- `corner-spread-ho`, the project's own: high-output falls 5.91 dB from tt to ss_hot against
  the revision's budget of 5 dB; the output held when hot is later work in the architecture.

Also open, with no row: doubler one's thick-oxide switch and the pairs' bases see 1.64 V
against the substrate at ff_cold and +6 dBm, 0.04 V past the 1.6 V drain-to-bulk range of the
kit's MOS cards (design review, P10). The planted faults are all caught: the replica's emitter
drawn ten times too long (pdc_ho, 27.7 mW against 24), doubler two's centre tap on vb1
(model_conduction2, 107.4 degrees against at least 110), the pull-up on the output stage's
drive left out (pd_bias_supply, 914 uA against 5), and the buffer's emitter via stack missing
its TopVia1 row (LVS of `signoff/mq_buf.toml`).

CPU: the whole `.ci/run` of 6b76451 took 12.4 minutes of wall time and 82.5 CPU-minutes (user
and system time of all its processes) on 8 cores, within the 120 that CI allows a 2-core
machine. The machine's speed moves from run to run: the clean-clone run of 032deac, half an
hour earlier, took 123.8 CPU-minutes with four more PSP devices in the core (5.5 % of a chain
run, measured side by side) and a model chain 2.9 ns longer; the chain's median run took 27 s
there against 15 s here. One ngspice thread a run, the wall time of each run from its files' times:

| bench | runs | median s | longest s | CPU min |
|---|---|---|---|---|
| band | 21 | 44 | 58 | 16.1 |
| bias | 30 | 5 | 6 | 2.4 |
| chain | 64 | 15 | 25 | 18.3 |
| loop | 10 | 2 | 2 | 0.3 |
| model | 12 | 51 | 60 | 10.6 |
| powerdown | 25 | 36 | 45 | 15.5 |
| quiet | 10 | 26 | 33 | 4.6 |
| rsplit | 4 | 18 | 18 | 1.2 |
| settle | 1 | 50 | 50 | 0.8 |
| stages | 12 | 17 | 21 | 3.5 |
| faults (model, chain, bias) | 14 | | | 3.3 |

The cells' own configurations, the tests and the layout builds take the rest, about 6
CPU-minutes.
