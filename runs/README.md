# Recorded runs

Runs that are too long for CI, or that record a failure, are kept here as the summary that the command
printed, with the per-code lines of the run log where the summary cuts them short. The runs under
`testmode/extracted/` and `crossings/` simulate the extracted core; those under `detmc/` have no core
(the detector, bias and comparators from their schematics, OUT from a source), and the others are from
the schematic.

| File | Command | What it shows |
|---|---|---|
| mc/ss_hot_1.08V_300.txt | `make mc VDD=1.08` | 300 fixed-seed mismatch samples at ss_hot |
| bench/ss_hot_1.08V_85C/summary.txt | `make bench CORNER=slow VDD=1.08 TEMP=85` | the short benches at the slow corner |
| testmode/attempt1_*.txt | `signoff sim signoff/twiga.toml testmode --corner C` (and `testmode_stuck`) | the first test-mode runs on the whole circuit: ss_cold missed seq_pass because the bottom-plate switches barely conducted with THREF at 0.6 V |
| testmode/attempt2_summary.txt | the same, second round | ss_hot missed seq_pass by 15 uV at code 1, because the zero switch passed only half the tone |
| testmode/attempt3_summary.txt | the same, third round | ss_hot missed seq_pass at code 1 again: the steering step alone was 3.4 mV against 3.5 mV on HLO |
| testmode/testmode_stuck_ss_hot.txt | `make testmode TESTMODE=testmode_stuck CORNER=slow` | steering line S0 stuck high must give seq_pass 0 |
| testmode/extracted/testmode_*.txt | `signoff sim signoff/twiga.toml testmode --corner tt,ss_hot,ss_cold,ff_cold -j 4` | the 0.736 us sequence on the extracted core with the band capacitor and the three-cycle auto-zero; seq_pass met at the four corners, and the judged steps that the logic bench and the detmc limit take |
| testmode/extracted/before_zero_wait_*.txt | the same (and `testmode_stuck`, `testmode_bank` at ss_hot), with the five-cycle code-0 wait, THLO - THREF of 2.5 mV and gear integration | seq_pass missed at ss_hot at code 0, where DET had not risen yet |
| testmode/time/ | hand-run copies of the testmode deck, described in each file | where the time of a testmode run goes, the integration methods compared, and DET's settling in each wait |
| testmode/extracted/attempt_before_klu.txt | the same, before KLU and before the detector change | ff_cold passed in 2690 s; ss_hot ran past 50 minutes |
| testmode/coverage*.{md,txt} | `make coverage` | the fault list at ss_hot on the circuit of this commit: the extracted core, and the schematic core for the open segment with its own fault-free run; the open segment escapes |
| testmode/sequence_rounds.txt | the rounds of the new sequence | the sequence on the schematic core with the first detector's sinks held biased |
| testmode/extracted/stage2_on_vbd_ss_hot.txt | `signoff sim signoff/twiga.toml testmode --corner ss_hot` | the faster detector before its stage-2 sinks were filtered: code-1 step 5.0 mV |
| testmode/extracted/stall_50ns_ss_hot.txt | the same, on the detector's first cut | ngspice found no time step in the mixer-load fixture at 50 ns |
| testmode/fixture_stall_ss_hot.txt | `signoff sim benches/blocks.toml fixture_stall --corner ss_hot` with the old and the new fixture, a hand-run copy of the dead-bias deck and hand-run variants of the fixture | the fixture alone stops at 481 ns with its rhigh's substrate pin on VSS and runs 1.7 us with the pin on the bias node |
| testmode/extracted/testmode_ss_hot_fixture_on_bias.txt | `signoff sim signoff/twiga.toml testmode --corner ss_hot` | the short sequence with the new fixture, against testmode_ss_hot.txt |
| testmode/residual/, testmode/residual.md | `make residual` at tt, ss_hot, ss_cold and ff_cold on the tree of 7691974 (THLO 0.1033 V; the paced bench does not use THLO in its steps) | the judged steps of the 0.736 us sequence against runs with every phase four times longer |
| testmode/residual/testmode_paced_ss_hot.txt | `signoff sim benches/blocks.toml testmode_paced --corner ss_hot` with the mended mixer-load fixture | the paced run at ss_hot, which used to stop at 591 ns, and its residuals against testmode/extracted/testmode_ss_hot_fixture_on_bias.txt |
| det/det_levels.txt | `signoff sim benches/blocks.toml det_levels --corner ss_hot,tt,ss_cold,ff_cold -j 4` | OUT's DC level and tone in each state of the sequence on the extracted core, and its step after a steering move (10 to 90 % in 20 to 33 ns) |
| det/det_settle_ss_hot_before.txt | `signoff sim benches/blocks.toml det_settle --corner ss_hot` | the detector of commit 716dfc1 on the short sequence with OUT driven from recorded levels: residuals up to 101 mV |
| det/det_settle_<corner>_unfiltered.txt | the same at ss_hot and ss_cold | the common-mode replica with the stage-2 sinks still on VBD: residuals up to 7.8 mV |
| cmp/recovery_ss_hot_detector_c0ad708.txt | `signoff sim benches/blocks.toml cmp_recovery --corner ss_hot --schematic` | the new comparator beside the 20 uA DET buffer: 3.8 mV left between DET and HLO after a 60 mV decision, 0.15 mV of the comparator's own |
| detmc/sample_time_ss_hot.txt | a hand-run copy of one detmc sample, and two side by side with SPARSE and KLU | 5.2 minutes a sample, the same cost with the old comparator, and KLU about 4 % faster with no noise figure |
| logic/tt.txt | `make logic` | the sequencer bench with the new levels, the reset test and the routed flow |
| detmc/noise_band_ss_hot.txt | the noise analysis of one detmc sample, run by hand | where the comparison noise comes from: two thirds the detector's, a third above 100 MHz |
| cmp/band_sweep_ss_hot.txt | `signoff sim benches/blocks.toml cmp_recovery --corner ss_hot --schematic` on copies with XCB1 and naz set | the recovery against the band capacitor and the auto-zero length |
| detmc/band_track_12_ss_hot.txt | `signoff sim signoff/twiga.toml detmc --corner ss_hot --samples 12 -j 4` | seeds 1 to 12 with the band capacitor and TRACK_CYCLES 4 beside the same seeds before |
| detmc/ss_hot_50.txt | `signoff sim signoff/twiga.toml detmc --corner ss_hot --samples 50 -j 3` | the effective low threshold over 50 fixed seeds, all decided, with each sample's figures |
| detmc/search_ss_hot.txt | `signoff sim signoff/twiga.toml detmc --corner ss_hot --samples 8 -j 2` and paired hand runs of both decks | the aimed search against the bisection on seeds 1 to 8: thresholds within each other's brackets, 4 to 6 trials against 10 to 12, and the time of each sample with the machine's load |
| detmc/thlo_50_ss_hot.txt | `signoff sim signoff/twiga.toml detmc --corner ss_hot -j 4` with THLO 0.1033 V | both detmc rows over 50 seeds with the low threshold in the middle of the gap (5.41 and 1.19 mV) |
| detmc/frontend_12_ss_hot.txt | the same with `--samples 12` on branch det-offset, and the deck's noise analysis run by hand with ZERO high and low | a quieter detector front end that leaves the upper figure where it was, and the stage 1 offset behind the spread of the healthy step |
| detmc/gain_12_ss_hot.txt | the same on branch det-gain, and testmode at ss_cold and ff_cold | stage 2 at 1.2 times the gain: the detmc window and the span of its figures grow alike |
| crossings/summary.txt | `make crossings` | each block's shortest bench at six crossings of the ranges; its detmc lines are from the earlier search |
| crossings/detmc.txt | `signoff sim benches/crossings.toml detmc --corner` (the six crossings) | detmc with the bisection search, decided at every crossing |
| crossings/detmc_aimed.txt | the same | detmc with the aimed search, decided at every crossing in 5 to 7 trials |
| model/summary.txt, model/<corner>_band.csv, model/<corner>_figures.csv | `make model` | the model bench at the four corners on the extracted core: per setting the model's gain and NF over 6.5 to 7.5 GHz, its input 1 dB compression, and the rf deck's gain at 7 GHz beside it |
| model/attempts.md | `signoff sim signoff/twiga.toml model --corner C` | the rounds of the model against the transistors, with what changed in each |
| model/fault_rd_length_from_width.txt | `signoff sim` on a patched copy (tests/faults/rd_length_from_width.patch) | the model fault: model_gain missed at the four corners |
| cmp/recovery_<corner>.txt | `signoff sim benches/blocks.toml cmp_recovery --corner C --schematic` | the low comparator in the test sequence with three auto-zero cycles: p60_own_mv and m5_own_mv are its own threshold shift after a 60 mV and a 5 mV decision, while p60_join_mv and m5_join_mv are what the track-and-hold leaves between DET and HLO at the end of the auto-zero |
| cmp/overdrive_<corner>.txt | `signoff sim benches/blocks.toml cmp_overdrive --corner C --schematic`, on the comparator before XCB1 with two auto-zero cycles (not run since) | the low comparator alone from ideal sources: residue after a 60 mV comparison, the lag behind a moving DET, and its supply current with TEST low (idle_ua) |
| cmp/*_before.txt | the same benches on the comparator of commit 1038334 | the 8 ns stage 1 pole that left 3.5 mV after two auto-zero cycles |
| cmp/idd_tt.txt | `signoff sim signoff/twiga.toml idd --corner tt` | the supply current with TEST low before and after the comparator's output latch was given a state |
