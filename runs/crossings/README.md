# Crossings

`summary.txt` is what `signoff sim benches/crossings.toml rf noise stab startup idd detmc --corner
ss_cold_hv,ff_hot_lv,ss_hot_bcs,ss_cold_bcs,ff_cold_wcs,ff_hot_wcs -j 4` printed on the circuits of
this commit, the command that `make crossings` runs. twiga_core is the extracted layout, every other
block its schematic.

| Crossing | Process | VDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 | -20 | wcs |
| ff_hot_lv | ff | 1.08 | 85 | bcs |
| ss_hot_bcs | ss | 1.08 | 85 | bcs |
| ss_cold_bcs | ss | 1.08 | -20 | bcs |
| ff_cold_wcs | ff | 1.32 | -20 | wcs |
| ff_hot_wcs | ff | 1.08 | 85 | wcs |

The rows gain_top_typ and nf_typ hold at the typical corner alone, so their "missed" lines here judge
nothing. One block misses at a crossing, and it is listed in `signoff/pending`:

- stab at ff_hot_wcs gives mu of 0.980 in the test-only state S = 000, B = 100 (bank unit 2 alone at
  the top steering code). Every normal-mode code keeps mu at 1.263 or more there.

detmc decides at all six crossings in 5 to 8 trials, with the band capacitor across stage 1, the
three-cycle auto-zero and THLO - THREF at 3.3 mV. Its nominal upper figure (threshold plus 3 sigma of
noise) is 4.16 to 4.60 mV against the 5.2 mV limit of the `detmc_thr_below_step` row, and its lower
figure is 1.37 to 1.84 mV against at least 1 mV. These are nominal samples, and the row itself judges
50 mismatch samples at ss_hot. From each crossing's post.log (python3 -m twiga.detmc) of the run that
wrote `summary.txt`:

| Crossing | trials | thr_lo_mv | thr_lo_low_mv | thr_lo_high_mv | resolution_mv |
|---|---|---|---|---|---|
| ss_cold_hv | 7 | 3.0288 | 1.7677 | 4.2898 | 0.0999 |
| ff_hot_lv | 6 | 2.9405 | 1.5786 | 4.3023 | 0.0797 |
| ss_hot_bcs | 5 | 2.7648 | 1.3689 | 4.1607 | 0.0622 |
| ss_cold_bcs | 6 | 2.8622 | 1.5350 | 4.1894 | 0.0552 |
| ff_cold_wcs | 6 | 3.1814 | 1.7597 | 4.6032 | 0.0559 |
| ff_hot_wcs | 8 | 3.1559 | 1.8430 | 4.4688 | 0.0538 |
