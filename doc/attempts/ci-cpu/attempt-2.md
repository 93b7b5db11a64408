# ci-cpu, attempt 2: The extraction reduced as a PEX netlister reduces it

Item ci-cpu (the project's own pending row): the architecture's CPU budget, the whole `.ci/run` within 200 CPU-minutes, one ngspice thread a run.

What was tried: `make reduced` (mapquad/reduce.py): parallel kit devices of one cell merged into one with m, the pairs' tied-off dummies dropped, both exact (-2.523269 dBm at tt either way); the core's rows simulate those netlists (design notes, "The core with drawn cells").

Figure: one chain run at tt 142 s against 101 s; the clean-clone CI of 17974db took 180 CPU-minutes against 269.
