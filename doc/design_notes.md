# TWIGA design notes

Each entry is a failure that we met while building the first cut, with its cause and the fix.

## Lookup tables gave too little gate capacitance

The first sizing put the top-code S11 several dB off the transistor run. The PSP model's intrinsic
capacitances leave out the gate overlaps and the junctions, and the tables held only the intrinsic part.
`twiga/luts.py` now adds the overlap and junction capacitances to Cgg and the drain capacitance, and
`make size` closes the rest with a small trim fitted to one transistor run of the whole top.

## A default parameter replaced the sized value

An included file carried its own `.param` value for a size that `make size` also writes, and that
definition won, so the transistors ran with the wrong value. Sizes now come only from
`spice/twiga_params.spice`, and no leaf defines a parameter of its own.

## Dumped segments counted from the wrong end

The sizing script and the netlist disagreed on which segment each thermometer line dumps, so the model's
steps looked right and the transistor steps did not. The segment index now follows the thermometer
lines exactly as the core wires them, and the planted fault `swapped_segment_lines` swaps two of them to
show that the rf step rows catch the error.

## The simplex search wandered

Nelder-Mead over CF, RFB and Lg together settled in flat regions where mu sat exactly on its limit and
the gain was low. We now search a grid of CF against RFB first, tune Lg for each point, and polish only
the best point.

## A negative trim broke the low-frequency mu

The trim that fits the nodal model to the transistor run can come out as a negative conductance. Applied
at every frequency, it made the model's input lossless near 1 GHz and mu fell below 1 where the
transistors are stable. The trim conductance now grows as f^2 up to 7 GHz and stays there, like gate and
channel resistance, and it is noiseless. The mu budget of 1.1 is held above 0.5 GHz, because the input is
nearly lossless below that in every model.

## The comparator took half of each threshold

The first comparator had a 50 kohm and 200 fF section in front of each gate, to give both gates the same
kick when the tail turns on. The section's capacitor sat in parallel with the 200 fF hold capacitor, so a
300 mV step on the bottom plate moved HHI by only 143 mV (testmode bench at tt, schematic). Removing the
capacitors let the kick through unequally, because DET is a driven node while HLO is a capacitor on a
resistive bottom plate, and the comparator then read DET above HLO with DET 20 mV below it (a comparator
bench at ss_hot and tt with 1 pF on the HLO side). The sections are back with 100 fF behind 50 kohm, and
the hold capacitors are 1 pF, so each gate takes the same kick and 0.87 of a threshold step arrives
on HLO and HHI. The comparator then decides 1 mV either way at ss_hot, tt and ff_cold on the same bench.

## The detector ran out of headroom at ss_cold

DET sat at 65 mV at ss_cold (testmode bench, schematic), which left the DET sinks in triode, and the hold
capacitors could not follow DET down. The rhigh loads of the gain stages drift against the sink currents,
which follow the bias's rppd reference, so the second-stage drop grew to 0.65 V. The loads and the
degeneration are now rppd, the second-stage drop is sized for 0.40 V at tt, and the DET buffer is a wide
short device in weak inversion. DET now sits between 0.22 V (ss_cold) and 0.58 V (ff_cold).

## The bottom-plate switches stopped near mid-rail

With THREF at 0.6 V the transmission gates that tie the hold capacitors' bottom plates to THREF barely
conducted at 1.08 V and -20 C, because both devices then see less than 0.5 V of gate drive. The bottom
plates drifted by 80 mV during tracking and HLO sat 50 mV above the held level. The threshold pins must
lie below VDD - 0.6 V, and the testmode bench uses THREF = 0.1 V, THLO = 0.104 V and THHI = 0.4 V.

## The zero switch starved the follower at ss_hot

OUT sits about 0.4 V below VDD, so the NMOS half of the zero switch never conducts and the 4 um PMOS
passed only 0.52 of the tone to the follower gate at ss_hot (0.81 at tt, detector-alone transient). The
rectified level goes with the square of that, and the smallest compared step at ss_hot came out at
3.5 mV against a 3.5 mV threshold (runs/testmode/attempt2_summary.txt). The PMOS is now 12 um in four
fingers with its shared drain on the gate, the NMOS is minimum, and the gate sees 0.81 of the tone at
ss_hot. The detector model's slope factor was rescaled to match, which lowers the gain of the stages to
5 so that they stay linear at the top code at ff_cold.

## The steering step at code 1 is small at ss_hot

With the bank held at the code below, the comparators judge the steering part of each step alone. At
ss_hot the bank carries 2.5 mV of the 5.9 mV step from code 0 to code 1, and the steering part was 3.4 mV
against a low threshold that arrived as 3.5 mV on HLO (runs/testmode/attempt3_summary.txt). The
testmode bench now sets THLO 2 mV above THREF, which puts the low threshold between the stuck case
(-0.04 mV) and the smallest healthy step (3.9 mV) with about 2 mV either side. A larger steering share at
the low codes would need a new solve of the steering and bank split in `make size`.

