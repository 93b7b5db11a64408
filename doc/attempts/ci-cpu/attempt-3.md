# ci-cpu, attempt 3: The chain's lead-in and its time step

Item ci-cpu (the project's own pending row): the architecture's CPU budget, the whole `.ci/run` within 200 CPU-minutes, one ngspice thread a run.

What was tried: the chain's mode toggle moved from 1 ns to 0.3 ns, as the input reaches full drive, and its record from 23 to 22.3 ns, the window still from 20 ns after the toggle (3 % of every chain run, figures within 0.0004 dB); and the maximum step at 1, 0.75 and 0.25 ps against 0.5 ps (design notes, "The core with drawn cells").

Figure: the clean-clone CI of 9fa7a6d took 178.5 CPU-minutes with the model bench added. A longer step moved the output by 0.18 to 0.2 dB (-2.700 and -2.723 dBm against -2.523 dBm at tt), so 0.5 ps stays.
