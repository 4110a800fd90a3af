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

detmc decides at all six crossings in 5 to 7 trials, with the band capacitor across stage 1 and the
three-cycle auto-zero. Its nominal upper figure (threshold plus 3 sigma of noise) is 4.76 to 5.24 mV
against the 5.2 mV limit of the `detmc_thr_below_step` row, over it only at ff_cold_wcs (5.235 mV), and
its lower figure is 1.97 to 2.50 mV against at least 1 mV. These are nominal samples, and the row
itself judges 50 mismatch samples at ss_hot.
