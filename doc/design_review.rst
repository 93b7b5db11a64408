Design review
=============

The plan was reviewed before any circuit existed, by reading and arithmetic only, and a second
review added four cases later (R1 to R4). The first cut was then measured and its revision
reviewed (R5 to R12), and the revision as built went to one more reviewer (V1 to V7, below the
first table). Every finding of the first table is taken into the design; the second table says
which findings are still open. The third round audited the drawn design and reviewed the plan
beyond the specification, and the fourth reviewed the revision that answered it; their tables
close this document. The last column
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
     - The chain bench switches the input on at 0.2 ns and the mode at 1 ns and takes the peak Vce over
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
     - The chain record runs to 23 ns, so its window starts 20 ns after the toggle; the band bench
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
   * - R5
     - ss_hot, 0 dBm: high-output fell from +1.9 dBm at tt to -7.9 dBm and low-power from -6.8 dBm
       to -17 to -29 dBm; the band tilted 6.1 dB. One factor at a time, 85 C alone cost 3.8 dB and
       the slow process corners 4.6 dB.
     - serious
     - Measured first on the stage bench: the temperature share was bias (rsil self-bias +18 % at
       85 C on a self-bias node only 0.07 to 0.34 V above ground, compounded by doubler two), the
       process share the HBT corner (speed at 30 and 60 GHz, not bias). Fix: rsil degeneration on
       each unit (50 and 30 ohm) ahead of an rppd self-bias node near 0.3 V, whose resistor is
       switched with the mode inside each doubler; doubler base lines from Vbe multipliers whose
       rsil ratio flattens them to -0.66 and -0.48 mV/K. The HBT corner's 3 dB has no bias cure:
       tt to ss_hot still moves 7.1 dB (high-output) and 5.8 dB (low-power) against the plan's 5 dB,
       with every output row met with more than 2 dB to spare.
     - Stage bench (each stage's conversion gain, design notes "RF chain", before and after);
       rows ``pout_ho`` and ``pout_lp`` at every corner; ``flat_ho`` and ``flat_lp``.
   * - R6
     - The first bias generator needed a nodeset, rshunt = 1e8 and gmin = 1e-9 to find its
       operating point, settled with a 48 to 54 ns time constant, and moved 4.8 % under rshunt.
     - serious
     - New bias generator: one replica loop for the buffer line, Vbe multipliers for the doubler
       lines, 12 MOS devices in place of 38; no solver aid anywhere; 10 nA into any node moves no
       line by more than 0.5 mV.
     - Locked rows ``start_ibuf``, ``start_vb`` (bench ``bias``) and ``loop_pm`` (bench ``loop``,
       Middlebrook's double injection at three labelled nets), every corner and mode.
   * - R7
     - A chain or band window whose bias is still moving is read without complaint, and a failed
       operating point silently becomes a transient start.
     - serious
     - The chain and band posts refuse a window whose 60 GHz tone moves by more than 0.1 dB or whose
       supply current moves by more than 1 % between its halves; every post fails a run whose log
       shows a failed operating point. A first-cut chain run at tt in low-power was refused by it
       (+0.31 dB).
     - ``tests/test_measure.py`` and ``tests/test_post.py`` (drifting records both ways, a failed
       operating point, a missing log); every chain and band run.
   * - R8
     - ss_hot, 1.14 V, low-power: typical targets of -6 and -14 dBm with 5 dB lost to the corner
       would leave -19 dBm against -18 dBm.
     - serious
     - Typical +1.3 dBm high-output and -7.1 dBm low-power; ss_hot -5.8 and -12.9 dBm.
     - Rows ``pout_ho`` and ``pout_lp`` at every corner.
   * - R9
     - Per-side degeneration raises the base line and costs swing at ss_cold and Vce at ff_cold.
     - serious
     - Per-unit drop 40 to 60 mV in high-output; the self-bias node near 0.3 V. Peak Vce 1.40 V at
       ff_cold +6 dBm. The ss_cold swing check is not met (see V1).
     - Rows ``vce_peak`` and ``stage_vce``; the saturation check stays an open point (V1).
   * - R10
     - ss_hot with every centre 3 % off: loaded Q 1.5 / 2 / 2.5 / 3 gives 3.5 dB of tilt.
     - serious
     - Networks retuned (see the design notes, "Networks").
     - Rows ``flat_ho`` and ``flat_lp`` at every corner; the crossings at plus and minus 5 %
       inductance (``make crossings``).
   * - R11
     - A chain shortened to 60 s would read its window 7.7 ns after the toggle.
     - serious
     - The chain's window starts 20 ns after the toggle (toggle at 1 ns, record to 23 ns); its CPU
       fell from about 145 s to 80 to 100 s a run with the 12-device bias generator, still over the
       60 s budget, and rose again with the drawn cells (see the README's CPU table).
     - Bench ``chain`` as written; the posts' settled-window check.
   * - R12
     - The mismatch samples were counted at all five corners.
     - wrong
     - None needed: mismatch samples run at the typical corner only.
     - CPU per bench from the CI run, in the README.

The revision moved the mode switch from the doubler base lines into the doublers and replaced
the doubler replica loops by Vbe multipliers, so it went to one more reviewer, who had the
specification, the plan and a description of the revision with its figures, and worked cases by
arithmetic on the kit's model cards (no simulation). Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - ss_cold, 1.14 V, 0 dBm, high-output: doubler two's collector sits near 0.90 V against a base
       line near 1.03 V before any drive, so the plan's saturation check (collector minimum above
       the base peak less 0.3 V) fails by about 0.45 V by arithmetic, as doubler one's does by
       0.32 V. Lowering the lines trades directly against peak Vce at ff_cold. A stage-bench run
       with stand-in bias lines at the same levels read doubler two 0.07 V past the check in
       high-output and 0.13 V inside it in low-power, doubler one 0.32 V past.
     - serious
     - Measured and out of reach: the stage bench prints each pair's margin, and on the extracted
       cells doubler one is 0.418 V past in high-output and 0.305 V in low-power (doubler two
       0.053 V past and 0.090 V inside). Three attempts (feeds halved, lines lowered with the
       self-bias, harder primary damping) reached -0.321 V at best; under drive the base peaks
       at the self-bias node plus the base-emitter voltage at the peak current, about 1.33 V,
       while the collector cannot sit above 0.85 V at 1.14 V with its 30 GHz swing. No locked
       row is missed at ss_cold.
     - Row ``sat_margin`` (ss_cold, both modes), pending with its three attempts.
   * - V2
     - Low-power, doubler two: 1.0 mA over eight units gives a peak of 0.56 to 0.69 mA a unit and a
       degeneration drop of 17 to 21 mV, under one VT, so low-power conduction is set in VT again.
     - serious
     - Open: switch the degeneration with the mode (about 120 ohm a unit in low-power), or run the
       doublers at one current in both modes. Low-power still meets its row at ss_hot with 5.1 dB
       to spare. Since the cells were drawn, doubler two's low-power self-bias is 210 ohm, so it
       draws 1.0 to 1.36 mA in low-power (extracted), which raises the drop by about a third but
       leaves it under one VT.
     - Stage bench in low-power, tt against 85 C; row ``pout_lp``.
   * - V3
     - Lowering the 60 GHz networks' loaded Q for flatness costs 3 to 5 dB of rejection at 15 and
       30 GHz, which would take ff_cold's 29.3 dBc worst spur under 25 dBc.
     - serious
     - The spur rows were run at every corner on the retuned networks: the worst line is 36.9 dBc
       (ff_cold, +6 dBm), because the double-tuned interstage and the revised doublers reject the
       15 and 30 GHz lines better than the first cut did, which outweighs the 60 GHz networks'
       lower Q.
     - Rows ``spur15`` to ``spur75`` and ``spur_mismatch``.
   * - V4
     - ss_cold, 1.14 V: the multipliers' feed PMOS keep 0.11 V (vb2) and 0.17 V (vb1) across them,
       under the plan's 0.2 V, so near triode the feed follows the supply.
     - minor
     - Measured and out of reach: the bias bench prints the supply less the highest line that a
       PMOS output drives, 0.117 V in low-power (vb2) and 0.116 V in high-output (vbb, which the
       finding did not name). Lower base lines reach 0.179 V in low-power, and vbb comes down
       to 0.166 V only with no buffer degeneration, the buffer's own base-emitter voltage at
       -40 C. With the supply 40 mV off, vb2 moves 22 mV at ss_cold; every locked row is met
       there.
     - Row ``bias_pmos_headroom`` (ss_cold, both modes), pending with its three attempts.
   * - V5
     - The lines are set by a ratio of rsil to rppd, whose statistical spreads are independent
       (4.67 % and 3.3 % a sigma) while the corner files move them together: at three sigma vb2
       moves by about 37 mV.
     - minor
     - Covered, design unchanged: a bench runs the chain with rsil 3 sigma high and rppd 3 sigma
       low about typical, and the other way. The output moves from -2.52 to -1.44 and -3.87 dBm
       in high-output and from -9.89 to -8.33 and -11.65 dBm in low-power (signoff sim at tt,
       extracted cells); every row it feeds is met with room.
     - Rows ``pout_ho_rsplit``, ``pout_lp_rsplit``, ``pdc_ho_rsplit``, ``pdc_lp_rsplit`` and
       ``spur_rsplit`` (bench ``rsplit``).
   * - V6
     - The replica and the buffer are single npn13G2 instances with 10 % area spread each: the
       buffer current moves 7.6 % a sigma in low-power.
     - minor
     - Measured, design unchanged: over 20 mismatch samples at tt the bias bench reads the
       buffer current from 2.20 to 3.08 mA in low-power (7.8 % a sigma) and from 7.48 to
       9.40 mA in high-output (5.3 %), outside the 10 % that the bias generator holds over the
       corners. Splitting the buffer would move the 60 GHz tank's capacitance; the chain's own
       rows are held over the mismatch samples instead.
     - Rows ``pout_ho_mismatch``, ``pout_lp_mismatch``, ``pdc_ho_mismatch`` and
       ``pdc_lp_mismatch`` (the runs of ``spur_mismatch``).
   * - V7
     - The replica was said to carry 117 uA with its base current: at beta of 500 or more the base
       current is under 0.25 uA, so the 17 % offset from 5 x 20 uA lies in the mirror ratios.
     - wrong
     - The design notes give the 117 uA as measured, with no base-current reason; by arithmetic the
       offset lies in the NMOS copy and the PMOS diode ratio at their drain voltages (not isolated
       in simulation).
     - Bias bench figures.

Third round
-----------

The drawn design of the previous round was run from a clean clone and read: its netlists, one
chain waveform at ff_cold and +6 dBm, the measurement code with its tests, and the benches'
reference source (A1 to A9). The plan for power-down, settling and CPU (the architecture,
"Beyond the specification") then went to one reviewer with no part in it, who worked cases by
arithmetic from the netlists, the kit's cards and the measured figures (E1 to E9). The plan was
corrected before anything was built; the table says what covers each finding now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - A replica loop wired with the wrong sign reads 180 degrees plus its phase, 264 degrees for
       a flipped two-pole loop, and passes loop_pm.
     - serious
     - The loop reader refuses a loop whose gain at the lowest swept frequency is not positive
       real with magnitude above 1.
     - Test ``test_loop_not_positive_real_at_the_lowest_frequency_fails`` (the flipped two-pole
       loop among its cases); row ``loop_pm``.
   * - A2
     - A dead mode pin, or toggles moved out of the record: the envelope never leaves the 1 dB
       band and the settle post reads 0 ns.
     - serious
     - The settle post fails unless the two modes' final levels stand at least 3 dB apart and the
       envelope leaves the band after each event.
     - Tests ``test_settle_toggle_that_moves_too_little_fails`` and
       ``test_settle_first_event_after_its_toggle_fails``; rows ``settle_to_ho`` and
       ``settle_to_lp``.
   * - A3
     - A bench with a post script but no post.log: the datasheet printed an edited value.
     - minor
     - The generator fails on such a bench.
     - Test ``test_bench_with_a_post_script_and_no_post_log_fails``.
   * - A4
     - The model bench's block reader checked 4 of 11 fields, so swapped bases or currents passed.
     - minor
     - Every field of every level asserted, with unequal values in both orders.
     - Test ``test_blocks_read_every_field_of_every_level``.
   * - A5
     - The reducer merged parallel devices without saying what that does to mismatch draws.
     - minor
     - The reducer and the design notes ("Tools") say which devices merge and that merged
       npn13G2 copies would share one draw; a doubler pair's units are never merged.
     - Tests ``test_pair_units_are_never_merged``, ``test_pair_cells_are_the_drawn_doublers`` and
       ``test_buffer_cells_in_parallel_merge``.
   * - A6
     - The crossings report came from the schematic before drawing and said so whatever it ran on.
     - minor
     - ``make crossings`` rerun on the drawn cells; its header reads the netlist kind from its runs.
     - The crossings report, outside CI.
   * - A7
     - The model's spurs with imbalanced baluns read 17 dBc against the transistors' 24.1 dBc, and
       its networks came from its own evaluator at typical sheet values at every corner.
     - serious
     - The networks come from ngspice's .ac of the same subcircuits under the corner's header,
       read with scikit-rf, balanced and at imb = 1.
     - Row ``model_spur_agree`` (typical, both modes, imb = 1, within 3 dB: 2.04 dB at worst in
       the clean-clone CI of 6b76451); row ``model_agree`` (0.709 dB at worst against
       0.742 dB before, with the circuit changed as well; design notes, "Model").
   * - A8
     - model_agree compared the model with the chain only at 0 dBm, a level of the fit.
     - minor
     - The model bench's chain also runs at +1.5 dBm, a level the fit does not use.
     - Row ``model_agree_unfitted`` (every corner and mode, within 1.5 dB: 0.262 dB at worst in
       the same run).
   * - A9
     - Every deck fed iref as 20 uA in parallel with 200 kohm from the supply, about 23.2 uA at
       tt; at exactly 20 uA the buffer current left its rows at every corner.
     - serious
     - Every deck feeds exactly 20 uA; the bias generator was re-centred (the replica loop and
       its resistors); rows hold the buffer current and output with the reference 10 % off.
     - Every row, rerun at 20 uA; rows ``bias_ibuf_iref``, ``pout_ho_iref`` and
       ``pout_lp_iref``; test ``test_decks_feed_exactly_20_microamps_into_iref`` on the model's
       decks.
   * - E1
     - Power-down with +6 dBm at rfin: doubler one's pair rectifies 102 to 171 uA from vcc.
     - serious
     - A switch across doubler one's bases, gate pd, shorts the drive in power-down.
     - Rows ``pd_supply_idle`` and ``pd_supply`` (every corner, both modes, 0 and +6 dBm; at most
       5 uA).
   * - E2
     - Wake with the mirrors' gates at vcc: 408 fC on the Miller capacitors for a 20 uA copy,
       20.4 ns before the loop starts.
     - serious
     - The loop has one Miller capacitor slewed by a 40 uA sink, the lines their own reference;
       the wake bounded by charge over current (design notes, "The wake, by charge").
     - Rows ``pd_wake`` and ``pd_wake_toggled`` (every corner, exactly 20 uA at iref).
   * - E3
     - Output held when hot: a linear PTAT law balances the slow corners near -6.9 dBm, 4.4 dB
       below tt.
     - serious
     - Covered by later work: the output held when hot comes after the 77 GHz variant, in the
       architecture's order.
     - Not yet built; the pending list keeps ``corner-spread-ho``.
   * - E4
     - A PTAT current into the Vbe multipliers' feed steepens a line by 0.21 mV/K, not 0.75.
     - serious
     - Covered by later work, with E3.
     - Not yet built.
   * - E5
     - CPU with the variant would pass 300 CPU-minutes at the old cost a run.
     - serious
     - The bias settles within 5 ns of a drive step; records shortened; CI within 120
       CPU-minutes before the variant.
     - Row ``settle_drive``; the clean-clone CI's CPU, in the README.
   * - E6
     - Power-down above about +2 dBm: the bases swing 0.78 V below their emitters.
     - minor
     - A row on the least base-emitter voltage in power-down at -1.0 V.
     - Row ``pd_vbe`` (+6 dBm, every corner).
   * - E7
     - The lines 1 us after a 10 us power-down on an RF bench would cost 14.5 CPU-hours a run.
     - minor
     - Taken on the bias bench without RF.
     - Row ``pd_lines`` (bias bench, every corner, both modes).
   * - E8
     - The doublers' mode switches act in power-down, so the current differs between modes.
     - minor
     - Stated: the doublers' switches follow mode in power-down; with no bias and the drive
       shorted they carry no current either way.
     - Rows ``pd_supply_idle`` and ``pd_supply`` in both mode settings.
   * - E9
     - The variant's spur ranges were wrong, and its 3 fin line is held by balance.
     - minor
     - Covered by later work: the 77 GHz variant.
     - Not yet built.

Fourth round
------------

The revision that answered the third round changed the architecture: the mode moved from the
bias line to the buffer's emitter, the bias generator gained its own line reference, cascode
switches on its sinks and a power-down, and doubler one a switch across its bases. It went to
one fresh reviewer, given the specification and the plan of the revision with its schematic
figures, who worked failing cases (P1 to P12).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The wake's peak Vce and supply were read from a record that did not start from the
       power-down operating point, so the inrush of a real wake was not seen.
     - serious
     - Each powerdown run starts from its off operating point; peak Vce is read over the whole
       held wake at +6 dBm. The supply overshoots about 30 % at ff_cold for a few ns after the
       wake; no row limits it.
     - Rows ``pd_wake_vce`` (1.337 V at worst, limit 1.5 V, clean-clone CI of 6b76451) and
       ``pd_wake``.
   * - P2
     - The band's 2 ns steps might not settle after each frequency step.
     - minor
     - Measured once outside CI: 5 ns steps against 2 ns move no point by more than 0.01 dB
       (tt and ss_hot, both modes, 0 dBm).
     - Rows ``flat_ho`` and ``flat_lp``; design notes, "Settling after a drive step".
   * - P3
     - Low-power's DC power budget would be exceeded once the mode no longer moves vbb.
     - wrong
     - The doublers switch their own self-bias with the mode: low-power draws 8.13 mW at tt.
     - Row ``pdc_lp``.
   * - P4
     - Every row needed a rerun after the revision, flatness in particular.
     - minor
     - Rerun at every corner on the drawn cells; every locked row met.
     - The clean-clone CI.
   * - P5
     - The toggled wake started from a mode that the circuit was not in at the off point.
     - serious
     - The toggled wake is taken after a full off window, from the off operating point in the
       other mode.
     - Row ``pd_wake_toggled``.
   * - P6
     - The chain's window might start before the buffer's bias has settled.
     - serious
     - The chain prints its settling after its last step (at most 2.85 ns, ff_hot, low-power),
       and each record now ends so that its window starts twice that after the step; once
       outside CI a 40 ns record moved the output by 0.012 dB and the DC power by 0.48 % at
       ss_hot, the transistors' self-heating tail.
     - The posts' settled-window check; row ``settle_drive``.
   * - P7
     - The chain's mode excursion was too short for the switches' gates to follow it.
     - minor
     - The excursion holds 1 ns.
     - Bench ``chain``.
   * - P8
     - Mout runs in triode at ss_cold with the lower headroom.
     - minor
     - Measured and out of reach, as before the revision.
     - Row ``bias_pmos_headroom``, pending with its attempts.
   * - P9
     - The plan called the replica a scaled copy of the buffer and the buffer's high-output emitter
       9.2 ohm.
     - wrong
     - The replica is not an exact scale (the buffer current moves 1.38 times the reference's
       move) and the emitter is about 9.7 ohm; labels and notes corrected.
     - Row ``bias_ibuf_iref``.
   * - P10
     - In operation at ff_cold and +6 dBm the power-down switch's gate sits at 0 V while a base
       peaks at 1.64 V, and the two bases stand up to 1.60 V apart: at or past the thin-oxide
       device's 1.6 V.
     - serious
     - The switch is an sg13_hv_nmos (thick oxide, 40 um at l = 0.45 um), rated 3.0 V gate to
       drain and drain to source. It draws 0.83 uA in power-down at ss_hot with +6 dBm in
       (20 um drew 4.6 uA), and flatness at ss_hot moved from 2.41 to 2.51 dB. Open: the hv
       card limits drain to bulk at 1.6 V as the lv card does, and the base peak stands 0.04 V
       past it against the substrate.
     - Rows ``pd_supply``, ``pd_vbe`` and ``flat_ho``; design notes, "mq_dbl1 and mq_dbl2".
   * - P11
     - The least base-emitter voltage was read only in power-down, not through the wake.
     - minor
     - The powerdown post reads it through the wake as well.
     - Row ``pd_wake_vbe`` (-0.836 V at worst, limit -1.0 V, clean-clone CI of 6b76451).
   * - P12
     - The doublers' mode switches in power-down were not stated.
     - minor
     - Stated (E8).
     - Rows ``pd_supply_idle`` and ``pd_supply``.
