# TWIGA

TWIGA is a 7 GHz capacitive-feedback low-noise amplifier on IHP SG13G2 for the receive input of a
body-worn ranging radio. A common-source sg13_lv_nmos stage M1 drives a cascode split into segments, and
each segment either delivers its signal current to the rppd load or dumps it into VDD. That gives four
gain settings 3 dB apart while M1 keeps its bias, its noise and its input capacitance. A cap_cmim
capacitor CF from OUT to the gate sets the input resistance through the Miller effect, and a small bank
of feedback capacitance is switched together with the steering so that the match holds in every setting.
A production test mode checks the four settings and each bank unit from DC pins and one -25 dBm tone at
7 GHz, with an offset-cancelled comparison. The supply is 1.08 to 1.32 V and the junction runs from -20 to
85 C. The core (M1, the cascode devices, CF, the bank and the RFB branch) is drawn by
`layout/twiga_core.py`, and every row of the specification runs on its extracted netlist.

Every figure is taken with Lg of 2.516 nH (Q 10) and 60 fF of pad and ESD capacitance at RFIN. With 100 fF
the top-setting S11 misses the specification at ss_cold.

```
                 off-chip                    twiga (analog top)
 50 ohm --- Lg (Q=10) ---+-- RFIN --[CB]--+-- G ------------+----------------+
 source                  |                |                 |                |
                     pad + ESD            RG           [CF + bank]      [RFB + CDC]
                      estimate            |                 |                |
                                         VB1      M1 -> steered cascode -> OUT --> mixer gate
                                                   (load / dump segments)  |
 twiga_bias  (constant gm, start-up) ---> VB1, VCAS, VBD                 RD, detector input
 twiga_steer (cascode gate drivers and decoupling) <--- S[2:0]
 twiga_det   (AC-coupled follower rectifier and replica, two gain stages, zero switch,
              track-and-hold with threshold injection) ---> DET, HLO, HHI
 twiga_cmp x2 (auto-zeroed three-stage preamplifier, StrongARM) DET vs HLO -> CLO, DET vs HHI -> CHI
 twiga_ctrl  (SystemVerilog) gain[1:0], test, clk, rst_n ---> s[2:0], b[2:0], zero, trk, az, strb, pass, fail_code, done
```

## Results

The figures below come from the whole `signoff run` of `.ci/run` on a clean clone at commit 5a17866
(`runs/ci/clean_clone_2cores_5a17866.txt`), with twiga_core as its extracted layout and every other block as its
schematic (hand-written netlists with junction areas). The test-mode runs are recorded under
`runs/testmode/extracted/`, `runs/testmode/coverage_*` and `runs/detmc/`.

| Figure | Specification | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Gain at 7 GHz, top setting (dB) | at least 13 at tt, 10 | 13.21 | 12.31 | 11.55 | 13.57 |
| NF at 7 GHz, top setting (dB) | at most 5 (3.5 at tt, stretch) | 3.45 | 4.17 | 3.66 | 3.02 |
| S11, top setting, 6.75 to 7.25 GHz (dB) | at most -8 | -13.55 | -12.56 | -12.27 | -13.15 |
| S11, other settings (dB) | at most -6 | -10.40 | -10.16 | -10.00 | -10.68 |
| Smallest gain step (dB) | at least 2.25 | 3.01 | 2.94 | 2.70 | 3.02 |
| Largest gain step (dB) | at most 3.75 | 3.18 | 3.12 | 3.18 | 3.14 |
| Least mu, 0.05 to 30 GHz, codes and test bank states | at least 1 | 1.07 | 1.05 | 1.13 | 1.14 |
| Detector difference between adjacent settings (mV) | at least 5 | 14.5 | 10.7 | 14.3 | 17.9 |
| Test sequencer passes | 1 | 1 | 1 | 1 | 1 |
| Smallest judged step (mV, `runs/testmode/extracted/`) | | 8.0 | 8.0 | 6.2 | 9.1 |
| Start-up time after a 1 us or 100 us supply ramp (us) | at most 5 | 0.0 | 0.0 | 0.0 | 0.0 |
| Core current after start-up (mA) | at least 0.5 | 2.03 | 2.03 | 1.35 | 2.08 |
| Supply current, TEST low (mA) | at most 5.5 at tt | 2.35 |  |  |  |
| Share of 50 mismatch samples meeting the gain and NF rows | at least 0.95 at ss_hot | | 1.00 | | |
| Test fails with S0 stuck high (project row) | 0 | | 0 | | |
| Test fails with B0 stuck low (project row) | 0 | | 0 | | |
| Effective low threshold, mean less 3 sigma with noise (mV, project row) | at least 1 | | 1.19 | | |
| Effective low threshold, mean plus 3 sigma with noise (mV, project row) | at most 5.2 | | 5.41 (missed, pending) | | |
| Model against transistors, top-setting gain at 7 GHz (dB, model bench) | at most 0.5 | 0.20 | 0.20 | 0.19 | 0.20 |
| Input 1 dB compression, lowest setting, from the model (dBm, stretch) | at least -15 | -8.5 | -8.6 | -10.1 | -9.6 |
| Sequencer bench failures (RTL in Icarus) | 0 | 0 | | | |
| Unknown outputs after reset, TEST high and low (RTL in Icarus) | 0 | 0 | | | |
| Routing and DRC violations of the routed sequencer | 0 | 0 | | | |
| Worst setup or hold slack, slow and fast library corners, 5 % derate (ns) | at least 0 | 0.36 (slow), 0.09 (fast) | | | |

