TWIGA design review
===================

The plan was broken by working concrete cases through it: headroom, range, stability and start-up at the
worst corner, the sequencer's order of events, and the CPU time of the longest run. Each finding below
is a case that failed on the plan, with the change that answers it and the test or run that covers it
now. Where the covering part is not built yet, the row names its entry in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - With CF alone the input is lossless near 1.5 GHz and mu falls to about 0.5 at every code.
     - RFB (rppd with a cmim DC block) in parallel with CF, sized by ``make size`` for mu of at least 1.1
       above 0.5 GHz on the nodal model.
     - stab bench, row ``stability`` at every corner and code
   * - R2
     - high
     - The specification's series-resistance form assumes omega RD C_out well below 1. At 7 GHz it is
       about 1.6, and matching to 50 ohm with it costs 6 to 9 dB of gain.
     - ``make size`` solves the full nodal model, aims S11 at -10.5 dB and prints the formula beside the
       model (7.5 ohm against 53.1 ohm at the top code).
     - ``tests/test_stage.py`` (formula equal at low omega RD C, different at 7 GHz); rf rows
       ``gain_top_typ``, ``gain_top``, ``s11_top``, ``s11_other``
   * - R3
     - medium
     - An NMOS bank switch at OUT has only 0.15 to 0.21 V of gate drive at ss_cold in the low codes.
     - Each bank unit is capacitor, switch, capacitor, with both switch terminals returned to VSS through
       rhigh, so the switch sees the full VDD.
     - rf bench at ss_cold (``s11_other``, step rows); the crossing runs are in ``crossing-runs``
   * - R4
     - high
     - One absolute window per code cannot hold across corners, so a die with a stuck steering line
       passes.
     - The test is relative. A track-and-hold keeps the level of the code below and the thresholds are
       injected as differences on the hold capacitors' bottom plates.
     - testmode rows ``det_step`` and ``seq_pass``; project row ``stuck_segment_fails`` (S0 stuck high must
       give seq_pass 0 at ss_hot) and the recorded run under ``runs/testmode/``
   * - R5
     - high
     - Each code change moves the DC level of OUT by 50 to 110 mV, which an AC-coupled detector still
       carries at the strobe.
     - The replica follower takes OUT through a 1 ns low-pass, so the step is common mode.
     - testmode bench, which logs DET, HLO and HHI at every strobe
   * - R6
     - high
     - Follower and gain-stage mismatch gives 10 to 31 mV of output offset, about one code step.
     - Every comparison is a difference through the same follower, so static offset cancels.
     - the detector and comparator mismatch bench is in ``detector-mismatch-bench``
   * - R7
     - medium
     - A healthy bias settles before the ramp ends, so a time taken from 90 % of the supply is negative,
       and a fast ramp alone hides a start-up that relies on dV/dt.
     - t_start is taken from the end of the ramp, zero where the current settled earlier, for a 1 us
       and a 100 us ramp.
     - startup bench at every corner; ``tests/test_startup.py``
   * - R8
     - medium
     - A comparator with a second input pair for the thresholds runs its pairs at common modes up to
       120 mV apart.
     - Thresholds are injected on the hold capacitors and the comparator is a plain two-input StrongARM.
     - testmode bench at 1.08 V (ss_hot, ss_cold) and 1.32 V (ff_cold)
   * - R9
     - medium
     - With a true yield of 95 %, the 50-sample row passes only about half the time.
     - Mismatch budget at ss_hot of 0.7 dB in gain and 0.35 dB in NF.
     - mc bench, row ``yield``; ``make mc`` with 300 samples records under ``runs/mc/``
   * - R10
     - medium
     - The testmode transient takes several CPU minutes a corner, and a fault aimed at it reruns every
       corner.
     - Faults aim at rf and noise. testmode ends 50 ns after DONE, and the stuck-line case runs at ss_hot
       only.
     - CI time printed by ``.ci/run``
   * - R11
     - medium
     - The a^2 / (4 n UT) law overstates the top code's detector level by up to 1.8 times.
     - The gain stages are sized from the exact n UT ln I0(a / n UT) law (``twiga/size_det.py``).
     - testmode at ff_cold, row ``det_step``
   * - R12
     - low
     - A mixer-load fixture on TWIGA's supply adds 0.3 to 0.6 mA to the current row.
     - The fixture has its own supply.
     - idd bench, row ``idd``

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - With the bank on the steering lines, a segment stuck dumping still leaves the bank's 0.7 dB step,
       which reads about 6 mV at DET at ss_hot and passes the 4 mV threshold.
     - The bank has its own lines B2 to B0. In test mode the sequencer holds the bank at the code below
       while the steering moves, so each comparison sees the steering step alone.
     - project row ``stuck_segment_fails`` on ``benches/testmode_stuck.sp``; the recorded run under
       ``runs/testmode/``
   * - 2
     - A coil with a fixed 7 GHz loss inside the stability two-port adds 8.8 ohm at every frequency and can
       hide a negative input resistance near 1.5 GHz.
     - Port 1 of the stab bench sits at RFIN with Lg outside. The bench also prints the least input
       resistance at RFIN for each code (4.3 ohm at ff_cold, run of ``signoff sim ... stab --corner
       ff_cold``, schematic).
     - stab bench, row ``stability``
   * - 3
     - The specification asks for an own measurement of LU.b and the wide-line spacing beside the kit's
       DRC. Drawing to the rules does not measure the result.
     - A short script will measure both rules on the generated core layout in CI, with one violating
       shape for each rule as a planted case.
     - ``layout/rules.py`` measures both rules on ``build/gds/twiga_core.gds`` in CI (``make rules``), and
       ``tests/test_rules.py`` draws a violating and a just-passing shape for each rule

