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

All figures below come from the schematic (hand-written netlists with junction areas and estimated
wire loads), from `signoff run signoff/twiga.toml` as CI runs it, on the circuits of this commit
(`build/signoff/twiga/spec/table.md`). The core is not drawn yet, so no figure is from an extracted
layout. Model figures are marked.

| Figure | Specification | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Gain at 7 GHz, top setting (dB) | at least 13 at tt, 10 | 14.45 | 13.68 | 12.93 | 14.64 |
| NF at 7 GHz, top setting (dB) | at most 5 (3.5 at tt, stretch) | 3.28 | 3.91 | 3.36 | 2.92 |
| S11, top setting, 6.75 to 7.25 GHz (dB) | at most -8 | -12.45 | -12.53 | -12.07 | -11.93 |
| S11, other settings (dB) | at most -6 | -11.11 | -10.78 | -10.53 | -11.23 |
| Smallest gain step (dB) | at least 2.25 | 3.12 | 3.06 | 2.91 | 3.09 |
| Largest gain step (dB) | at most 3.75 | 3.22 | 3.18 | 3.25 | 3.17 |
| Least mu, 0.05 to 30 GHz, every setting | at least 1 | 1.35 | 1.36 | 1.39 | 1.33 |
| Detector difference between adjacent settings (mV) | at least 5 | 8.6 | 6.1 | 7.7 | 10.6 |
| Test sequencer passes | 1 | 1 | 1 | 1 | 1 |
| Start-up time after the supply ramp (us) | at most 5 | 0.0 | 0.0 | 0.0 | 0.0 |
| Core current after start-up (mA) | at least 0.5 | 2.03 | 2.03 | 1.35 | 2.08 |
| Supply current, TEST low (mA) | at most 5.5 at tt | 2.31 |  |  |  |
| Yield at ss_hot, 50 mismatch samples | at least 0.95 | | 1.00 | | |
| Test fails with S0 stuck high (project row) | 0 | | 0 | | |

The nodal model that `make size` solves gives 14.51 dB of top-setting gain at tt, against 14.45 dB on the
schematic (model, `make size`; the model row of the specification is not built yet). The steps of 3.0 dB
in the model come out between 2.91 and 3.25 dB on the schematic.

The longer mismatch run, `make mc VDD=1.08` with 300 fixed-seed samples at ss_hot
(`runs/mc/ss_hot_1.08V_300.txt`, schematic), gives a top-setting gain of 13.33 to 14.03 dB (sigma
0.10 dB) and an NF of 3.79 to 4.01 dB (sigma 0.03 dB), and every sample meets both rows.

Rows and parts still open are listed in `signoff/pending` with their reasons. None of them has a
bench yet, so none has a figure.

## Commands

The main job, one corner of the short benches (gain, S11, NF, stability and start-up), recorded under
`runs/bench/`:

```
make bench CORNER=slow VDD=1.08 TEMP=85
```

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
(each block's shortest bench at the crossings of the ranges, recorded under `runs/crossings/`) and
`make plots` (the PNG plots in `doc/`). `.ci/run` installs what CI needs and runs `make check`.

## Sign-off

The project needs `signoff`, which is installed on the build machine and judges every row of the
specification at the four corners (tt, ss_hot, ss_cold, ff_cold). Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
The locked limits are copied in `signoff/twiga.limits.toml` and must not be edited.

Other tools used: ngspice 45, Icarus Verilog 13 with its libvvp (for d_cosim), Yosys, KLayout (for the
kit's PCells), and the ihp-sg13g2 kit under `$PDK_ROOT`. The Python packages are in `requirements.txt`. Every package that
the specification names is served by PyPI, so no substitute was needed.

## Files

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block, and the generated `twiga_params.spice` |
| rtl/ | `twiga_ctrl.sv`, gain decoder and test sequencer |
| benches/ | ngspice decks, the tester include and the fixtures |
| twiga/ | Python: lookup tables, sizing, nodal model, S-parameter and NF reduction, start-up measurement, plots |
| signoff/ | The configurations (`twiga.toml` for every row, `twiga_core.toml` for the drawn core), the locked limits copy and the pending list |
| layout/ | `twiga_core.py` (gdstk script of the drawn core), `devices.py` (the kit's PCells for its passives), `rules.py` (LU.b and wide-line spacing), `plot.py` |
| tests/ | pytest cases, `tests/cases/`, the planted faults in `tests/faults/` and the test-mode fault list in `tests/faults/coverage/` |
| doc/ | Datasheet, design review table, design notes and plots |
| runs/ | Recorded make runs outside CI |