The supply current with TEST low is 2.35 mA at tt, down from 2.37 mA. The DET buffer draws 12 uA
more, and the comparators' output latches no longer rest at their midpoint, which saved 53 uA.

The test passes at every corner. The sequencer's waits are START 6, TRACK 4, ZERO_WAIT 4, WAIT 3,
TOP_WAIT 4 and LEVEL_WAIT 2 cycles of 10 ns, so DONE rises 736 ns after TEST. The smallest judged step
is 6.22 mV (ss_cold, code 1, `runs/testmode/extracted/testmode_ss_cold.txt`), and the upper detmc
limit is that step less 1 mV, rounded down to 5.2 mV. The tester sets THLO - THREF to 3.3 mV, which
puts the effective low threshold at 3.04 mV on average over 50 samples at ss_hot, midway between a
zero step and that step (`runs/detmc/thlo_50_ss_hot.txt`). detmc takes its noise with the hold tracking
DET, which cancels the detector's noise, so both detmc figures are optimistic, and with that noise counted
the lower detmc row is missed as well. The tester integrates
with the trapezoidal rule at a 10 ps step limit (doc/design_notes.md).
Against runs with every phase four times longer at the four corners, code 3's steering step reads
6.5, 3.1, 16.6 and 6.3 mV low at tt, ss_hot, ss_cold and ff_cold, and the bank steps 0.2 to 1.3 mV low
(`runs/testmode/residual.md`), so DET is still settling at the steering strobes, and the residual
stays in `signoff/pending`. OUT itself reaches 90 % of
a steering step only 21 to 33 ns after the move (`runs/det/det_levels.txt`), against a wait of 30 ns.

