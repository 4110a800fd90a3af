# CI runs

| File | Command | What it shows |
|---|---|---|
| clean_clone_6cores.txt | `.ci/run` on a clean clone with an empty HOME, pinned to six cores | green (exit 0): twiga is SIGNOFF OPEN with the detmc upper row in `signoff/pending`, twiga_core SIGNOFF PASS; 36.8 minutes wall and 202 CPU-minutes (200.9 user, 1.2 system), of which `make check` took 2174 s wall |

The run pinned to two cores was not made. At 202 CPU-minutes it cannot take less than 101 minutes on
two cores, over the 70-minute budget, so that budget and the 120 CPU-minute budget of `make check` are
listed in `signoff/pending`.