## DET is kicked by the track switches

When TRK falls, the gate overlap of the two hold switches pulls DET down by about 90 mV for a few hundred
picoseconds, because DET is a follower output with little capacitance. A level read at the edge is wrong.
The testmode bench reads DET, HLO and HHI 1 ns before each TRK fall and each strobe.

## Comparison in an ngspice `let`

`let x = a > b` in a control block is an output redirect in ngspice, and writes a file named after `b`.
The benches use `gt`.

## d_cosim port order

Icarus sees the ports of `twiga_ctrl` in declaration order, with each vector's bits most significant
first, so the bridges list them that way. XSPICE bridges default to 1 ns edges, so the bench gives them
50 ps and every line then passes a kit buffer.

## Capacitor tabs stopped short of the plate

The kit's cap_cmim PCell insets the top plate from the MIM layer by 5 to 515 nm, so a TopMetal1 tab drawn
to the MIM edge stopped 0.135 um short of the plate (TM1.b) and left NB open. The tabs now run into the
middle of the plate.

## Dummies and substrate returns in LVS

The row-end dummy fingers of the cascode row (drain and source on X, gate on VSS) are not dropped by the
LVS compare, so the schematic carries them as `XDUM`. M1's sources and the rhigh ends first reached VSS
only through the substrate, which LVS reads as open. The three tie strips are now joined in metal.

## Small rule slips while drawing

A tie strip sat 0.25 um from the rhigh returns' pSD (pSD.b) and moved 0.3 um down. The CDC tab was 1.6 um
wide and is now at least 1.64 um (TM1.a). A G via stack landed on the X Metal2 column and shorted G to X,
so the stack moved 2 um aside. The G line and a gate link on Metal5 left a 0.04 um notch (M5.b). Tie
contacts off the 5 nm grid broke Cnt.b and CntB.h1, and their start positions are now snapped.

## A finger lost after resizing

Each drain strip of the cascode row serves two fingers, so an odd total of dumped fingers cannot be
drawn. A resize produced one and the script silently dropped a finger. `make size` now keeps the total
even and the script refuses an odd count.

## The extracted core lost 1.6 dB of gain

On the extracted core the top-code gain fell from 14.85 to 13.22 dB at tt (first layout, `signoff sim
signoff/twiga.toml rf --corner tt`). Removing one net's extracted wiring at a time gives back 0.38 dB on
G, 0.36 dB on OUT, 0.27 dB on X, 0.15 dB on VDD and 0.08 dB on the RFB node, 1.17 dB in all. The other
0.44 dB comes from the extraction writing each finger as its own device, which the kit's model gives
about 27 % more gate capacitance than one device of 14 fingers (96.6 against 75.8 fF for M1 at 2 mA).
`make size` now carries the extracted wiring (G 12 fF, X 36 fF, OUT 23 fF) in its nodal model and in the
transistor run that it trims to, which puts the sizing back on the extracted match. Raising M1's current
to 2.4 mA inside the core budget was tried and gave 13.11 dB at tt on the extracted core, slightly less,
because the wider M1 adds gate capacitance at G, so the current stays at 2.0 mA.

## Cutting the detector's sinks moved VBD

We first kept the sink gates biased with TEST low and cut the sinks at their drains. When TEST rose the
sinks came out of triode and dumped their channel charge onto VBD, which rose by 70 mV at ss_hot and took
hundreds of nanoseconds to recover on 1 uA. Steering the sink current into VDD instead still left
0.8 mV on VBD, and DET slewed down from about 1.05 V for over 100 ns, so the first auto-zero stored the
lag. The detector now runs with TEST low (steering drew the same current anyway), and the hold switches
track DET while TEST is low, so nothing is charging when the test starts. The VBD diode is now 8 units
(8 uA) so that VBD is stiffer. The comparators' own bias diode always runs and their tails are cut in
series with TEST low, because switching the diode charged the tail gates for about 300 ns.

## The first preamplifier settled too slowly

The first auto-zeroed preamplifier had 75 to 100 kohm loads, a stage-1 pole near 44 ns and an RC
reference for the stores. The pole left up to 1.9 mV of input error after the 70 ns auto-zero, and the
reference was kicked to about 0.48 V and took 500 ns to recover. The stages now have 24-unit tails,
25 kohm loads and 200 fF stores (a pole near 8 ns), and the reference is a replica of one stage output.
Stage 1 then passed too much noise above its pole (0.195 mV at the input), so its pair grew to 40 fingers
of 0.5 um and 50 fF across its outputs keeps the noise band near the pole (0.125 mV, `.noise` of the
first stage in the detmc bench, an estimate).

## A fully loaded bank at the top steering code is unstable

