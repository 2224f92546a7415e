# The chain's supply rejection: where it came from and what was tried

Issue 17 asks for a line of at most 4 mV/V and 48 dB of rejection at DC and 1 kHz from the PTAT
chain alone, with the core and the averaging ideal and the bias diode and every copy real. These
runs are on the stage-loop sizing (N = 28, K = 2, 4/4 um pair units, subtractions after stages 1
and 2, 50 nA a bias unit; `stage_loop_sizes.tcl`) unless a line says otherwise. `run.sh` makes
every file in `results/`; each table below names its file. All runs are schematic level, with
the kit's combined models and one thread. They were made in ngspice's own mode, before the study
runners copied the kit's spinit, and they were not rerun in the kit's mode. On the stage-loop
sizing the load uses the tail's unit, so where a run changes the tail unit below, the loads and
the bias diode change with it.

## Where the line came from

`held.tcl` runs the closed chain at 1.1 and 1.3 V, from 125 down to -40 °C, and holds one supply
path at a time: its copies hang from a fixed 1.2 V, and the pfet copies' gates from a bias diode
of their own there on the same ideal law. With the 4/4 um tail unit and bare subtract followers
(`results/held_l4_w4_bare.txt`), in mV/V from 1.1 to 1.3 V at -40 / 27 / 125 °C:

| corner | whole chain | tails held | loads held | nulling copies held | followers held | all held |
|---|---|---|---|---|---|---|
| tt | 7.71 / 8.75 / 9.12 | 5.86 / 6.44 / 6.69 | 7.58 / 8.63 / 8.98 | 7.71 / 8.75 / 9.12 | 1.98 / 2.44 / 2.57 | 0 / 0 / 0 |
| sf | 9.52 / 9.90 / 10.23 | 5.89 / 6.53 / 6.51 | 9.39 / 9.78 / 10.10 | 9.52 / 9.90 / 10.23 | 3.78 / 3.51 / 3.88 | 0 / 0 / 0 |

So at tt, 27 °C the two subtract followers carry 6.3 of the 8.75 mV/V, the tails 2.3, the
second-stage loads 0.1 and the nulling copies nothing. The same chain's AC rejection at DC is
36.5 dB at sf, -40 °C, 1.1 V, its least (`results/psrr_bare.txt`). A follower's drain sits at VDD, and its Vgs
falls as its Vds grows; its output adds to the chain's level at the same weight as a stage
offset.

## Attempt 1: a native cascode on each follower

A nfet_03v3_nvt of 4/0.6 um from VDD, its gate on the follower's gate, holds the follower's drain
one native Vgs from that gate, so the follower's Vds no longer follows VDD
(`results/held_l4_w4_cascode.txt`):

| corner | whole chain (mV/V) | followers' share (mV/V) |
|---|---|---|
| tt | 2.23 / 2.80 / 3.11 | 0.26 / 0.37 / 0.55 |
| sf | 3.94 / 3.83 / 4.34 | 0.26 / 0.32 / 0.56 |

The followers' share falls about twentyfold; the line still misses 4 mV/V at sf, 125 °C. What is
left is the tails.

## Attempt 2: a longer tail, load and bias-diode unit

With the follower's cascode, the whole chain's line for each unit W/L (`results/held_l*_w*_cascode.txt`;
L first in the file names):

| unit W/L (um) | worst line (mV/V) | where | area of the 17 units (um²) |
|---|---|---|---|
| 4/4 | 4.34 | sf, 125 °C | 272 |
| 8/4 | 4.45 | sf, 125 °C | 544 |
| 6/6 | 3.11 | sf, 125 °C | 612 |
| 4/8 | 3.25 | sf, 125 °C | 544 |
| 6/8 | 2.62 | sf, 125 °C | 816 |
| 8/8 | 2.46 | sf, 125 °C | 1088 |
| 12/12 | 2.44 | sf, 125 °C | 2448 |

The 17 units are the four stages' three tails and one load and the bias diode. Length, not area,
sets the figure, and 12/12 um gains nothing over 8/8 um. The 8/8 um unit was taken first; its
gate area slowed the chain's settling after the supply ramp (below), and the sizing now uses
4/8 um (3.25 mV/V here).

## Attempt 3: the rejection at 1.1 V

