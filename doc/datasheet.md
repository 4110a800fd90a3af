# TWIGA datasheet

TWIGA is a 7 GHz low-noise amplifier with four gain settings 3 dB apart and a built-in production test.
It runs from 1.08 to 1.32 V over a junction range of -20 to 85 C. The input is matched to 50 ohm through
an off-chip coil Lg (Q of 10), and the output drives the gate of the next stage's mixer transconductor.

Every figure here is from the first cut's schematic (commit 6f1ba90), from the run named beside it,
before the core was drawn and before the test was made offset-cancelled. The README holds the figures
of the present circuit on the extracted core.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input, through Lg from the antenna side |
| OUT | output | RF output to the mixer gate, DC level VDD minus the drop on RD |
| S2, S1, S0 | input | Steering lines, thermometer coded; S_k high dumps segment k |
| B2, B1, B0 | input | Feedback-bank lines; B_k high adds bank unit k |
| TEST | input | Test mode; low turns the detector and comparators off |
| ZERO, TRK, STRB | input | Test-mode controls from the sequencer |
| THREF, THLO, THHI | input | Tester thresholds, used only as differences, between 0 and VDD - 0.6 V |
| CLO, CHI | output | Comparator decisions, DET against HLO and HHI |
| VDD, VSS | supply | 1.08 to 1.32 V |

The sequencer `twiga_ctrl` drives S, B, ZERO, TRK and STRB through standard cells. In normal mode it
sets S and B from GAIN[1:0] as below.

| GAIN | S2 S1 S0 | B2 B1 B0 | Setting |
|---|---|---|---|
| 3 | 000 | 000 | top |
| 2 | 001 | 001 | top - 3 dB |
| 1 | 011 | 011 | top - 6 dB |
| 0 | 111 | 111 | top - 9 dB |

## Performance

From `signoff run signoff/twiga.toml`, schematic, with the source, coil, pad and mixer-gate fixtures.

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


## Test mode

With TEST high the tester applies -25 dBm at 7 GHz and a 100 MHz clock, and `twiga_ctrl` runs once from
reset. It first ties the main follower to the replica (ZERO) and holds that no-signal level. For each code
from 0 up to 3 it then applies the new steering while the bank stays at the code below, waits 12 cycles,
and strobes both comparators once. A code passes when CLO is high and CHI is low, so the step from the
level below must lie between THLO - THREF and THHI - THREF. The bank moves to the new code while the next
level is tracked. PASS rises only when all four codes pass, FAIL_CODE keeps the first code that failed,
and DONE rises 94 cycles after reset is released (961 ns in the testmode bench).

Because the bank is held during each comparison, a steering segment that is stuck or open gives no step
and fails at every corner, whatever the bank does. A step of twice the right size still passes where it
stays below THHI. The hold capacitors share each threshold step with the comparator's input section, and
the hold switches leave a small pedestal, so the thresholds that the comparators see are a little below
the pin differences (0.87 of them, and no pedestal to speak of, at tt and ss_hot).

The testmode bench drives THREF = 0.1 V, THLO = 0.102 V and THHI = 0.4 V through 1 kohm, so HLO sits
1.7 mV and HHI 267 mV above the held level. The table gives DET's no-signal level, the smallest
difference between adjacent settings, and the smallest step that the comparators judge (steering moved,
bank at the code below). The figures are from the same signoff run, on the schematic.

| Corner | DET, no signal (V) | Adjacent settings, least (mV) | Compared step, least (mV) | PASS |
|---|---|---|---|---|
| tt | 0.420 | 8.6 | 5.9 | 1 |
| ss_hot | 0.260 | 6.1 | 3.9 | 1 |
| ss_cold | 0.218 | 7.7 | 5.2 | 1 |
| ff_cold | 0.585 | 10.6 | 7.7 | 1 |

With S0 stuck high at ss_hot the step at code 3 is -0.04 mV, and the sequencer reports PASS low and
FAIL_CODE 3. The smallest healthy compared step (3.9 mV at ss_hot, code 1) stands 2.2 mV above the low
threshold, and the stuck step 1.7 mV below it. These margins hold the comparator's offset (1.16 mV,
one sigma, by its sizing) to about 1.5 sigma, so a short detector and comparator mismatch bench is still
needed before the test limits are trusted in production.

## Limitations

The core is not drawn, so no figure here comes from an extracted layout. The Python model, the logic's
own bench and flow, the detector mismatch bench and the crossing runs are not built yet; they are listed
in `signoff/pending`.