Judging the bank units one after another from B = 111 at S = 000 visits states that the amplifier never
uses in normal mode. With all three units on at the top steering code mu falls to 0.898 at ss_hot and
1.005 at ff_cold, and B = 011 gives 1.038 at ss_hot (stab bench, schematic). The sequencer therefore
judges each unit alone: it tracks with one unit on, removes it and strobes. A unit alone keeps mu at
1.112 or more, and the stab bench covers those three states.

## The detector's step response has a tail

With no tone, a code change still reads on DET after the settling wait, because the detector's response
to the DC step at OUT has a tail of roughly 200 ns. At code 3, the largest DC step, the residual after
24 cycles was -0.53 mV against the 0.1-of-the-smallest-step budget of 0.41 mV (scratch no-tone deck on
the schematic). The wait after code 3 is 24 cycles.

## The test started on a charging bias

With TEST now low through the operating point, the first-cut detector let DET fall by 227 mV between the
zero hold and code 0, because its sinks started from 0 V when TEST rose (review D1). The testmode bench
prints `zero_drift_mv`, the drift of DET across the zero phase, so that a bias still charging shows.

## The detmc search was too slow for CI

The first detmc bench spent nine transients of 266 ns at a 20 ps step on each sample, 3.5 to 4 minutes
of CPU, so 50 samples took about 3 CPU-hours. It now runs one cheap no-tone trial with a 100 ps step and
then a single 20 ps transient that pauses after each strobe, changes the tone amplitude and resumes,
bisecting within 0.6 mV of the hold's own threshold step. A sample costs about 77 s of CPU at ss_hot
with a resolution of 0.1 mV or better, and on the seeds run both ways the two benches agree within the
old bench's bracket. A coarser step is not an option while the tone is on: at 21.5 mV of tone the DET
step read 1.65 mV at 20 ps, 0.99 mV at 35 ps and 0.68 mV at 50 ps.

## The comparator recovers slowly from its hold

After the hold the preamplifier chain sits against HLO's threshold step of about 1.8 mV, which
overloads it. Fifty nanoseconds after ZERO falls its gain from DET minus HLO to the latch was about 73,
against 152 from 110 ns on. A detmc version that strobed at 180 ns mixed the two states and moved the
threshold by up to 0.06 mV, so the first strobe stays at the twelve-cycle settle. Comparisons that the
sequencer makes after a five-cycle wait (code 0 and the bank units) may see a threshold a few hundredths
of a millivolt away from the detmc figure.

## ngspice pauses in a transient

`stop when time = T` was passed over at the first two pauses of the detmc transient, while
`stop when time > T`, with `delete all` before each `resume`, paused every time. A vector made with
`let` after an analysis lives in that analysis's plot and is gone once the next one starts, so the
search keeps its state in vectors defined before the first analysis.

## The zero switch lost its drive at the top codes

The zero clamp's pass PMOS had OUT's own DC level as its source, so its drive fell as OUT dropped with
the gain code. At ss_hot the follower gate saw 0.93 of OUT's tone at code 0 and 0.83 at the top code
(0.64 at ss_cold), which compressed the top steps (review C4). The detector input is now AC coupled
through 600 fF with both follower gates returned to VDD through 30 kohm rppd, so the zero switch sees
VDD at every code and the gate sees 0.91 to 0.92 of the tone at every OUT level (detector-alone decks at
ss_hot, ss_cold and ff_cold). OUT's DC step after a code change now reaches the followers only as a
pulse of about 10 ns, so the replica low-pass is gone. After a 120 mV step DET is within 0.17 mV of its
final level at 120 ns.

## The second stage ran into triode at ff_cold

With the higher gain, the load on the DI side of the second stage pushed XGA into triode at the top
code at ff_cold, and the top step came out at 46 mV where about 90 mV was expected (detector-alone deck).
That side needs no load, so XGA's drain now goes to VDD.

## The detector model overstated the follower

Only 0.45 (ff_cold) to 0.57 (ss_hot) of the n UT ln I0 law's shift reaches the first stage, measured on
the detector alone, so the sizing's linear-range limit was about twice too cautious. With that share in
`twiga/size_det.py` the chain gain rose from about 5 to 15 in model terms, about 1.7 times at code 0 at
ss_hot in simulation.

## A testmode run on the extracted core is slow

A testmode run took over 50 minutes at ss_hot and 45 minutes at ff_cold on one thread once the core was
extracted and the comparators had their preamplifiers (`signoff sim signoff/twiga.toml testmode`). On a
60 ns slice of the same deck at ss_hot the extracted core cost 141 s against 53 s with the schematic
core, and removing both comparators brought it to 69 s, because the extraction writes every finger as a
device of its own and each comparator grew a preamplifier of about 40 devices. KLU as the linear solver
took the slice to 95 s with the same step control, so the tester uses it (the deck has no `.noise`,
which KLU breaks).

## The code-0 comparison came before DET had risen

