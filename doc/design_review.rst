Design review of the rk_bgr plan
================================

``rk_bgr`` averages VCTAT from a PNP 1:8 core with a PTAT voltage built by four follower
stages, each with a subthreshold pair offset. Two OTAs drive the averaging node and a buffer
carries it to VREF, the Vref/2 divider and the triode bias. Every part is drawn from the
Renkit primitives. Before any of it was built, the plan ("Renkit architecture") went through
a design review ("Design review of the Renkit plan"), and its thirteen faults changed the
plan. We keep them here with the test or run that covers each one. A second review (issue 7)
added four cases, which we simulated. They are listed below, followed by the rules that the
blocks not yet built must meet and the four faults that the review of the changed plan found.

Faults of the first review
--------------------------

Where the covering test does not exist yet, the table names the planned one and the issue or
plan step that builds it. Plan steps are those of "Renkit architecture", section "Order of
work", and sizing steps those of its section "Sizing as code". The issue plan is
issue 2 (skeleton, pair and mirror), issue 3 (PNP array, triode stack, MIM, guard rings),
issue 4 (geometric checker) and issue 5 (sizing part 1: the kit's PNP, one stage, N K and the
subtractions, and the chain's headroom). Everything else comes later, with plan steps 5 to 11.
The sizing report is "Sizing of the PTAT chain", written by ``tclsh sizing/run.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - N K was solved with n = 1.54 from 27 °C, but n falls from 1.68 at -40 °C, so Vref
       drifts 173 ppm/K or leaves 0.54 to 0.66 V.
     - drift or Vref fails
     - Fit N K, s and the subtraction points to the whole simulated chain by the box method
       at tt, ss and ff. With s = 2, Vref is about 0.59 V. Both sides of a pair stay in one L
       bin.
     - The sizing report, section "N K, s and the subtraction points": N K and s are fitted
       together to the simulated chain (four stages and the add/subtract path of kit devices,
       ideal core and averaging) by the box method at tt, ss and ff. With the stage-loop
       screen (issue 16) and the supply screen (issue 17) the fit chose N = 28 (4/4 um units,
       one size on both sides, so one model bin), K = 2:1, N K = 56, and s = 2 after stages 1
       and 2. The drift is 21.2, 37.6 and 24.0 ppm/K at tt, ss and ff at 1.2 V, and Vref at
       27 °C is 0.601 to 0.609 V.
       Planned: the ``tempco`` bench with the ``drift`` row (plan step 8).
   * - 2
     - At ss, -40 °C, 1.1 V the R1 node is at 0.75 to 0.79 V, so an nfet gated from Vref has
       negative Vgs and the core falls to leakage.
     - core dead
     - Native nfet_03v3_nvt n half with a replica-set overdrive above the node, and a
       pfet_01v8_lvt p half in its own source-tied well with its gate near VSS.
     - The triode benches ``triode_50k`` and ``triode_200k`` (issue 3) on ``rk_triode_50k``
       and ``rk_triode_200k``, with VT ln 8 across the stack at a 0.45 to 0.8 V common mode,
       the native's gate 0.3 V above the node and the pfet's gate at VSS. In ``signoff run
       signoff/renkit.toml`` they meet every row at tt, ff_hot and fs. At ss_cold the pfet half
       is below threshold under 0.60 V (|VTH| 0.51 V at ss, -40 °C) and at sf under about
       0.55 V, so rows ``triode_*_r_low`` and ``triode_*_in_triode`` are open in
       ``signoff/pending``. The fix holds where the emitter sits at -40 °C (0.60 to 0.80 V),
       and the CTAT core must choose R1's bias knowing that the p half is weak when cold.
       In ``rk_ctat`` (issue 9) the native half is six units of 0.42/0.5 um, where the
       native's threshold is about 0.25 V lower than at 0.9 um, and the lvt half four units of
       4/0.35 um that carry a small share of R1. The core conducts at every corner, -40 to
       125 °C and 1.1 to 1.3 V in ``signoff run signoff/rk_blocks.toml`` (rows ``ctat_idd``
       and ``startup_started``), and the sizing report's section "Headroom of the CTAT core"
       gives both halves' overdrive and Vds against it. See also case 2 below.
   * - 3
     - A native follower from the pair's drain sets the drain 0.33 to 0.5 V below the
       output, which starves the K mirror at 27 °C and 125 °C.
     - stage dead
     - The native is placed where its negative Vgs adds headroom. In ``rk_ptat_stage`` it is
       the cascode of the second-stage amplifier with its gate at VSS, so the amplifier's
       drain sits 3 kT/q up with no bias line. The OTAs get complementary inputs.
     - The sizing report, section "Headroom": every saturated device of the chain keeps
       3 kT/q at tt, ss, ff, sf and fs, 1.1 and 1.3 V, -40 to 125 °C (least margin 13 mV,
       side A of stage 3's pair at fs, 1.1 V, 5 °C). Its section "The native's place, the
       add/subtract bodies and the bias law" runs the same chain with the native on the
       mirror's output, as first suggested, and it misses by up to 91 mV (stage 4's cascode
       at sf, 125 °C). Planned: the stage bench (plan step 7).
   * - 4
     - With bodies at VSS, the divider gives Vref/(1+n) and each subtraction keeps 1/n of
       the PTAT voltage before it.
     - drift 215 to 300 ppm/K
     - Every device of the add and subtract path sits in its own well tied to its source,
       in a deep n-well for nfets.
     - The deep n-well ring of ``renkit::ring_draw`` and its cell ``rk_ring_dnw`` (issue 3),
       an nfet in an isolated p-well whose tap PW is its own port. ``signoff run
       signoff/renkit.toml`` passes its DRC and LVS, and the extracted netlist keeps PW apart
       from the substrate. In the sizing report's chain every add/subtract device has its
       body on its source. With the bodies at VSS instead, the same chain drifts 98.8 to
       163.2 ppm/K at tt, ss and ff, against 23.6 to 38.1 ppm/K with them tied (section "The
       native's place, the add/subtract bodies and the bias law"). Planned: the chain bench
       of added minus subtracted voltage (plan step 7) and ``tempco``.
   * - 5
     - The averaging node is about 80 kohm, so the divider's 0.25 uA moves Vref by 19 mV at
       27 °C and over 100 mV at 125 °C.
     - Vref off by 19 to 100 mV
     - ``rk_buffer`` drives VREF, the divider and the triode bias. Every bench loads VREF
       with 10 pF.
     - Planned: ``op`` and ``tempco`` with the VREF load (plan step 7). See case 4 below.
   * - 6
     - Fixed-Vgs divider devices draw ten times their 27 °C current at 125 °C (fourteen at
       ff), so idd reaches 11.4 to 14 uA.
     - idd fails
     - Every block is budgeted at ff, 125 °C, 1.3 V. The divider takes at most 1 uA there or
       is biased from the PTAT current.
     - The ``idd`` row of the locked specification runs at every corner, -40, 27 and
       125 °C, 1.1 and 1.3 V. The sizing report's section "Headroom" gives the chain's
       currents at ff, 125 °C, 1.3 V: 1.539 uA for the four stages against their 2.5 uA
       line, and 0.067 uA for the add/subtract path against 1.0 uA (issue 22's run). The
       divider's devices (nfet_01v8_lvt, 1.1/4 um) sit at a fixed Vgs of Vref/2 and stay far
       under 1 uA. Planned:
       the ``op`` bench (plan step 8).
   * - 7
     - A core stuck at zero at fs, -40 °C, 1.1 V has no ripple and a high PSRR, and
       ``vref_27`` runs only at 27 °C, so a dead part passes.
     - dead part signed off
     - Rows ``alive`` (0.45 to 0.75 V), ``started`` (5 mV from the operating point) and
       ``settled`` (2 mV ripple) at every corner, temperature and supply.
     - The three rows are in the locked specification. For the core alone, the ``startup``
       bench of ``signoff/rk_blocks.toml`` (issue 9) ramps VDD in 10 us and holds the core
       current at 100 us within 2 % of the same deck's operating point at every corner,
       -40, 27 and 125 °C, 1.1 and 1.3 V (row ``startup_started``, worst 0.16 % on the
       schematic). Planned: the bandgap's ``op`` and ``startup`` benches (plan step 8).
   * - 8
     - A native dummy with only its gate at VSS is on (threshold about -0.28 V) and draws
       microamps.
     - idd broken by microamps
     - All four terminals of every dummy go to one rail. The generator and the geometric
       checker enforce it.
     - The geometric checker (``make check-geometry``, run by CI and by the planted faults of
       ``signoff run signoff/renkit.toml``) traces every dummy's terminals through the drawn
       layers of the GDS. It fails a row that does not end in a dummy with all terminals on
       one port, and any transistor whose gate alone is on its body. Its tests include a
       native nfet_03v3_nvt dummy with only its gate on B, which fails, and the same row with
       whole dummies, which passes (``tests/t_geometry.tcl``). Also the "dummies on the rail"
       cases of ``tests/t_views.tcl``, the PNP array's dummy test (``tests/t_pnp_array.tcl``)
       and LVS of every cell. No cell holds a native dummy yet, because the triode stack is
       not a matched group.
   * - 9
     - An OTA gm mismatch e adds e (VCTAT - VPTAT)/4 to Vref. At 7 % it alone gives 5.6 mV,
       so sigma reaches 1.0 % with no margin.
     - sigma at its limit
     - Both terms go into the sigma and drift budgets. Both OTA tails come from one
       common-centroid mirror, for sigma(e) of at most 2 %.
     - Planned: the sigma budget (sizing step 4), the ``mc`` bench and the ``sigma`` row
       (plan steps 7 and 8). Case 1 below shows that the formula holds only for small
       inputs.
   * - 10
     - One finger fewer in K = 9/5 moves the drift by about 10 ppm/K, so a planted fault on
       ``spec:drift`` is never caught.
     - fault never caught
     - Plant ``mirror_finger_missing`` in the layout only, so LVS catches it. Score the
       consistent copy (schematic and layout both short) at each review.
     - The fault entry with ``fails = "lvs"`` is in ``signoff/rk_bgr.toml``. Planned: the
       patch with the PTAT stage (plan step 10) and the score run.
   * - 11
     - xschem 3.4 exports top-level devices and no ``.subckt`` by default, so every LVS and
       bench finds no cell.
     - every LVS fails
     - Export with ``--tcl 'set top_is_subckt 1; set lvs_netlist 1'`` and fail when the
       output has no ``.subckt CELL`` line.
     - ``tools/export_netlist.sh``, which every ``make`` runs on every cell, and its cases in
       ``tests/t_views.tcl`` (issue 2). ``tclsh tests/run.tcl tests/t_views.tcl`` gave 38
       passed, 0 failed at the end of issue 2.
   * - 12
     - A bench cannot cut a wire inside the flat extracted netlist, and a probe inside the
       cell would fail LVS.
     - no phase margin figure
     - ``rk_ptat_stage`` is its own cell with OUT and FB ports, wired together by the top
       and opened by the bench.
     - The stage's schematic ``xschem/rk_ptat_stage.sch`` and its symbol have OUT and FB as
       separate ports (issue 5). Planned: the ``loopgain`` bench and the ``stage_pm`` row
       (plan steps 7 and 8).
   * - 13
     - The plan budgeted 120 minutes of CI against a 60-minute limit.
     - CI over its limit
     - The budget line says 60 minutes on 2 cores. The 300-run Monte Carlo and fine sweeps
       run outside CI.
     - ``.ci/run`` (issue 2) prints its wall time. Nothing fails it above 60 minutes yet.

Cases of the second review
--------------------------

The second review worked its cases by hand. We ran the shortest simulation that could show each
one, with kit devices and one block at a time, mostly at tt. The decks and ``run.sh`` that
reruns them are in ``studies/review``, and the page there ("Second review of the plan:
simulations") gives every figure and the command that made it. The pair decks were adapted from
the planning deck of the plan (section "Measured while planning"). All four cases held, though
two were smaller than the review estimated and one rests on a misread measurement.

**Averaging OTAs leave their linear range.** The OTAs see VCTAT - Vref = Vref - VPTAT, which
is about 0.2 V at -40 °C. We put two five-transistor OTAs (nfet_01v8_lvt pair on 0.6 uA,
pfet_01v8_lvt mirror, ideal tails) on one node at tt, -40 °C, 1.1 V and drove their inputs
0.6 V plus and minus a half-difference (``averaging.sp``). The pair is in weak inversion
(gm/id of 28 per volt at balance). With the tails 2 % apart, the node moved 0.55 mV at a
0.05 V half-difference, 2.3 mV at 0.1 V and 14.6 to 14.9 mV at 0.2 V, against 0.5, 1.0 and
2.0 mV from e (VCTAT - VPTAT)/4. That is seven times the linear figure and more than twice the
6 mV sigma limit. The saturated OTAs absorb part of the imbalance through their output
conductance, so the shift grows as the output resistance rises. With 4 um devices (0.08 uS
instead of 0.49 uS per OTA) it reached 27 to 42 mV, close to the review's 45 mV, although that
run's low tail node fell under 0.1 V. The matched short-L pair also moved 4.1 mV between 0.05
and 0.2 V, which shows up as drift.

**The triode R1 gives a falling bias.** We built the 1:8 core from kit PNPs with an ideal
mirror and amplifier and R1 as the plan draws it. Its current went from 442 nA at -40 °C to 342
nA at 125 °C at tt, a ratio of 0.77. It was 0.68 at ss and 0.85 at ff, and the 27 °C current
spread from 244 nA (ss) to 442 nA (ff) around 407 nA (``core_bias.sp``). The n half alone gave
0.72 and the p half alone 0.77. Even with the replica current growing as T², the n half reached
only 1.67, where the planning measurements call for T² (2.92). The p half sets most of R1 at
the sizes we chose. The 1:50 pair driven by this current swung 50 mV from -40 °C to 125 °C with
a 5.5 mV bow, against 85 mV and 0.1 mV with a T² bias (``chain_bias.sp``). Four stages over 2.5
make that 8.8 mV of bow at Vref, more than half of the 14.85 mV that 150 ppm/K allows, and 56
mV of lost swing (the review estimated 80 mV). Winning back the swing through N K would need
ln(N K) 1.7 times larger (N K near 760). Scaling the 27 °C offset the same way gives about 0.37
V a stage, which would put Vref far above 0.66 V with s = 2.

Issue 9 built the core (``doc/ctat.md``) and judged its law by the exponents of each half-range
(rows ``ctat_law_cold`` and ``ctat_law_hot``). With the lvt half as a small share of R1 and the
native's gate on a replica that carries the core current, the schematic reaches 1.344 and 1.462
at tt, 1.019 (cold) at ss and 1.327 (hot) at ff (issue 9's runs and issue 22's, in the kit's
simulator mode; issues 16 and 17 ran in ngspice's own mode, where the figures moved by at most
0.005). A first version with a separately fed replica
met the band at tt, but failed the line row by 51 %/V at fs and -40 °C. Gates derived from VREF,
and a generator with a PNP term for the chain, did no better at all three corners
(``studies/ctat``, three recorded attempts), so the two rows are open as out of reach.

**Pair wells at VDD make the chain follow the supply.** In a follower the pair's common source
follows the input, so a VDD step lands entirely on the well-to-source bias. With the source at
0.8 V and the well 0.3 to 0.5 V above it, the 1:50 pair's offset fell 12 mV per volt at
-40 °C, 15 mV at 27 °C and 21 mV at 125 °C (``well_bias.sp``). Four stages over 2.5 give 20
to 33 mV/V at Vref, a PSRR of 34 to 30 dB against 40 dB. The review's 30 mV/V per stage is
twice what we found, but the case holds. Its premise is misread, though. The planning deck
held well and source together at VDD, so the planning table already describes a pair whose
well is tied to its source, and it need not be repeated for the fix. At 27 °C it read
0.220 V per stage, and the same pair with 0.3 V of well bias reads 0.214 V.

**No load is agreed for VREF.** The specification and the plan load VREF with 10 pF and no DC
current, while the part is sold as a sensor bias. We stood in for the buffer with a class-A
design on 1.0 uA (five-transistor OTA on 0.5 uA, pfet_01v8_lvt output, 0.5 uA sink) at tt, 27
°C, 1.1 V (``vref_load.sp``). It sourced 6 uA with an 8.3 mV droop but drew 7 uA from VDD doing
so. A 100 kohm sensor alone would therefore take 3.5 times the 1.7 uA that the 8.3 uA budget
leaves under the 10 uA ``idd`` limit. It sank 0.25 uA with a 4 mV error and lost regulation at
0.5 uA, where VREF went to the rail. The review's claim that a 1 uA buffer cannot source 6 uA
is wrong for a pfet output, but the load is unbudgeted either way. We did not simulate the
capacitance range, because the stand-in is not the design and its stability would say nothing
about ``rk_buffer``.

Rules for the blocks not yet built
----------------------------------

The block issues read this section. Each rule comes from a case above and is checked by the
block's own bench before the block counts as done.

``rk_ota``
   With the OTA tails offset by plus and minus 1 %, the averaging node moves by at most
   3 mV at an input half-difference of 0.2 V, at -40 °C, 1.1 V, tt, ss and ff. The study deck
   ``averaging.sp`` is the form of that bench. The OTAs stay linear to plus and minus 0.2 V
   at that corner (degenerated or in strong inversion), and the sizing study restates their
   current line. The node's systematic shift over the input range of -0.15 to 0.2 V goes into
   the drift budget.

``rk_ctat`` and the chain bias
   The chain is sized for a bias that rises as T², which gives the least drift of the laws
   tried (the sizing report, section "The native's place, the add/subtract bodies and the
   bias law"). The core, or a bias generator of its own, must hold that law. A law is judged
   by the exponent fitted separately from -40 to 27 °C and from 27 to 125 °C, and both must
   lie within 0.15 of 2.0 at tt, ss and ff. At exponents 1.85 and 2.15 the chosen chain
   drifts 18 to 72 ppm/K with an ideal core. With N refitted, a PTAT law reaches 76.1 ppm/K
   only with Vref at 27 °C at 0.647 to 0.656 V, near the top of its window, and a constant
   bias 271.8 ppm/K. Once the core exists, the sizing is rerun from its simulated current.
   The dVEB/R1 current of the triode stack as simulated above falls with temperature, so it
   does not meet this rule as drawn. The built core (issue 9) misses the band at all three
   corners (see case 2), and its mirror unit is 12/6 um where the chain's tails are 4/4 um. This
   rule also asked for each stage's bow to stay within 1 mV at tt, ss and ff. The fitted stage
   bows 2.2 to 2.4 mV at tt (the largest distance from the end-to-end line), while the whole
   chain drifts 23.6 to 38.1 ppm/K, so the bow is not met as written and the stage's own bench
   (plan step 7) must carry it.

``rk_ptat_stage``
   Each pair's n-well is tied to the pair's common source, in a well of its own (port B of
   the ``rk_pair`` cells wired to S). Each stage's offset moves by at most 2.5 mV per volt of
   VDD at -40, 27 and 125 °C, so the four stages take at most 4 mV/V of the 10 mV/V that
   40 dB allows.

``rk_buffer`` and VREF
   The plan and the datasheet state VREF's allowed DC current, sourced and sunk, and its
   capacitance range, and say whether load current counts in ``idd``. Until they do, the
   design is for 10 pF and no DC load, and the datasheet says so. Once they do, ``op``,
   ``tempco`` and ``startup`` run at both ends of that range, and the buffer's sink current
   covers the divider and triode bias with the largest sunk load.

Every sizing deck sets ``.options reltol=1e-6``. With the default tolerance the planning
deck's offsets are off by up to 0.65 mV, enough to turn the 4/4 bow of +0.1 mV into -0.4 mV.

Faults of the second round
--------------------------

After the second review's cases, the plan gained a bias law for the core, source-tied pair wells,
linear averaging OTAs and a VREF load range. Its review found four more faults.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - A fixed Vref-derived gate on the native gives no power law: the exponent below 27 °C
       exceeds the one above by at least 3.7, and a 1:50 pair on that bias bows 13 to 24 mV.
     - drift of at least 240 ppm/K
     - Judge the law on each half-range, and give the chain its own bias generator where no
       gate scheme holds it.
     - Rows ``ctat_law_cold`` and ``ctat_law_hot`` of ``signoff/rk_blocks.toml`` (issue 9),
       1.85 to 2.15 at tt, ss and ff. On the schematic the core's law is 1.0 to 1.5 (ss 1.015
       cold, ff 1.328 hot, CI run of commit ecf33ed), and the rows stand as out of reach with three attempts in
       ``studies/ctat``. A fixed 1.0 V gate on the design's R1 gives 1.751 / 1.149 at tt
       there (attempt 1).
   * - 15
     - R1's gate from Vref closes a positive loop through the averaging, with a gain of 0.59
       at -40 °C, which multiplies every Vref error 2.4 times.
     - sigma times 2.4, PSRR 7.7 dB lower
     - Hold d(ln I)/dVREF of the chain's bias to 3 per volt at every corner and temperature,
       and put the gate path into the sigma and PSRR budgets.
     - Row ``ctat_vref_gain`` of ``signoff/rk_blocks.toml`` (issue 9). The core's replica
       carries a copy of its own current, so no device sees VREF and the row reads 0 at every
       corner. Planned: the whole-loop bench at R1's gate (plan step 8, fault 19).
   * - 16
     - Linearised OTAs lose supply rejection (31 dB at the averaging node) and an
       nfet_01v8_lvt pair cannot conduct at a 0.4 V input.
     - psrr rows; OTA dead at 0.4 V
     - Native input pairs with cascoded loads as the candidate, the 0.4 to 0.8 V input range
       as a requirement, and at least 50 dB at the averaging node.
     - Planned: the OTA study of sizing part 2 (issue 10, its step 5), with the node's
       rejection at DC and 1 kHz and the OTAs' headroom table.
   * - 17
     - A class-A buffer on 1 uA goes to the rail when it sinks 0.5 uA, and sinking that much
       when cold would cost 3.8 uA when hot.
     - idd 11.6 uA or VREF at the rail
     - VREF sources 0 to 0.5 uA and sinks nothing, from 1 to 100 pF, and the buffer gets a
       loop-gain bench at both capacitance ends.
     - Planned: the buffer's benches and the ``op``, ``tempco`` and ``startup`` runs at the
       ends of VREF's load (plan step 8; ``bench:vref_load`` in ``signoff/pending``).

Faults of the third round
-------------------------

Sizing part 1 fitted the chain at DC, and runs on that chain showed that its stage oscillates.
The plan gained a nulling element, large-step runs and new budget lines, and the review of the
changed sections found six faults. Issue 16 entered the three that concern the stage's loop
(18, 21 and 22), and issue 17 the other three (19, 20 and 23). Figures below are from
``signoff sim signoff/rk_blocks.toml BENCH --schematic`` on the stage schematic, 30 points each
(tt, ss, ff, sf, fs at -40, 27 and 125 °C, 1.1 and 1.3 V), in ngspice's own mode until issue 22
and in the kit's mode since, unless a row names another run. The
compensations tried are in ``studies/stage_loop/attempts.md``, and the supply paths tried in
``studies/chain_line/attempts.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The sized stage oscillates: -50 to -61 degrees of phase margin with 0.5 pF, and no cap
       from 0.25 to 4 pF mends it.
     - chain dead
     - A nulling element in series with the Miller cap, now 0.25 pF.
     - Rows ``stage_pm`` (at least 45 degrees) and ``stage_gm`` (at least 10 dB) of
       ``signoff/rk_blocks.toml`` on the ``stage_loop`` bench, each stage at its chain level
       with its real load: least 77.4 degrees (fs, 125 °C, 1.1 V) and 15.5 dB (sf, 125 °C,
       1.3 V) in the kit's mode at issue 22's sizes (70.9 degrees and 16.1 dB in issue 17's run
       in ngspice's own mode). The
       fault ``stage_miller_deleted`` removes the cap, and ``stage_pm`` falls to 4.0 degrees
       at tt, 125 °C (a patched copy, ``signoff sim`` at tt). The sizing fit drops any
       candidate under 45 degrees.
   * - 21
     - A strong-inversion triode nulling element tracks the wrong way: set to 1 Mohm when hot
       it is 0.45 Mohm when cold.
     - oscillation when cold
     - A weak-inversion nfet_01v8_lvt whose gate sits one replica Vgs above a copy of DA's
       level, fed by a small copy of the bias line, so its resistance is about VT over that
       copy's current (about 2 Mohm at 27 °C, falling as 1/T).
     - The same rows at -40 and 125 °C.
   * - 22
     - The Miller two-stage can relax by charge relocation when its output swings low.
     - settled, start-up
     - A smaller Miller cap behind a larger nulling resistance, and the sizing's choice of
       N = 28, K = 2, whose first stage sinks at most 6 bias units into DA against 20 before,
       so that DA's swing kicks OUT less. More second-stage current and a 1 pF cap with 1 Mohm
       were tried (``studies/stage_loop/attempts.md``) and either relax or exceed the chain's
       current budget.
     - Rows ``stage_ripple`` (at most 1 mV; at most 3.4 uV after the ±0.2 V steps),
       ``chain_ripple`` (at most 2 mV) and ``chain_started`` (at most 5 mV; 0.51 mV). With
       issue 16's stage ``chain_ripple`` held 0.68 mV; with issue 17's 4/8 um tail unit it
       misses at one point, ss, -40 °C, 1.3 V (2.24 mV in ngspice's own mode, 2.99 mV in the
       kit's mode at issue 22's sizes), where the cold divider is still
       settling after the start-up swings, and stays in ``signoff/pending``. Removing the Miller cap makes the chain relax
       (488 mV at tt, 125 °C, in the patched copy). The thesis' final stage (figure 2.7) is not
       simulated.
   * - 19
     - A bias generator that squares the core current doubles the chain's part of the loop
       through R1's gate: about 96 mV of Vref per e-fold of core current at 125 °C, so the
       bound of 3 per volt on the chain's bias gives a loop gain of 0.29.
     - sigma times 1.4
     - Hold the bound on the chain's bias itself, and measure the whole loop, core, bias
       generator and chain together, at most 0.2 at every corner and temperature.
     - Planned: a bench of the whole bandgap schematic that breaks the loop at R1's gate (plan
       step 8). Row ``ctat_vref_gain`` holds the core's part today.
   * - 20
     - The sigma budget's weights do not match the chain: a quarter of the squared sum (the
       weight for s = 1), the averaging term halved, and R1's gate path left out; with them
       right the total is about 6.5 mV (1.07 %).
     - sigma row
     - Each source weighted by its own path to Vref, times 1/(1 - g), and the chain's share
       brought down to 3.5 mV ("Renkit architecture", section "Budgets").
     - Planned: the area-versus-sigma table of sizing part 2 (issue 10, its step 3), which
       uses the rewritten sigma line.
   * - 23
     - Bias copies carry the supply into every offset: with an ideal core and averaging the
       chain of the stage-loop sizing moves Vref 7.7 to 10.2 mV/V from 1.1 to 1.3 V (sizing
       report of commit 06e2486, and ``studies/chain_line``), and its DC rejection at 1.1 V is
       36.5 dB at sf, -40 °C.
     - psrr rows
     - A supply budget at DC (the chain at most 4 mV/V of 10), a native cascode on each
       subtract follower with its gate on the follower's own gate, a tail, load and bias-diode
       unit of 4/8 um, and a fit that drops any candidate whose line misses 4 mV/V.
     - Rows ``chain_line`` (at most 4 mV/V), ``chain_psrr_dc`` and ``chain_psrr_1k`` (at least
       48 dB) of ``signoff/rk_blocks.toml`` on the ``chain_line`` and ``chain_psrr`` benches.
       On the schematic the line is at most 3.25 mV/V (sf, 125 °C; 15 points), so that row is
       met. The rejection is at least 48 dB at 26 of 30 points and misses at 1.1 V (42.31 dB
       at sf, 125 °C, 42.50 dB at sf, -40 °C, 46.01 dB at sf, 27 °C, 47.10 dB at ss,
       125 °C, the same at 1 kHz, in the kit's mode at issue 22's sizes, within 0.02 dB of
       issue 17's run); both rows stay in ``signoff/pending``. There stage 1's tail
       (cold) and stage 4's (hot) sit a few thermal voltages from the edge of saturation. Less
       stage current reaches 48 dB (50.1 dB at 30 nA a unit with an 8/8 um unit,
       ``studies/chain_line``) and is left to sizing part 2, which sets that current. The
       sizing's share table (section "Supply rejection") finds the tails' share by hand
       within 2 % of the simulated one.

Faults of the fourth round
--------------------------

The chain of sizing part 1 was run on the built core, and the blocks' benches were found to run
outside the kit's simulator mode. Issue 22 entered fault 25, which the simulator-mode repair
covers. Faults 24 and 26 to 30 come with the chain's fit on the real core (issue 23). Figures
are from ``signoff run signoff/rk_blocks.toml`` on the schematics at the sizes of issue 22, 30
points a row unless a row names fewer. The rows named by an issue are faults that the project's
own runs found after the review; they carry no review number, and their figures are in the
stage's document (doc ptat_stage, section "Compensation").

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The blocks' benches ran with ``unset ngbehavior``, where a device on a model-bin edge
       falls in the other bin: a 4/0.6 um native carried 124 uA against 84 uA in the kit's
       mode, and nfet_01v8_lvt at 1 um edges differed by up to 4 % at ss, -40 °C. The sizing
       and the studies ran in ngspice's own mode too, because nothing copied the kit's spinit.
     - every block figure
     - Every bench, the sizing and the study runners in the kit's mode. Sizes inside their bins
       where the bins disagree by more than 1 %: the natives 3/0.59 um, the add/subtract
       devices 1.1/4 um, the nulling devices 1.1/1.1 um, the core amplifier's tail and the
       start-up's sense devices 1.1/4 um and its kick device 1.1/1.1 um. In the kit's mode
       every point of a DC sweep is a fresh operating point, so the chain benches find theirs
       at the run's own temperature, with a 2 ms transient from the deck's sources as the
       last resort.
     - ``tests/t_kitmode.tcl`` (no configuration, deck or script changes the mode). The sizing
       report's section "Model bins": every MOS size of the chain, the core and the start-up
       against its bins at five corners and -40, 27 and 125 °C, none over 1 %. The
       ``rk_blocks`` rows rerun in the kit's mode, with the same rows met as before:
       ``stage_pm`` 77.4 degrees (fs, 125 °C, 1.1 V), ``stage_gm`` 15.5 dB (sf, 125 °C,
       1.3 V), ``chain_line`` 3.25 mV/V (sf, 125 °C), ``chain_started`` 0.51 mV (ss, -40 °C,
       1.3 V); ``chain_ripple`` misses at one point (2.99 mV at ss, -40 °C, 1.3 V) and the
       rejection rows at four, as before.
   * - issue 29
     - With the pair, mirror and Miller cap as laid out, the PTAT chain oscillated after the
       ramp (269 mV at tt, 27 °C).
     - ``chain_ripple``
     - 0.3 pF on the mirror's diode; add/subtract units 10 and 20.
     - ``chain_loop_laid``, ``chain_step_laid``
   * - issue 35
     - Under mismatch the laid chain oscillated at tt, 125 °C (1 of 10 samples).
     - ``chain_ripple``
     - Doubled second stage, four-unit level copy and nulling element, 0.3 pF Miller cap,
       0.1 pF on each follower's source.
     - ``chain_*_laid_mc``, 30 samples
