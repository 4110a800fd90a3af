# Time of a testmode run

The plan gives a testmode run at most 15 minutes a corner on one thread, timed on the extracted core at
ss_hot. The files here are copies of the testmode deck that signoff wrote, run by hand with ngspice on
one thread. Each file says what was changed in its copy.

| File | What was run | What it shows |
|---|---|---|
| profile_100ns_ss_hot.txt | the first 100 ns with `rusage all`; gear, trapezoidal, trapezoidal without the comparators, trapezoidal with the schematic core | 90 % of the time is device evaluation; the extracted core and the comparators each cost about a third |
| slice_420ns_ss_hot.txt | the first 420 ns with gear at 10, 15 and 20 ps and trapezoidal at 20 ps | the step limit changes nothing; trapezoidal runs 1.5 times faster and reads the code-0 step 1.4 mV higher |
| integration_det_ss_hot.txt | the detector and bias alone with a tone on OUT, gear and trapezoidal at 10 and 2 ps | gear at the tester's step reads the tone's DET step about a tenth low; trapezoidal is within 5 % of the 2 ps reference |
| settle_ss_hot.txt, settle_ss_cold.txt | the whole sequence with trapezoidal integration, THLO - THREF of 4.0 mV and the twelve-cycle code-0 wait, with the waves written | DET is still settling when the waits of codes 1 to 3 end, so the sequence cannot be shortened much |
| ss_hot_alone.txt | `signoff sim signoff/twiga.toml testmode --corner ss_hot` alone on the machine | the time of one run of the long sequence |
| short_sequence_first_cut_ss_hot.txt | the short sequence with the old detector and comparators | the residual of the first cut, against the four-times-longer run |
| slice_200ns_old_new_ss_hot.txt | the first 200 ns with the new and with the old detector and comparators | both cost about 1.5 s per ns on this machine, so the time is not in the new blocks |
| ss_hot_two_core_ci.txt | the testmode runs of the clean-clone CI run pinned to two cores | 9.0 to 9.7 minutes a corner, within the 11-minute budget |
| step_20ps_ss_hot.txt | the whole short sequence at a 20 ps step limit beside the 10 ps one | 38 % less time, but every judged step reads 7 to 12 % low |

Attempts at the budget:

1. KLU as the linear solver: from 141 to 95 s on a 60 ns slice
   (`../extracted/attempt_before_klu.txt`, doc/design_notes.md).
2. A larger step limit: none, because truncation error sets the step (slice_420ns_ss_hot.txt).
3. Trapezoidal integration: from 536 to 364 s on a 420 ns slice; a whole run at ss_hot took 21.8 minutes (ss_hot_alone.txt).