With the extracted core the test failed at ss_hot (seq_pass 0, `runs/testmode/extracted/`, before the
change below). The code-0 comparison came five cycles after ZERO fell, when DET was still 6.4 mV below
the level that it settles to, so the judged step read 4.2 mV. The settled step was 10.6 mV. After ZERO
falls DET rises through the follower and the AC coupling, and the preamplifiers are still leaving the
overload of the hold's threshold step. Code 0 now waits twelve cycles (ZERO_WAIT_CYCLES), which is the
settle that the detmc bench already gave its first strobe. On a deck of the same circuit at ss_hot, DET
was within 0.3 mV of its strobe value 89 ns after the hold (ss_hot and ss_cold). The code-0 step then
read 12.2 mV at ss_hot and 21.5 mV at ss_cold, and both runs passed. The wave decks are recorded in
`runs/testmode/time/settle_ss_hot.txt` and `settle_ss_cold.txt`.

## The detmc search left samples undecided

Two of 50 samples gave no threshold. Three causes were found:

- The transient stopped at 532 ns, but twelve strobes 30 ns apart reach 591 ns, so a long search read
  past its end.
- The bisection window was centred on HLO's step, which lies about 0.9 mV above the typical threshold,
  so the first strobes were spent outside it.
- With 19 ns between an amplitude change and the next strobe, DET still lagged by about a quarter of the
  change (its time constant is about 15 ns at ss_hot). Seed 28 decided at 1.53 mV along one search
  path, while another had bracketed it between 1.14 and 1.37 mV.

The search is now a plain bisection between the zero trial and the smallest step that set CLO. The
strobes are 50 ns apart, and the transient runs to 820 ns. Seed 28 decided with a 0.06 mV bracket. All
50 samples at ss_hot and all six crossings now decide (`runs/detmc/ss_hot_50.txt`,
`runs/crossings/detmc.txt`). A sample costs about 100 s instead of 80 s.

## The low threshold sat too close to a zero step

With THLO - THREF = 2.5 mV the effective threshold's mean was 1.72 mV. Less three sigma of mismatch
(0.15 mV) and three sigma of the noise estimate (0.23 mV), it stood 0.34 mV above a zero step, against
the 1 mV that the row asks. The smallest judged step rose from 4.2 to 6.8 mV with the code-0 wait (ss_hot,
code 1), so there was room above. THLO - THREF is now 4.0 mV. Seeds 3, 7 and 28 put the threshold at
3.16, 3.10 and 2.76 mV, and over 50 samples it is 3.12 mV with a sigma of 0.17 mV. The upper limit of
detmc_thr_below_step follows its definition: the smallest judged step of the testmode runs at any
corner, less 1 mV. With the five-cycle code-0 wait that gave 2.9 mV, from a 4.2 mV step. With the
runs of this circuit it gives 5.8 mV, from 6.83 mV at ss_hot, and the row reads 4.07 mV. The lower row
reads 1.62 mV (`runs/detmc/ss_hot_50.txt`).

## Gear integration read the tone low

The tester and detmc decks used gear integration. On the detector and bias alone at ss_hot, a 20 mV
tone on OUT moved DET by 4.91 mV with gear at a 10 ps limit, 5.40 mV with gear at 2 ps, 5.19 mV with
trapezoidal integration at 10 ps and 5.46 mV with trapezoidal at 2 ps
(`runs/testmode/time/integration_det_ss_hot.txt`). Gear's damping takes about a tenth of the step at the
tester's time step, which is set by truncation error and not by the 10 ps limit (10, 15 and 20 ps gave
the same steps and times). The tester now integrates with the trapezoidal rule. On a 420 ns slice it ran
1.5 times faster and read the code-0 step 1.4 mV higher. detmc keeps gear: its figure is the DET step
at the comparator, which it reads directly, however the tone maps onto it.

## The open-segment fault no longer reached the core

The open-segment fault of `make coverage` is a patch to `spice/twiga_core.spice`. Since twiga_core runs
as its extracted layout, the patched netlist was never read. The coverage copies also lacked the
built GDS, so every run stopped before simulating. `make coverage` now builds the layout first, copies
`build/gds/twiga_core.gds` into each fault's tree, and runs the open segment with `--schematic`, beside
a fault-free run of the schematic core that judges it. That fault escapes at ss_hot. The code-1 step
falls from 7.9 to 4.4 mV, which is still above the 3.1 mV threshold, and the largest step is 60 mV
against 63 mV healthy, far below HHI. The other four faults are caught (`runs/testmode/coverage.md`).
To catch it, the low threshold would have to sit above 4.4 mV. It would then fall within 1 mV of the
smallest healthy judged step (6.8 mV) once three sigma of spread is counted.

## Where a testmode run's time goes

