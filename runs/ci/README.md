# CI runs

| File | Command | What it shows |
|---|---|---|
| clean_clone_6cores.txt | `.ci/run` on a clean clone with an empty HOME, pinned to six cores | green (exit 0): twiga is SIGNOFF OPEN with the detmc upper row in `signoff/pending`, twiga_core SIGNOFF PASS; 36.8 minutes wall and 202 CPU-minutes (200.9 user, 1.2 system), of which `make check` took 2174 s wall |
| clean_clone_2cores.txt | the same, pinned to cores 0 and 1, on commit b1b6199 | green (exit 0): twiga SIGNOFF OPEN with only the detmc upper row failing, as pending, twiga_core SIGNOFF PASS; 86.3 minutes wall and 168.9 CPU-minutes, with other simulations on the other six cores for its first 50 minutes |
| clean_clone_2cores_5f11593.txt | the same on commit 5f11593 | the first two-core attempt, recorded unfinished after 29 minutes |
| clean_clone_2cores_0802492.txt | the same on commit 0802492, beside idle cores | recorded unfinished after 34 minutes: the four testmode corners passed in 9.7 to 12.9 minutes each, ss_hot in 9.65 |
| clean_clone_2cores_5a17866.txt | the same on commit 5a17866, beside idle cores | green (exit 0): twiga SIGNOFF OPEN with only the detmc upper row failing (5.41 mV), as pending, twiga_core SIGNOFF PASS; 97.6 minutes wall and 190.6 CPU-minutes on a machine that ran about 1.3 to 1.5 times slower than in the earlier runs (pytest 55 s against 25 and 44 s) |
| clean_clone_2cores_ff390e4.txt | the same on commit ff390e4, beside idle cores | recorded unfinished after 52 minutes: testmode at the four corners in 10.2 to 10.8 minutes each, both stuck-line runs caught, 20 detmc samples at 77 s on average; on pace for about 74 minutes |
| clean_clone_2cores_738a8c4.txt | the same on commit 738a8c4, beside idle cores | green (exit 0): twiga SIGNOFF OPEN with only the detmc upper row failing (5.41 mV), as pending, twiga_core SIGNOFF PASS; 45.2 minutes wall and 89.0 CPU-minutes on a machine about two to three times faster than that of 5a17866 (pytest 18.7 s, testmode about 6 minutes a corner), with no reference run beside it |
| clean_clone_2cores_8c5398b.txt | the same on commit 8c5398b, beside idle cores, cloned into a temporary folder | green (exit 0): twiga SIGNOFF OPEN with only the detmc upper row failing (5.41 mV), as pending, twiga_core SIGNOFF PASS; 43.7 minutes wall and 85.7 CPU-minutes on the machine of 738a8c4, with no reference run beside it |
