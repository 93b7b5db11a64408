# ci-cpu, attempt 1: Fewer drawn MOS devices in the bias generator and the doublers

Item ci-cpu (the project's own pending row): the architecture's CPU budget, the whole `.ci/run` within 200 CPU-minutes, one ngspice thread a run.

What was tried: the bias generator's line sources drawn as four 16 um copies each instead of eight of 8 um, and each doubler's mode switch as two fingers of 10 um instead of four of 5 um, 12 extracted PSP devices fewer (design notes, "The core with drawn cells").

Figure: the chain's median in CI fell from 182 to 168 s a run; the clean-clone CI of 07fc763 took 269 CPU-minutes.
