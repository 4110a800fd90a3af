# CI runs

| File | Command | What it shows |
|---|---|---|
| clean_clone_6cores.txt | `.ci/run` on a clean clone with an empty HOME, pinned to six cores | green (exit 0): twiga is SIGNOFF OPEN with the detmc upper row in `signoff/pending`, twiga_core SIGNOFF PASS; 36.8 minutes wall and 202 CPU-minutes (200.9 user, 1.2 system), of which `make check` took 2174 s wall |
| clean_clone_2cores.txt | the same, pinned to cores 0 and 1, on commit 5f11593 | not finished when recorded: after 29 minutes the four testmode corners had passed (about 9.5 minutes each) and the 50 detmc samples had not started, so the run takes more than 70 minutes |