On the first 100 ns of the ss_hot deck (`runs/testmode/time/profile_100ns_ss_hot.txt`), 90 % of the
time is device evaluation. About 12,000 time points are accepted and 2,500 rejected, at about three
Newton iterations each. Replacing the extracted core with its schematic took 34 % off, and removing
both comparators 36 %. The step that truncation error sets is about 8 ps, so the 10 ps limit does not
bind.

Three attempts were recorded:

1. KLU took a 60 ns slice from 141 to 95 s.
2. A step limit of 15 or 20 ps in place of 10 ps changed nothing.
3. Trapezoidal integration took a 420 ns slice from 536 to 364 s (`runs/testmode/time/`).

The sequence cannot be shortened much. After codes 1 and 2, DET is still rising by about 0.03 mV/ns
when the strobe comes (`runs/testmode/time/settle_ss_hot.txt`). At ss_hot the zero phase ends with DET
still falling by about 0.013 mV/ns, so zero_drift_mv reads -0.81 mV. Cutting the zero phase from 16 to
8 cycles would save about 5 % of the run. A run now takes 21.8 minutes at ss_hot on one thread,
against the 15-minute budget.

## The model without its trim was 1.0 dB low

The first model bench simulated a lone M1 finger and lone cascode fingers at the kit's default
`pre_layout=1`. At tt it gave 12.21 dB of top-setting gain against 13.22 dB from the rf deck. With G
driven, RD ideal and the gate lines ideal, the model and the transistors agreed to 0.03 % at 1 MHz, so
gm, gds and the bias were right. At 7 GHz the model put 248 fF on X, against 220 fF in the transistor
run. The extracted devices carry `pre_layout=0`, and for those the kit shortens the overlap and charge
lengths because the extraction supplies the contact wiring. The model now reads `pre_layout` from the
extracted core and gives it to every lone device and junction probe, and the error is 0.19 to 0.20 dB at
the four corners (`runs/model/attempts.md`).

Two smaller traps came up on the way. A junction probe with zero area makes the kit compute its own
junctions, so the probes use 1e-40 instead. One row-end dummy carries 48.5 fF of the 84.5 fF of junction
capacitance on X (44.8 um^2 and 338 um of source in the extraction), so the model sums junctions device
by device from the netlist rather than per finger.

## The flow printed zero slack

`sta::worst_slack_cmd` returns seconds, so the first timing script printed 0.0000 ns at both corners,
which read as met with no margin. It now formats the slack with `sta::format_time`, and the reader
needs exactly one setup and one hold line for each corner. With the 5 % derate the routed twiga_ctrl
has 0.33 ns at the slow corner and 0.08 ns at the fast one, both from hold (`runs/logic/tt.txt`).

## Density rules on the routed sequencer

The kit's DRC deck flags 15 die-wide density and coverage rules on the routed twiga_ctrl alone (the
metal and active fill densities, and the TopMetal coverage). With the flow's fill on, 13 remained. These
rules apply to the assembled chip with its fill, so `violations` counts the detailed router's errors,
the antenna nets and pins and every other rule of the deck, and the run prints the density items as a
note.

## What a signoff run records

`values.csv` of a signoff run says "schematic" for every row of `signoff/twiga.toml`, even where the core
was extracted, because every other block is a schematic. The datasheet reads each run folder's
`cells.spice` instead, which marks an extracted core. `report.json` holds no commit or date, so the
datasheet takes the run's time from the file and checks its input hashes against the tree.

## XSPICE cut the time-step tolerance to 1