The line is the change over 0.2 V; the PSRR rows take the slope at each supply end. `psrr.tcl`
runs AC on VDD about the operating point. With the 8/8 um unit and the followers' cascodes
(`results/psrr_unit8.txt`) the least DC rejection is 46.1 dB at sf, -40 °C, 1.1 V, and 46.6 dB at
sf, 125 °C, 1.1 V; every point at 1.3 V has at least 55 dB. `copies.tcl` splits the first by
superposition, each copy on its own supply (`results/copies_sf_-40.txt`), in mV/V:

| stage | tail | load | nulling copy | follower after it |
|---|---|---|---|---|
| 1 | 2.87 | 0.02 | 0.00 | 0.17 |
| 2 | 0.44 | 0.02 | 0.00 | 0.14 |
| 3 | 0.30 | 0.02 | 0.00 | |
| 4 | 0.96 | 0.02 | 0.00 | |

Stage 1's tail is at the edge of saturation there: its source level is the chain's input (Vref/2,
0.3 V) plus the pair's Vsg (0.7 V at sf, -40 °C), which leaves it about 0.1 V, five thermal
voltages (sizing report of commit 06e2486, headroom table: 39 mV over 3 kT/q). In weak inversion
the drain term (1 - exp(-Vds/VT)) is then 0.7 % and moves 0.34 per volt, whatever the length. At
125 °C the same happens to stage 4, whose input is the top of the chain (`results/copies_sf_125.txt`).

## Attempt 4: a replica of the tail's Vds at a bias diode in each stage

Each stage gets a bias diode of its own, whose drain sits one pfet Vgs above the stage's input
through a pair unit (or a half-width one, to match side A's current density), with the diode's
gate at that pfet's drain, so that the diode's Vds follows the tail's. Where the supply is high
or the pfets fast, the pfet cannot stay saturated under the diode's gate, the replica runs into
triode, and the chain takes other states. With the pair unit (`results/psrr_replica_one.txt`)
Vref sits at 0.660 V at tt, 125 °C, 1.3 V with 5.5 dB, and fs, 125 °C, 1.3 V finds no operating
point; with the half-width unit (`results/psrr_replica_half.txt`) Vref sits at 0.732 V at fs,
125 °C, 1.3 V, and ss, -40 °C, 1.1 V finds none. Where the chain does hold its state, sf, -40 °C,
1.1 V gains about 6 dB (52.1 dB with the pair unit). Dropped: the bias line must not depend on
a device that leaves saturation within the supply range.

## Attempt 5: less current

Less current lowers the pair's Vsg by n VT ln of the ratio and gives stage 1's tail more Vds
(`results/psrr_current_*.txt`, at sf, ss and tt, -40 and 125 °C, 1.1 V): 48.3 dB at 40 nA a
unit, 50.1 dB at 30 nA and 51.5 dB at 20 nA, each the least, at sf, -40 °C. Not taken here: the
stage current is what sizing part 2 sets from the noise bandwidth (issue 10), and the stage loop
was sized at 50 nA. This is the lever that meets the rows.

## Attempt 6: a shorter pair unit

A 4/2 um pair unit has twice the W/L and so less Vsg at the same current. At N = 28 and K = 2,
with the followers' cascodes (`results/psrr_pair2_unit*.txt`), the least DC rejection is 45.5 dB
with the 4/4 um tail unit, 48.7 dB with 6/6 um and 51.1 dB with 8/8 um, each at sf, -40 °C,
1.1 V. N = 28 does not fit the drift with the shorter unit: the fit's scan puts the 4/2 um
unit's best at N = 40 to 44 for K = 2. Scratch runs of N = 40 and 44 there (the 4/2 um unit, K = 2, subtractions after stages 1 and
2, with the 8/8 um unit of the intermediate form) held 48.6 to 49.2 dB, but the shorter unit's
lower Vsg also lowers each stage's common source, and stage 3, whose input is the chain's
lowest, ran its pair's side A 23 to 26 mV out of drain voltage at fs, 1.1 V. Mirror and
amplifier units of 16/1 um lowered DA enough to give it back, and left the stage loop at 33 to
34 degrees; the 4/1 um units left it at 37 degrees. Those were scratch runs; `pair2.tcl` is the
script that repeats them on the sizing's starting sizes, and it was not rerun on the final
sizes in this study, so `results/` holds no file of it.

## The load unit and the nulling element's bias copy