Review of the first cut
-----------------------

The first whole circuit was read as netlists, benches and run logs, and parts of it were run again: the
rf, noise and stab benches at crossings of the ranges, and the comparator alone over fixed mismatch seeds.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - The StrongARM's input offset at ss_hot spreads with a sigma of about 4.9 mV over 24 seeds, against a
       1.7 mV low threshold and a 3.9 mV smallest compared step.
     - Each comparator has a three-stage preamplifier ahead of the StrongARM, auto-zeroed while AZ is
       high. Each stage stores its output offset on a 200 fF cap_cmim against a replica reference, so
       what remains is the switch charge mismatch and the latch offset divided by the gain ahead of it.
     - detmc bench, project rows ``detmc_thr_above_zero`` and ``detmc_thr_below_step`` over 50 fixed seeds
       at ss_hot (statistic 3sigma, the comparison noise added as an estimate)
   * - C2
     - high
     - The bank lines are never judged, so a stuck bank line passes the test.
     - After the steering steps the sequencer judges each bank unit with the steering at the top code:
       it tracks with one unit on, removes it and strobes.
     - project row ``stuck_bank_fails`` (``benches/testmode_bank.sp``, B0 stuck low, seq_pass 0 at
       ss_hot) beside ``stuck_segment_fails``; ``make coverage`` records under ``runs/testmode/``
   * - C3
     - medium
     - THHI - THREF is 300 mV against a largest healthy step of 31 mV, so the upper threshold judges
       nothing.
     - THHI - THREF is set above the largest healthy judged step at any corner with margin and below
       a gross fault's step. ``make coverage`` runs the fault list and records each outcome, escapes
       included.
     - ``runs/testmode/coverage.md`` (stuck steering line, stuck bank line, open cascode segment, dead
       bias, dead detector at ss_hot)
   * - C4
     - medium
     - The detector compresses at the top code at ss_hot.
     - The zero clamp's pass PMOS had OUT's own DC as its drive, so the share of the tone reaching the
       follower fell from 0.92 at code 0 to 0.71 at the top code at ss_hot. The detector input is now
       AC coupled with both follower gates biased from VDD, so the drive no longer follows OUT.
     - testmode at ss_hot and ff_cold, per-code levels in the run log
   * - C5
     - low
     - ``twiga/rfnet.py`` writes its own S, Y and Z conversions and mu.
     - The S, Y and Z conversions call scikit-rf (``y2s``, ``s2y``, ``z2s``, ``s2z``), and Rollett's K
       comes from scikit-rf too. mu stays our own, because the installed scikit-rf has no mu. The
       nodal solver stays, since scikit-rf has none.
     - known-answer tests in ``tests/test_rfnet.py``, one for each reduction, including the 1 dB
       point of a known cubic and of a hard limiter
   * - C6
     - medium
     - The core cell mixed the drawn devices with the gate drivers and 3.5 pF of decoupling.
     - ``twiga_core`` holds M1, the cascode devices, CF, the bank and the RFB branch and is drawn;
       ``twiga_steer`` holds the drivers and decoupling and stays a schematic.
     - LVS of ``signoff/twiga_core.toml``; every row of ``signoff/twiga.toml`` on the extracted core

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - With TEST low the detector's sink gates sat at 0 V, and the test started while they were still
       charging.
     - The detector runs, and its holds track DET, while TEST is low, so nothing is charging when TEST
       rises. The testmode bench holds TEST low through the operating point, raises it with the tone
       on, and prints ``zero_drift_mv``.
     - testmode at every corner (``det_step``, ``seq_pass``, ``zero_drift_mv`` in the log)
   * - D2
     - high
     - One low threshold cannot judge the bank's own step at the low codes, where it is 1.6 to 2.2 mV.
     - Each bank unit is judged alone at the top steering code, where it moves DET by several
       millivolts. A fully loaded bank at that code has mu below 1 (0.898 at ss_hot), so the units are
       never judged from B = 111.
     - detmc rows use the smallest judged step; ``stuck_bank_fails``; the stab bench includes the three
       one-unit bank states at S = 000
   * - D3
     - high
     - An auto-zero that ends on the TRK fall stores the DET kick of that edge.
     - The auto-zero line AZ falls one clock before TRK, while DET and the hold nodes are still joined.
     - detmc (DET from the real follower, the real AZ, TRK and STRB sequence); testmode at every corner
   * - D4
     - medium
     - Seven comparisons of 23 cycles ran over the 15-minute budget of a testmode run.
     - A bank move changes no DC level at OUT, so its wait is 5 cycles. The waits of the steering
       codes stay, because DET is still settling when they end (``runs/testmode/time/settle_*.txt``).
       The tester uses KLU and trapezoidal integration. A testmode run on the extracted core still
       takes 21.8 minutes at ss_hot on one thread, over the 15-minute budget, because the
       extraction writes every finger as a device and the comparators grew a preamplifier each.
     - CI time printed by ``.ci/run``; the budget miss and its three attempts are listed in
       ``signoff/pending`` under ``testmode-time`` and recorded in ``runs/testmode/time/``
   * - D5
     - high
     - The model agreed with the transistors only through a trim fitted to a transistor run at the top
       code, so its comparison with the transistors was circular.
     - ``twiga/model.py`` carries no trim. It simulates a lone M1 finger, the cascode fingers, the
       extracted core's junctions and the passives at the corner's node voltages, and sums the wiring
       capacitance per net from the extracted netlist. The trim stays inside ``make size``.
     - model bench, row ``model_gain`` at every corner; the fault ``rd_length_from_width``

