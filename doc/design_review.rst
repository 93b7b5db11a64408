Design review
=============

The plan was reviewed before any circuit existed, by reading and arithmetic only, and a second
review added four cases later. Every finding below is taken into the design. The last column
names what covers it in CI: a row of the locked limits, a row of the project's own configuration
(``signoff/mapquad.toml``), a bench or a test. A row that is still unmet is listed in
``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - ss_hot, high-output: with beta near 500 the buffer's base current (16 uA at 8 mA) and the
       doublers' exceed what a one-Vbe mirror on the 20 uA reference can give, so the buffer runs
       at 3.6 mA at ss_hot and 12.6 mA at ff_cold, and the reference node moves with mode and drive.
     - serious
     - The reference is sunk by an NMOS diode and copied by NMOS and PMOS mirrors into HBT replica
       branches of at least 100 uA; the mode switches act on the replica side.
     - Bench ``bias`` (block bench of ``mq_bias`` loaded by the buffer and the doubler bias
       feeds) at all five corners in both modes, with project rows on the buffer current and on the
       reference node's move between modes.
   * - DR2
     - tt, +6 dBm: a class-C pair at a fixed base bias grows its DC current 3.7 times from 0 to
       +6 dBm, which puts both modes over their DC power limits.
     - serious
     - Emitter self-bias on each pair (rsil bypassed by cap_cmim), with the 2 kohm base feed at the
       balun's centre tap adding base-side self-bias; vb1 and vb2 switch with the mode.
     - Rows ``pdc_ho`` and ``pdc_lp`` (0 and +6 dBm); bench ``stages`` prints each stage's DC
       current at +6 dBm.
   * - DR3
     - ff_cold, 1.26 V, +6 dBm: a class-C pair's harmonic current (up to 1.5 times its DC) and a
       clipped class-A buffer's (up to 2 times) were not bounded, so Vce could reach 1.54 to 1.79 V.
     - serious
     - Every collector is fed through an rppd with a fast cap_cmim at its cold end, so its DC
       level falls as drive raises the current; loads sized from the peak tone current; emitter
       rsil on the buffer.
     - Rows ``vce_peak`` (chain, every corner, both modes, 0 and +6 dBm) and ``stage_vce``
       (bench ``stages``, +6 dBm, every corner).
   * - DR4
     - tt, 0 dBm: four networks at loaded Q 3 each lose 0.5 dB at the band edges and each doubler
       doubles the tilt before it: 4 to 5 dB against the 3 dB limit.
     - serious
     - Tilt budgeted per network with its slope; damped interstage, stagger tuning of the 60 GHz
       networks against the buffer's tilt.
     - Rows ``flat_ho`` and ``flat_lp`` at every corner.
   * - DR5
     - Input switched on at +6 dBm, or a mode toggle, at a fast corner: Vce overshoots while the
       feed drop and the self-bias build up, and a settled window would not see it.
     - serious
     - The chain bench switches the input on at 1 ns and the mode at 3 ns and takes the peak Vce over
       the whole record; the feed decoupling time constants are 15 to 30 ps.
     - Row ``vce_peak`` on the chain bench so defined.
   * - DR6
     - tt, imb = 1, 20 samples: with the kit's 10 % area mismatch per instance, the 45 GHz spur
       falls to about 20 dBc in half of the seed sets.
     - serious
     - Each side of each pair is four separate npn13G2 instances; the pairs are to be drawn
       common-centroid.
     - Row ``spur_mismatch`` (20 samples, both modes, imb = 1).
   * - DR7
     - The whole CI was not counted: 300 to 350 CPU minutes, over the 30 minute target on 8 cores.
     - minor
     - CPU budget per bench; the planted fault is aimed at a typical-corner row.
     - Per-bench times from the CI run, recorded in the README.
   * - R1
     - The chain window started 9 to 11 ns after the mode toggle, before the output and the supply
       current had settled, so a low-power output still 2.7 dB high passes and high-output DC power
       reads low.
     - serious
     - The chain record runs to 25 ns, so its window starts 20 ns after the toggle; the band bench
       starts in its final mode with no toggle.
     - Bench ``chain`` as written; rows on it.
   * - R2
     - Vce was taken only at 15 GHz in, while the 60 GHz networks may give up to 3 dB more swing
       elsewhere in the band: ff_cold at 16 GHz in could reach 1.57 V.
     - serious
     - The band bench takes the peak Vce over all eight inputs.
     - Project row ``vce_band`` (both modes, 0 and +6 dBm, every corner).
   * - R3
     - A 3 % shift of every network's centre (capacitor and junction corners move them together)
       turns the 1.8 dB tilt budget into 4 dB.
     - serious
     - Both baluns are tuned on both windings (double-tuned), the interstage damped to a low
       loaded Q; flatness is checked with the corner models, which move every capacitor and
       junction together.
     - Rows ``flat_ho`` and ``flat_lp`` at every corner.
   * - R4
     - An oscillation that needs drive (negative common-mode resistance at the bypassed emitters of
       doubler two, about -15 ohm at 50 GHz) dies with the input off, so the quiet bench misses it,
       and the chain reports only multiples of 15 GHz.
     - serious
     - The chain reports the strongest tone off the 15 GHz grid.
     - Project row ``spur_nonharmonic`` (25 dBc, both modes, 0 and +6 dBm, every corner).