With the sequencer in XSPICE, ngspice reduces `trtol` to 1 for the whole circuit ("Reducing trtol to 1
for xspice 'A' devices"), so the 7 GHz tone ran at about a fifth more time points, and a fifth of them
were rejected. The tester now sets `xtrtol=7`, which keeps the default `trtol` with the digital models in
place. On a 200 ns slice at ss_hot the run went from 169 to about 135 s with the same DET and OUT
readings (`runs/testmode/time/xtrtol_ss_hot.txt`).

## The old detector on the short sequence

The first try of the short sequence (START 6, TRACK 3, ZERO_WAIT 4, WAIT 3, TOP_WAIT 4, LEVEL_WAIT 2)
kept the detector and comparators of the long one, and it failed at ss_hot with judged steps of -71 to
-85 mV and a zero drift of -53 mV (`runs/testmode/time/short_sequence_first_cut_ss_hot.txt`). DET was
still falling from the kick at TEST rise, when the comparators' tails start, and each steering step
reached the main follower through RB CC and decayed with about 9.5 ns. The waits alone cannot fix this,
so the detector and the first comparator stage were made faster (below).

## A steering step reached only the main follower

The OUT step of a steering move (47 to 136 mV at ss_hot) came through CC to the main follower alone,
while the replica gate sat at VDD, so DET carried the step's decay through RB CC times the detector's
gain. The replica gate now takes CX through a 20 kohm, 12 fF low-pass that passes the step and stops
the tone (0.07 of it reaches the replica), so both followers see the step and the first stage rejects it
as common mode. In test mode a third 15 kohm return joins CX outside the zero phase, and both gates are
held at VDD in the zero phase and with TEST low, as the core was sized with. The follower drains went
from 50 to 10 fF and the DET buffer from 8 to 20 uA, so that DET follows both holds within a few ns.

A first cut also halved CC to 300 fF and doubled the stage currents. It lost about a third of the
gain, and the code-1 step fell to 4.6 mV at the planned waits in a det_settle run at ss_hot whose
reference half timed out (not kept), too close to the 4 mV threshold. Hand-run copies of the bench with
one tone step at a time put about a third of the loss on the gate, which took 0.86 of the tone there
against 0.89 with 600 fF, and most of the rest on the stages' higher current density (copies not kept).
`runs/det/det_settle_ss_hot_unfiltered.txt` has the next cut. CC went back to 600 fF
and the stage currents to 1.8 and 3.6 uA.

## The stage-2 sinks amplified every kick on VBD

With the faster gain chain, DET still drifted by 61 mV in the zero phase at ss_hot and the steering
steps read up to 7.8 mV above the four-times-longer run in det_settle
(`runs/det/det_settle_ss_hot_unfiltered.txt`). Stage 2 has a load on the DO side only, so a change of
its sink current reaches DO through RL2, about ten times the change of VBD. In a step-response run of the
detector alone at ss_hot (a copy of the det_settle deck with one tone step, not kept) VBD rose by
0.15 mV while DET swung by 28 mV, through XSKB's gate-drain capacitance, and took about 40 ns to
return through its diode. The stage-2 sinks now take VBD through a 300 kohm rhigh
and 1 pF, about 0.5 us with their own gates. On the extracted core at ss_hot the zero drift went to
-3.1 mV and the code-1 step from 5.0 (`runs/testmode/extracted/stage2_on_vbd_ss_hot.txt`) to 8.2 mV
(`runs/testmode/extracted/testmode_ss_hot.txt`).


## detmc's auto-zero started from rest

detmc searched the threshold with one auto-zero from the operating point, so a threshold moved by the
previous comparison's overdrive never showed in it. The deck now strobes a healthy code-0-sized step
first, as the sequence does, and then runs its search with the sequencer's own waits, set from the same
cycle counts as the RTL defaults (`tests/test_detmc.py` compares them).

## The comparator's first stage held the last comparison

On the first short sequence (TRACK_CYCLES 3) every comparison after the first got two cycles of auto-zero. The first stage of
the old comparator settled with about 8 ns (a 24 uA tail into 25 kohm loads, a 200 fF store and a
50 fF band capacitor), so after the 60 mV code-0 comparison it still held 3.5 mV referred to the input
at the next hold at ss_hot, and a decision 0.1 mV above the threshold came out wrong
(`runs/cmp/recovery_ss_hot_before.txt`, `runs/cmp/overdrive_ss_hot_before.txt`). Stage 1 now has its
own 120 uA tail, used only in test mode, with 5.8 kohm loads, a 50 fF store and wide reset switches, so
it lags DET by 0.38 to 0.48 ns. Stages 2 and 3 run at 48 uA with 100 fF stores. The comparator's own
threshold shift after a 60 mV or a 5 mV decision is now at most 0.09 mV at the four corners
(`runs/cmp/recovery_<corner>.txt`, detector of commit 1038334). The tails start at the first AZ after
TEST rises, so that stage 1's turn-on kick leaves through the auto-zero path.

What the comparator cannot remove is the difference that the threshold track-and-hold leaves between
DET and HLO at the end of the auto-zero: 5.6 mV after a 60 mV decision with the old detector's 8 uA
buffer, and 3.8 mV with the 20 uA buffer (`runs/cmp/recovery_ss_hot_detector_c0ad708.txt`). In the sequence itself DET moves by at most the largest judged step before a hold, and the
det_settle bench reads HLO within 0.6 mV of DET at every hold.

## The comparators' output latches rested at their midpoint

With TEST low both NOR output latches of the old comparator settled at their midpoint in the operating
point, and each drew about 26 uA through both halves. The supply current at tt was 2.3745 mA with them
and 2.3214 mA once a small device holds OUTP low until the first AZ (`runs/cmp/idd_tt.txt`). The
comparator now draws only its 4.8 uA bias branch with TEST low.

## ngspice found no time step in the mixer-load fixture

Four transients of the tester deck stopped with "Timestep too small" at a step of 1e-23 s, each time on
a node of the mixer-load fixture (its rhigh bias resistor or the branch of Vgate): a testmode run of the
detector's first cut at 50 ns (`runs/testmode/extracted/stall_50ns_ss_hot.txt`), a 200 ns slice of the
old detector with the new comparator (not kept), the coverage run with the bias block's supply open at
491 ns, and the paced run at ss_hot at 591 ns.

The trigger is XSPICE. At a clock or sequencer edge it cuts the step to whatever is left until its own
breakpoint, and after many 10 ps steps the analog time can sit a few units in the last place short of
it, so the step becomes 1e-21 to 1e-22 s. The dead-bias run went through such steps at 50 and 481 ns
and stopped at 491 ns, where the step was 1.06e-22 s (`runs/testmode/fixture_stall_ss_hot.txt`). Such
steps are harmless elsewhere in the circuit. In the fixture, the 0.6 fF at each end of the rhigh
becomes 1.2e7 S, and with the substrate pin on VSS it holds 0.55 V. As we read it, the rounding of that
companion current, a few nanoamperes, has no solved plate on the VSS side to go to, so it ends in the
resistor's end currents, which r3_cmc carries as unknowns of their own, and in Vgate's branch. That
branch carries only the tone current through the resistor, 0.8 uA peak with the bias dead and a few
microamperes in a normal run, and Newton's test asks for 0.1 % of it plus 1 pA. The step fails, is cut
by eight below delmin (1e-22 s) and the run stops.

`benches/fixture_stall.sp` runs the fixture alone at ss_hot under the tester's clock and sequencer,
with OUT at VDD and a 10 mV tone. With the old fixture it stops at 481 ns on Vgate's branch. Hand-run
variants point at the resistor's end capacitances against a source or ground:

| Variant | Outcome |
|---|---|
| old fixture, or the same with a 60 mV tone, abstol 1e-10, or an ideal 0.5 pF for the MIM | stops on Vgate's branch |
| no mixer NMOS | stops on OUT's source, which then carries the resistor's current |
| substrate pin on a source of its own at 1.1 V | stops on that source's branch |
| an ideal 11.8 kohm resistor, or Vgate as 0.55 A into 1 ohm | runs through |
| substrate pin on 1 ohm to ground, fed with 0, 0.55 or 1.1 A | runs through |
| substrate pin on the bias node | runs through, past 138 edges with steps below 1 fs |

The gate never goes below ground (0.54 to 0.56 V with the bias dead, because OUT stays near VDD), and
a looser abstol does not help.

The rhigh's substrate pin is now tied to the bias node. That node is an AC ground like VSS, so the
fixture's admittance at OUT at 7 GHz is unchanged within 2 ppm at the four corners. Its end
capacitances now hold only the drop across the 80 ohm end and the tone at the gate end, and what is
left of their rounding then scales with the current under test. The fixture bench runs 1.7 us at
ss_hot through 419 such steps. The dead-bias coverage run finishes and is caught at code 0
(`runs/testmode/coverage_dead_bias_ss_hot.txt`). The normal testmode run at ss_hot prints every level,
judged step and seq_pass of `runs/testmode/extracted/testmode_ss_hot.txt` to the last digit
(`runs/testmode/extracted/testmode_ss_hot_fixture_on_bias.txt`), and the paced run at ss_hot now
reaches DONE (`runs/testmode/residual/testmode_paced_ss_hot.txt`). The rf, noise and stab benches at
ss_hot give the same figures except the code-2 gain, 0.001 dB higher, because its operating point now
takes source stepping and lands 0.15 mV higher on VCAS, inside the solver's tolerance.

## The oversized-step case stayed below THHI

The logic bench's case of a segment-0 step four times too large expects the high comparison to fail
code 3. With the judged steps of the new detector, four times the code-3 step is 109 mV at ss_hot and
117 mV at ss_cold, below the bench's 120 mV THHI, so the case passed and the bench counted four
failures. The case now takes five times the step (136 to 209 mV over the corners), which keeps what it
checks (`runs/logic/tt.txt`).

## The faster comparator is noisier

Stage 1 of the comparator now settles in under 0.5 ns, and detmc's noise estimate (a `.noise` run of
the first stage and kT/C of the hold) rose from about 0.23 to 0.45 mV. We first put this down to the
lower gain to the latch, but the breakdown of the noise run says otherwise. Two thirds of the power
comes from the detector and a third from stage 1's own pair and loads, and a third of it lies above
100 MHz, which the old 8 ns stage had cut off (`runs/detmc/noise_band_ss_hot.txt`). A larger DET
capacitor barely helps, because the detector noise reaches the comparator on both inputs.