Cases from the third reading
----------------------------

The changes above were read again against concrete cases, with the extracted core, the new comparison
and the new sequence in hand. Cases 6 to 10 come from the runs that followed on the extracted core:
testmode at the four corners, detmc over 50 seeds and at the crossings, and the fault list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The extracted core has 1.6 dB less top-setting gain than the schematic (13.22 against 14.85 dB at
       tt), which leaves gain_top_typ with little margin and shrinks every detector step by about a
       third.
     - ``make size`` carries the extracted wiring of G, X and OUT in its model and in the transistor run
       it trims to, and the detector gain was raised to hold det_step.
     - rf rows on the extracted core at every corner; testmode ``det_step`` at every corner
   * - 2
     - Judging the bank units from B = 111 at the top steering code visits a state with mu of 0.898 at
       ss_hot, which normal mode never uses.
     - Each unit is judged alone, from a state with one unit on.
     - stab bench, which includes the three one-unit states at S = 000
   * - 3
     - The comparator is still recovering from the hold 50 ns after ZERO falls, so a strobe after a
       five-cycle wait sees a threshold a few hundredths of a millivolt away from a later one.
     - Code 0 now waits twelve cycles, as detmc does (case 6). The bank units keep their five-cycle
       wait after a fresh hold, and the small shift there is listed here rather than hidden.
     - detmc; testmode at every corner
   * - 4
     - ngspice's transient leaves out the comparison's noise, so a mismatch-only spread understates
       the threshold's spread.
     - detmc adds three sigma of the estimated noise (a ``.noise`` run of the first preamplifier stage,
       counted for both inputs, and the hold's kT/C) to each sample, linearly and so conservatively.
     - detmc rows ``detmc_thr_above_zero`` and ``detmc_thr_below_step``
   * - 5
     - A dead bias can leave det_step_min_mv looking healthy, because DET drifts up.
     - The test catches it through CHI, so seq_pass is the figure that counts.
     - ``runs/testmode/coverage.md``
   * - 6
     - On the extracted core at ss_hot the code-0 comparison came five cycles after ZERO fell, while DET
       was 6.4 mV short of its level, and seq_pass was 0.
     - Code 0 waits twelve cycles (``ZERO_WAIT_CYCLES``). The smallest judged step at ss_hot rose from
       4.2 to 6.8 mV (code 1).
     - testmode at every corner (``runs/testmode/extracted/``)
   * - 7
     - The detmc search left 2 of 50 samples undecided, because its transient ended early and its
       window sat off centre. Along two search paths seed 28 came out at 1.53 mV and between 1.14 and
       1.37 mV, because DET lagged an amplitude change that came 19 ns before a strobe.
     - A plain bisection from the zero trial, strobes 50 ns apart and a transient that covers every
       strobe that the search allows.
     - detmc rows over 50 seeds at ss_hot (all decided); detmc at the six crossings
       (``runs/crossings/detmc.txt``)
   * - 8
     - With THLO - THREF at 2.5 mV the threshold stood 0.34 mV above a zero step after three sigma of
       mismatch and noise, against the 1 mV of its row.
     - THLO - THREF is 3.3 mV, which puts the threshold near 3.0 mV at ss_hot, midway between a zero
       step and the smallest judged step (6.22 mV). The upper row's limit is that step less 1 mV, from
       the runs of this circuit. The upper row still misses (5.41 against 5.2 mV) and is pending.
     - detmc rows ``detmc_thr_above_zero`` and ``detmc_thr_below_step``
   * - 9
     - Gear integration in the tester read the detector's steps about a tenth low at the step size
       that truncation error sets.
     - The tester integrates with the trapezoidal rule, which read within 5 % of a 2 ps reference on
       the detector alone and ran 1.5 times faster.
     - ``runs/testmode/time/integration_det_ss_hot.txt``; testmode at every corner
   * - 10
     - The open-segment fault was a patch to the core's netlist, which the extracted core does not
       read, so on the final circuit it would have run fault-free.
     - ``make coverage`` runs that fault on the schematic core, beside a fault-free run of the
       schematic core, and copies the built core GDS into every other fault's tree. The open segment
       shrinks the code-1 step to 4.4 mV at ss_hot, above the 3.1 mV threshold, so it escapes, and
       the table says so.
     - ``runs/testmode/coverage.md``

Cases from the fourth reading
-----------------------------

The model, the sequencer's own benches and the flow were read against concrete cases once they ran.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 11
     - The first model was 1.0 dB low at tt with no trim. It put 28 fF more on X at 7 GHz than the
       transistor run, because its lone fingers used the kit's pre-layout overlap, which the extracted
       devices do not.
     - The model reads ``pre_layout`` from the extracted core and gives it to every lone device and
       junction probe. The error is now 0.19 to 0.20 dB at the four corners.
     - row ``model_gain`` at every corner (``runs/model/attempts.md``)
   * - 12
     - RD drawn with its width as its length is a slip that moves the transistors' gain. A model that
       read RD from the netlist would follow it and never disagree.
     - The model takes RD, CF and the bank from the design's parameters and the rest from the
       netlist, so a device drawn from the wrong parameter shows as a disagreement (0.81 to 1.08 dB).
     - the fault ``rd_length_from_width``, which must fail ``model_gain``
   * - 13
     - A sequencer that latched the last failing code would still pass every healthy die and every
       single stuck line, because those fail at one code only.
     - The logic bench includes a dead detector, which fails codes 0 to 3 and every bank unit, and it
       checks FAIL_CODE in every case.
     - the fault ``last_failing_code``, which must fail ``logic_bench``
   * - 14
     - ``sta::worst_slack_cmd`` returns seconds, so the first flow script printed 0.0000 ns at both
       corners, which reads as met with no margin.
     - The slack is formatted with ``sta::format_time``, and the reader needs exactly one setup and one
       hold line per corner.
     - row ``flow_slack_slow`` and ``flow_slack_fast``; ``tests/test_logic.py``
   * - 15
     - The kit's DRC deck flags 15 die-wide density and coverage rules on the routed sequencer alone,
       with or without the flow's fill.
     - These rules are judged on the assembled chip with its fill. ``violations`` counts the detailed
       router's errors, the antenna nets and pins and every other rule of the deck, and the run prints
       the density items as a note.
     - row ``flow_violations``; the note in the flow's output

Review of the extracted design
------------------------------

The landed design with its core drawn was read again as netlists, records and run logs, with a few
runs outside CI (a transient compression run at two settings, rf and noise at points that CI does not
visit). Every row held at every corner, but with little margin where it matters.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - high
     - CI cost 229 CPU-minutes (six testmode runs of about 22 minutes on one thread and 50 detmc
       samples of about 100 s). On a two-core machine ``.ci/run`` took 117.9 minutes against a limit of
       120.
     - A faster test path: a detector that settles in a few ns, an auto-zero that recovers within its
       cycles, and a sequence of at most 0.8 us.
     - ``time make check`` and one ``.ci/run`` on a clean clone pinned to two cores (``runs/ci/``)
   * - G2
     - medium
     - The extracted amplifier has little margin: 13.22 dB of gain at tt against 13 dB, NF 3.46 dB
       against the 3.5 dB stretch, mu 1.047 at ss_hot. FoM0 fell from 62 on the schematic to 42.
     - Not built yet. The amplifier is to be re-sized for the extracted view with mu held at 1.15 in
       every code and test state.
     - rf, noise and stab at the four corners and the crossings, once the re-sized stage exists
   * - G3
     - medium
     - mu is 0.973 at the ff_hot_wcs crossing in the test-only state S = 000, B = 100 (0.980 with the
       faster detector).
     - Not built yet. It is listed in ``signoff/pending`` as ``crossing-stab-bank``.
     - ``make crossings`` with the stab bench (``runs/crossings/summary.txt``)
   * - G4
     - low
     - The stab bench covers the code-3 bank states of the test but not the states of the steering
       comparisons (S = 011 with B = 111, S = 001 with B = 011).
     - Not built yet. These states are to be added to the stab bench with the re-sized amplifier.
     - stab bench
   * - G5
     - medium
     - At the lowest setting a transistor transient compresses about 3 dB earlier than the model's
       -8.6 dBm.
     - Not built yet. A compression bench per setting is to be compared with the model, and the model
       mended where it leaves something out.
     - a compression bench beside the model, once it exists

Review of revision 3
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - high
     - The OUT step of a steering move (47 to 136 mV at ss_hot) reached only the main follower, through
       CC, and decayed with RB CC (about 9.5 ns) times a detector gain of about 10. DET needed 80 to
       240 ns to come within 0.1 mV, far longer than a short sequence gives.
     - The replica gate takes CX through a low-pass, so the step reaches both followers as common
       mode. The follower drains are 10 fF, the DET buffer runs at 20 uA, and the stage-2 sinks take VBD
       through a 0.5 us low-pass, because stage 2 turned every kick on VBD into ten times as much at DET.
       The residual still misses 0.1 of the smallest judged step (pending row ``settle-residual``).
     - testmode at every corner, and ``make residual`` (``runs/testmode/residual.md``), which compares
       every strobe with a run whose waits are four times longer
   * - E2
     - high
     - With one or two cycles of auto-zero, the first preamplifier stage (pole near 8 ns) still held
       about 2.3 mV of the previous comparison's overdrive, enough to move the code-1 threshold over
       its limit. detmc's only auto-zero started from rest, so it could not see this.
     - Stage 1 of twiga_cmp has its own 120 uA tail, used only in test mode, 5.8 kohm loads and a
       50 fF store, so it lags DET by less than 0.5 ns. That stage let through noise up to several
       hundred MHz, so 50 fF across its outputs (XCB1) narrows the band again, and the auto-zero lasts
       three cycles (``TRACK_CYCLES`` 4). After a 60 mV overdrive the comparator keeps 0.08 to 0.18 mV
       at its inputs over the four corners, the most at ss_hot (``runs/cmp/recovery_<corner>.txt``,
       ``runs/cmp/band_sweep_ss_hot.txt``). detmc strobes a healthy code-0 step before its search.
       ``detmc_thr_below_step`` is still missed and listed in ``signoff/pending``.
     - detmc at ss_hot over 50 samples (rows ``detmc_thr_above_zero`` and ``detmc_thr_below_step``)
   * - E3
     - high
     - At 0.76 s per ns of sequence, six testmode runs of a 0.69 us deck would nearly fill 100
       CPU-minutes, and drawing the bias and comparators as netlisted would double the device count.
     - The sequence is 0.736 us from TEST to DONE and XSPICE's step control is relaxed (``xtrtol``).
       A run took 9.6 minutes at ss_hot on one thread beside idle cores
       (``runs/testmode/time/ss_hot_two_core_ci.txt``). detmc aims each search trial from the latch
       input, so a sample takes about 78 s instead of about 2 minutes. The two-core CI run takes 86
       minutes and 169 CPU-minutes, both over budget (pending rows ``detmc-time``, ``check-cpu`` and
       ``ci-two-core``). The drawn bias and comparators are not built yet.
     - ``runs/testmode/time/``, ``time make check`` and the two-core CI run (``runs/ci/``)
   * - E4
     - medium
     - FoM0 is about 129 / I (I in mA) at 14.0 dB and 3.3 dB, so a 3.5 mA budget would lower it.
     - Not built yet. The re-sized amplifier is to take the least current that meets its targets, at
       most 3.0 mA, and the README is to print FoM0 with its terms.
     - idd at tt and the README's FoM0, once the re-sized stage exists
   * - E5
     - medium
     - Shorter wiring returns only about 0.16 dB, and twiga_pass drawn as netlisted would put CB's
       Metal5 plate (about 13.5 fF) on G.
     - Not built yet. twiga_pass is to be drawn with CB's Metal5 plate on RFIN.
     - twiga_pass's own configuration, once drawn

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - medium
     - Documents omitted conditions: detector current with TEST low, mu below 1 at ss, 1.32 V, 85 C,
       detmc's cancelled detector noise, transistor compression, pad and Lg, start-up ramps.
     - Each names its condition.
     - README, datasheet, ``signoff/pending``
