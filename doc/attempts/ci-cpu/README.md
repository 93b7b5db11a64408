# ci-cpu

Each attempt has its own record beside this note; this note gathers them with the
measurements of the release's commit.

Item: the architecture's CPU budget, the whole `.ci/run` within 200 CPU-minutes (user and
system time of all its processes), so that CI's 120 minutes hold on a machine with 2 cores.

| attempt | what was tried | clean-clone CI |
|---|---|---|
| 1 | fewer drawn MOS devices (line sources, doubler switches) | 269 CPU-minutes (07fc763) |
| 2 | the extraction reduced: parallel devices merged with m, dummies dropped | 180 (17974db) |
| 3 | the chain's mode toggle at 0.3 ns and record 22.3 ns; the time step kept at 0.5 ps | 178.5 (9fa7a6d) |
| 4 | under the power-down issue's 120: a bias that settles within 5 ns, records to twice the settling, 20 PSP devices | 82.5 (6b76451) |

Measurements of the same work on this machine (8 cores, KVM), clean clones:

| commit | cores | wall | CPU-minutes | chain median a run |
|---|---|---|---|---|
| 0d68d2f | 8 | 26:27 | 151.2 | 94 s |
| a87c2ae (adds bench rsplit, 4 chain runs, and 2 stage runs) | 8 | 29:42 | 204.0 | 106 s |
| a87c2ae, `taskset -c 6,7` | 2 | 1:46:31 | 209.0 | 104 s |

The model bench's own CPU time for its decks (which ngspice counts) rose 18 % between the first
two runs for the same decks, so the machine's speed, not the work, moved most of the total;
the same chain deck ran in 81 s alone on the idle machine. Analysis: the chain takes 55 % of the
total (60 runs, all set by locked rows: five corners, two modes, two input levels and 40
mismatch samples), and its time goes into device evaluation (70 %, by `rusage all`): 3.7 Newton
iterations a time point over about 48,000 accepted points that the 0.5 ps step limit sets. The
12 PSP devices of the bias generator are about a fifth of it, the 20 npn13G2 about a fifth, the
resistors' R3_CMC models about a tenth. What could still cut it: a bias generator with fewer
MOS devices (each PSP device about 3.6 s of a chain run), each weighed against its matching
and supply cost. The item stayed open until attempt 4.

Since attempt 4 the budget is the power-down issue's 120 CPU-minutes. The clean-clone run of
6b76451 took 82.5 and the item left the pending list; the machine's speed still moves a run by a
third or more (attempt 4).