A capacitor across the stage 1 outputs (XCB1) narrows the band for both. Its cost is the recovery
after a large comparison, which must stay below 0.2 mV: with the two-cycle auto-zero even 100 fF left
0.8 mV. With TRACK_CYCLES 4 the auto-zero lasts three cycles, and 50 fF keeps 0.18 mV
(`runs/cmp/band_sweep_ss_hot.txt`). The longer track also removed most of the comparator's offset
against HLO's step, 0.56 to 0.70 mV before at seeds 1 and 2 and 0.18 to 0.54 mV now. Over seeds 1 to 12 at ss_hot the
upper figure fell from 5.53 to 5.11 mV on average (`runs/detmc/band_track_12_ss_hot.txt`). It still
misses 5.3 mV once the sample spread is counted, because the noise estimate varies by almost a factor
of two from seed to seed, following the detector's conversion gain. The sequence grows by 60 ns.

## The detmc search spent its strobes away from the threshold

The bisection took 10 to 12 trials at ss_hot, so a sample's transient ran to 521 to 581 ns and took
about 140 s on one core. Its first aimed trial lay about 2 mV below the threshold, and each later one
only halved the gap. The search now aims every trial from two readings of the low comparator, while the
decisions alone still give the bracket:

- AIM, the latch input GP less GN 1 ns before the strobe, is linear in the step within 0.7 mV over
  0.2 to 4.6 mV (33.7 to 36.7 mV per mV on seeds 1 to 4, and within 1.7 mV after a 3 mV move down). The zero trial and any later one therefore
  give the step at which AIM reaches a given value to about 0.02 mV.
