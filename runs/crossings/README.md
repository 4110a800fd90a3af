# Crossings

`summary.txt` is what `signoff sim benches/crossings.toml rf noise stab startup idd detmc --corner
ss_cold_hv,ff_hot_lv,ss_hot_bcs,ss_cold_bcs,ff_cold_wcs,ff_hot_wcs -j 2` printed on the circuits of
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
nothing. Two blocks miss at a crossing, and both are listed in `signoff/pending`:

- stab at ff_hot_wcs gives mu of 0.973 in the test-only state S = 000, B = 100 (bank unit 2 alone at
  the top steering code). Every normal-mode code keeps mu at 1.278 or more there, and ff_cold_wcs gives
  1.001 in the same state.
- detmc at ff_cold_wcs did not decide: the amplitude changes between strobes stopped reaching DET after
  the third trial, so the search ran out of strobes and its measures failed. The other five crossings
  decided.