The first sizing run with the 8/8 um unit put the loads on it too and kept the nulling
element's 2/7 um bias copy, and the stage loop of N = 28, K = 2 fell to about 41 degrees at fs,
125 °C. Under the 8/8 um diode the 2/7 um copy carries 1.5 times what it carried under the 4/4 um
one, and under a 4/8 um diode 2.4 times (`results/load_unit.txt`), so the nulling resistance
falls by as much. A 4/4 um load under the 8/8 um diode carries 1.5 times the diode's current,
which lifts DA and left stage 3's pair 4 mV short at fs, 1.1 V in the next run. The stage loop
of N = 28, K = 2 for each form (`loop.tcl`, `results/loop_tail_*.txt`):

| tail | load | nulling element's bias copy | least phase margin | where (corner, V, °C, stage) | least gain margin |
|---|---|---|---|---|---|
| 8/8 um | 8/8 um | 2/7 um | 40.9 deg | fs, 1.3, 125, 4 | 15.6 dB |
| 8/8 um | 4/4 um | 2/7 um | 68.0 deg | fs, 1.1, 125, 4 | 17.6 dB |
| 8/8 um | 4/5.5 um | 2/7 um | 35.5 deg | fs, 1.1, 125, 4 | 14.1 dB |
| 8/8 um | 4/5.5 um | 2/10 um | 65.2 deg | fs, 1.1, 125, 4 | 15.4 dB |
| 4/8 um | 4/8 um | 2/16 um (chosen) | 71.3 deg | fs, 1.1, 125, 4 | 16.1 dB |

With the 2/7 um copy the 4/4 um load kept the margin only because its 1.5 times the current
gives the second stage 1.5 times the gm; the copy's current is what moved.

## The settling after the supply ramp

With the 8/8 um unit (load 4/5.5 um, bias copy 2/10 um) the `chain_step` bench on the schematic
left Vref moving 4.8 mV from 80 to 100 us at ss, -40 °C, 1.3 V, against the `chain_ripple` row's
2 mV. `ramp.tcl` runs that bench on the sizing's stage with each unit at ss and fs, -40 °C
(`results/ramp_tail_*.txt`), peak to peak from 80 to 100 us in mV:

| tail, load, bias copy (um) | ss, 1.1 V | ss, 1.3 V | fs, 1.1 V | fs, 1.3 V |
|---|---|---|---|---|
| 4/4, 4/4, 2/7 (the stage-loop sizing's units) | 0.47 | 0.45 | 0.73 | 0.67 |
| 4/8, 4/8, 2/16 (chosen) | 1.65 | 2.28 | 1.58 | 1.47 |
| 8/8, 4/5.5, 2/10 | 4.16 | 4.81 | 2.49 | 2.45 |

The waveform of the 4/8 um form at ss, 1.3 V (from the run's deck with Vref, BIAS, OUT of
stage 1 and the divider's node written out) shows the bias line settled by 35 us and the chain
swinging between 0.49 and 0.92 V until about 60 us; from 60 to 100 us Vref creeps from 0.599 to
0.604 V while the divider's node comes down from 0.311 to 0.302 V on its picoamperes. So what
the row sees there is the cold divider settling after the start-up's swings, the weakness that
`block:addsub` names; the unit changes the swings, not the divider.

## What was built

The followers' native cascode (attempt 1), a 4/8 um tail, load and bias-diode unit (attempt 2;
8/8 um moves Vref less but settles worse after the ramp) with a 2/16 um bias copy for the
nulling element, and a fit that drops a candidate whose line exceeds 4 mV/V at any of the five
corners and -40, 27 and 125 °C, and reports its DC rejection at both supply ends (sizing
report, sections "N K, s and the subtraction points" and "Supply rejection"). A first sizing run
that also dropped candidates under 48 dB found none among those that kept their headroom: every
one stays near 46 to 47 dB at sf, -40 °C, 1.1 V, where stage 1's tail sits at the edge of
saturation (attempt 3). The fit gained longer N ranges for the 4/2 um unit and screens in
batches of twelve, and the rejection rows stay open at sf, 1.1 V until sizing part 2 sets the
stage current (attempt 5).

## The benches' operating point

`chain_psrr` linearises about its operating point, which for the closed chain is not found
straight away when cold. With ngspice's default abstol of 1 pA the divider's picoamperes at ss,
-40 °C count as balanced while Vref/2 sits 30 mV off (0.348 V against 0.317 V), and with the
default transient op of 10 us the same. The benches set abstol to 1 fA and let ngspice's
transient op run 1 ms, which settles the divider; the post script refuses an operating point
whose Vref lies outside 0.5 to 0.7 V or whose divider sits more than 2 mV from half of it.