- The latch's own threshold in AIM is not zero. It lies between -10 and 10 mV on seeds 1 to 8, which
  is about 0.3 mV of step either way. It is estimated from REGEN, the time from the strobe until X or Y
  crosses half the supply, which grows by 93 to 102 ps for each e-fold that the distance from that
  threshold shrinks. The zero trial, at 120 to 145 mV of AIM, sets the time origin, and the search
  takes 110 ps, the mean slope from there.

The next trial goes to the estimate, or, when the estimate lies within 0.06 mV of a bracketing step, to
0.08 mV from that step, where one more decision closes the bracket. A gap of at most 0.16 mV is split
in the middle, which closes it either way. The tone for a given step also needed care. DET is still
short of its latest move by about 5 % when it is read, which left the old search's steps up to 0.2 mV
off their targets after a reversal. Each step is now modelled as 95 % of the new amplitude's and 5 % of
the previous one's, which fits the old searches of seeds 1 to 4 within 0.04 mV (0.011 mV rms).

Seeds 1 to 8 take 4 to 6 trials, 38 in all against 87, and their transients end at 341 to 401 ns. The
thresholds agree with the bisection's within the brackets, which overlap for every seed. The largest
difference is 0.08 mV, because the path of a search moves the threshold a little: seed 2 read 3.63,
3.66 and 3.71 mV along three paths, and all three brackets hold 3.662 to 3.670 mV. The transient up to
the first search pause (251 ns) took 62 and 73 s in the two runs that timed it, so the 45 s budget
cannot be met by the search. The runs and their times are in `runs/detmc/search_ss_hot.txt`. At the
six crossings the search decides in 5 to 7 trials (`runs/crossings/detmc_aimed.txt`).

## The low threshold drifted above the middle of the gap

The band capacitor and the three-cycle auto-zero moved the comparator's offset against HLO's step, and
the effective low threshold with THLO - THREF = 4.0 mV rose from 3.1 to 3.67 mV at ss_hot, while the
shorter sequence brought the smallest judged step down to 6.22 mV (ss_cold, code 1). The threshold no
longer sat midway, and the upper detmc row missed by 0.83 mV while the lower one kept 0.81 mV to spare.
THLO - THREF is now 3.3 mV. Over 50 seeds the threshold is 3.04 mV with a sigma of 0.13 mV, the upper
row reads 5.41 mV against 5.2 and the lower 1.19 against 1 (`runs/detmc/thlo_50_ss_hot.txt`). The
testmode runs at the four corners still pass, with the same steps (`runs/testmode/extracted`).

What is left of the miss is the noise estimate's spread between samples. The deck's noise analysis
runs with ZERO high, where the wideband noise of XRBG on the isolated follower gate leads; with ZERO
low, as in the search's hold and decisions, the replica's low-pass resistor and the first stage lead,
at about the same total. Both follow the detector's gain, and that gain varies between samples with
the first stage's offset: where DI - DM is -40 to -50 mV, XGB has only 67 to 78 mV of drain headroom
at the zero level and the healthy step falls to 7 to 9 mV, against 13 to 14 mV where the offset is
positive. A front end at twice the first-stage current with a quieter replica low-pass cut the ZERO-low
noise by 3 to 13 % on three seeds but not the deck's estimate, and lowered the healthy step
(`runs/detmc/frontend_12_ss_hot.txt`). A drop of 0.3 V across the second-stage load instead of 0.4 V, for
more headroom, is refused by the sizing: the stage is then too narrow for the top code at ff_cold. More gain does not
help either: with stage 2 at 1.2 times the gain the smallest judged step grows from 6.22 to 7.48 mV,
but the span between the two detmc figures grows as much, and the window stays 0.12 mV short of it
(`runs/detmc/gain_12_ss_hot.txt`). The fix that fits is an offset-cancelled second stage, whose
headroom no longer depends on the first stage's offset; it is not built.