`make coverage` runs the test's fault list at ss_hot (`runs/testmode/coverage.md`). It catches a stuck
steering line, a stuck bank line, a dead bias block, a dead DET buffer and, with the faster detector, the open load cascode of segment 2,
whose code-1 step falls to 2.0 mV against 8.9 mV on the fault-free schematic core (that case runs on
the schematic core, because the fault is a patch to the core's netlist). With the bias block's supply
open every judged step stays within 3.1 mV of zero and the test fails at code 0 (rerun with the
three-cycle auto-zero). That run used to stop
at 491 ns, where ngspice found no time step in the mixer-load fixture. The fixture's rhigh now has its
substrate pin on the bias node (doc/design_notes.md), and `benches/fixture_stall.sp` runs the fixture
alone through the tester's edges (`runs/testmode/fixture_stall_ss_hot.txt`).

The drawn core passes the kit's DRC and LVS (`signoff run signoff/twiga_core.toml`), and its own row,
the core's voltage gain OUT/G at 7 GHz at the top code, is at least 3.3 dB at every corner. Its
extracted wiring is 23.4 fF on OUT (budget 25 fF) and 16.6 fF on G (budget 15 fF). The extraction costs
1.6 dB of top-setting gain against the schematic, 1.2 dB from the wiring and 0.4 dB because each finger
is simulated as a device of its own (doc/design_notes.md). The layout is shown in
`doc/twiga_core_layout.png`.

The crossings of the ranges are recorded in `runs/crossings/`. One test-only bank state (S = 000, B = 100)
falls below a mu of 1 at two crossings: 0.980 at ff_hot_wcs, and below 1 at ss, 1.32 V, 85 C with wcs
passives, which the crossings run does not cover. detmc decides at all six crossings.

The model rows come from `make model` (`runs/model/summary.txt`), which runs the model bench at the
four corners. `twiga/model.py` simulates a lone M1 finger, the cascode fingers, the junctions of the
extracted core and the passives at the corner's node voltages, sums the wiring per net from the
extracted netlist and solves the nodal model with no trim. It gives 13.42 dB of top-setting gain at tt
against 13.22 dB from the rf deck, and NF 3.20 dB against 3.46 dB from `.noise`. In the model the lowest
setting compresses at -8.6 dBm at tt and -10.1 dBm at worst (ss_cold); a transistor transient compresses
about 3 dB earlier. The top setting at ss_hot compresses at
-14.2 dBm, where OUT runs out of headroom. The attempts are in `runs/model/attempts.md`.

The sequencer rows come from `make logic` (`runs/logic/tt.txt`). The bench drives twiga_ctrl with a
behavioural detector built from the judged steps of the extracted-core testmode runs at each corner,
and checks PASS, FAIL_CODE and DONE for the healthy die, every steering and bank line stuck high and
low, a dead detector and an oversized step, plus the normal-mode decoder. The flow (`flow/run.sh`) runs
the kit's stock OpenROAD flow at 100 MHz. Its violation count leaves out 15 die-wide density and
coverage rules of the kit's deck (the metal fill densities), which are judged on the assembled chip.
The figures above are from the RTL in Icarus and the routed netlist in OpenSTA, not from SPICE.

Rows and parts still open are listed in `signoff/pending` with their reasons and best figures.

`doc/datasheet.md` is generated by `make datasheet` from the last whole `signoff run` (its
`build/signoff/twiga/spec/` and `build/signoff/twiga_core/spec/` tables), the model's records under
`runs/model/`, and the test-mode records named above. Each figure there names its run and whether it
comes from the extracted core, the schematic or the model.

## Test-path budgets

| Budget | Limit | Measured | Run |
|---|---|---|---|
| TEST high to DONE | at most 0.8 us | 0.736 us | `runs/testmode/extracted/testmode_<corner>.txt` (DONE at 751 ns, TEST at 15 ns) |
| A testmode run at ss_hot on the extracted core, one thread | at most 11 minutes | 9.65 minutes (0.736 us sequence) in the two-core CI run of 0802492 beside idle cores; 16.3 minutes in that of b1b6199 with six other simulations beside it; 14.9 minutes in that of 5a17866 beside idle cores on a slower machine | `runs/ci/clean_clone_2cores_0802492.txt`, `runs/ci/clean_clone_2cores.txt`, `runs/ci/clean_clone_2cores_5a17866.txt` |
| A detmc sample at ss_hot | at most 45 s | 64 to 140 s, mean 78 s, two side by side on two cores in the CI run of b1b6199 (4 to 6 search trials); 80 to 131 s, mean 104 s, in that of 5a17866 | `runs/detmc/ss_hot_50.txt`, `runs/detmc/search_ss_hot.txt`, `runs/ci/clean_clone_2cores_5a17866.txt` |
| `time make check` | at most 120 CPU-minutes | 169 CPU-minutes for the whole `.ci/run` on two cores at b1b6199 (202 before the aimed search); 190.6 at 5a17866 on a slower machine | `runs/ci/clean_clone_2cores.txt`, `runs/ci/clean_clone_2cores_5a17866.txt` |
| `.ci/run` on a clean clone pinned to two cores | at most 70 minutes | 86.3 minutes, green, at b1b6199; 97.6 minutes, green, at 5a17866 beside idle cores on a slower machine | `runs/ci/clean_clone_2cores.txt`, `runs/ci/clean_clone_2cores_5a17866.txt` |

The times depend strongly on the load, even on cores of their own. In the two-core run of b1b6199 six
other simulations shared the machine for its first 50 minutes, and its testmode runs took 14 to 17
minutes against 9.0 to 9.7 minutes in the earlier run beside idle cores. The run of 5a17866 had the
machine to itself, yet its pytest took 55 s against 25 and 44 s before and its testmode runs 13 to 15
minutes, so the machine itself ran slower. Six testmode runs and 50 detmc samples
make most of CI, so the missed budgets are in `signoff/pending` with their runs.

## Commands

On a fresh machine one set-up command makes the virtual environment `build/venv` with the packages of
`requirements.txt`, and every target below runs in it (the system's tools, the kit and `signoff` must
already be installed, as `.ci/run` checks):

```
make setup
```

The main job, one corner of the short benches (gain, S11, NF, stability and start-up), recorded under
`runs/bench/`. It draws the core first if `build/gds/twiga_core.gds` is missing:

```
make bench CORNER=slow VDD=1.08 TEMP=85
```

`signoff sim --corner` replaces the corners of every row, so at any corner other than tt the rows
that the specification sets at typical only (top-setting gain of 13 dB and the 3.5 dB NF stretch)
are judged at that corner as well. They can read as missed there, and the command then exits 1
although every row of that corner is met. In the run of
`runs/bench/ss_hot_1.08V_85C/summary.txt`, for example, every row of ss_hot is met and the make target
still fails on `gain_top_typ` (12.33 dB against 13) and `nf_typ` (4.18 dB against 3.5).

The test command, which runs the pytest cases and then `signoff run` whole on every configuration in
`signoff/`:

```
make check
```

Other targets are `make luts` (the sg13_lv_nmos tables), `make size` (writes
`spice/twiga_params.spice`), `make layout` (builds `build/gds/twiga_core.gds`), `make rules` (our own
measurement of LU.b and the wide-line spacing on that GDS), `make layout-png` (the layout picture in
`doc/`), `make mc VDD=1.08` (300 fixed-seed mismatch samples at ss_hot), `make testmode` (the tester
sequence in transient, `TESTMODE=testmode_stuck` or `testmode_bank` for a stuck steering or bank line),
`make coverage` (the test-mode fault list at ss_hot, recorded under `runs/testmode/`), `make crossings`
(each block's shortest bench at the crossings of the ranges, recorded under `runs/crossings/`),
`make residual` (the settling residual at every strobe of the test sequence, against a run with every
wait four times longer, at the four corners, recorded in `runs/testmode/residual.md`),
`make model` (the Python model's gain, S11 and NF over the band and its figures per setting at each
corner, recorded under `runs/model/`) and `make plots` (the PNG plots in `doc/`, drawn from the records
under `runs/model/` and `runs/testmode/extracted/` with no simulation) and `make logic` (the sequencer's
bench, reset test and routed flow, about 1.5 minutes). `.ci/run` installs what CI needs
and runs `make check`.

The datasheet, after `signoff run` has been run whole on both configurations and `make model` has written
its records:

```
make datasheet
```

It also redraws the plots, and fails with a plain message when an input is missing or cannot be read.
`SIGNOFF_RUN=DIR` reads another run's folder (for example the `--out` folder of a `signoff sim`, with
`twiga/` and `twiga_core/` under it) and `MODEL_RUNS=DIR` other model records.

## Sign-off

The project needs `signoff`, which is installed on the build machine and judges every row of the
specification at the four corners (tt, ss_hot, ss_cold, ff_cold). Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
The locked limits are copied in `signoff/twiga.limits.toml` and must not be edited.
In the last CI run twiga_core is SIGNOFF PASS and twiga is SIGNOFF OPEN: every locked row is met, and
the one failing item is the project row `detmc_thr_below_step` (`runs/ci/clean_clone_2cores_5a17866.txt`).

Other tools used: ngspice 45, Icarus Verilog 13 with its libvvp (for d_cosim and the sequencer's
benches), Yosys, KLayout (for the kit's PCells), OpenROAD-flow-scripts under `$FLOW_HOME` (for the
sequencer's flow), and the ihp-sg13g2 kit under `$PDK_ROOT`. The Python packages are in `requirements.txt`. Every package that
the specification names is served by PyPI, so no substitute was needed.

## Files

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block, and the generated `twiga_params.spice` |
| rtl/ | `twiga_ctrl.sv`, gain decoder and test sequencer |
| benches/ | ngspice decks, the tester include, the fixtures and the sequencer's SystemVerilog benches |
| flow/ | OpenROAD flow configuration, SDC and script of twiga_ctrl |
| twiga/ | Python: lookup tables, sizing, nodal model, the model bench (`model.py`), S-parameter and NF reduction, start-up measurement, coverage, the logic benches' runner, datasheet and plots |
| signoff/ | The configurations (`twiga.toml` for every row, `twiga_core.toml` for the drawn core), the locked limits copy and the pending list |
| layout/ | `twiga_core.py` (gdstk script of the drawn core), `devices.py` (the kit's PCells for its passives), `rules.py` (LU.b and wide-line spacing), `plot.py` |
| tests/ | pytest cases, `tests/cases/`, the planted faults in `tests/faults/`, the test-mode fault list in `tests/faults/coverage/` and the planted RTL bugs of the logic tests in `tests/faults/logic/` |
| doc/ | Datasheet, design review table, design notes and plots |
| runs/ | Recorded make runs outside CI |
