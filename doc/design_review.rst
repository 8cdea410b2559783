Design review
=============

Before design work, reads that had only the specification, the plan and the locked limits looked
for faults in the plan, and each finding came with a worked failing case. The plan was then fixed.
This table keeps each finding with the test or run that covers it now. Where nothing covers a
finding yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Fast corner, avdd at 3.63 V: a level shifter or driver swinging 0 to avdd holds its off
       NMOS at 3.63 V to the substrate, and Cgd coupling lifts the node above avdd on every edge.
     - high
     - Every stage that switches in normal operation runs from vdrv or vboot (NMOS followers one
       Vgs under avdd). Only DC-biased and power-down switches sit on avdd, with slow edges.
     - rows device_voltage (steps), device_voltage_wake (wake), device_voltage_powerdown
       (powerdown); the figure scans every device and its bulk and names the worst device
   * - R2
     - Power-down at fast with the clock running: PMOS gate lines clamped to avdd while the NMOS
       mirror outputs still conduct draw about 0.2 mA.
     - high
     - Each bias branch opens at a series switch, the NMOS gate line goes to gnd, iref is
       switched to gnd, and the rails are clamped to gnd.
     - row powerdown_current
   * - R3
     - Power-down bench with iref hung on avdd counts the reference's 50 uA as the macro's.
     - medium
     - iref comes from a bench source on its own supply; ref_en lets the chip stop its reference;
       the datasheet states the reference current in power-down.
     - powerdown and wake bench netlists; datasheet
   * - R4
     - A wake run with 100 clocked cycles of the whole circuit takes 9 to 24 minutes.
     - medium
     - The sequencer keeps the clock generator gated until 8 cycles before hold falls; the bench
       holds one code and ends about 100 ns after hold falls, taking the settled value from its
       last 20 mid-track samples, which must agree within 0.1 LSB.
     - row wake; the CPU time of each bench is recorded in the README
   * - R5
     - A full-scale step dumps several pC of gate charge into vlow; as a mirror output vlow
       jumps about 1 V.
     - medium
     - vlow is a sinking PMOS follower with 150 pF of MIM and 1 mA of standing current.
     - rows settle and function; the steps bench prints the vlow excursion after the full-scale step
   * - R6
     - Zero-code side after a full-scale step, 85 C: with 0.2 mA of bleed the summing node
       settles too slowly for the reset phase.
     - medium
     - 0.5 mA bleeders on each summing node; the swing of the summing node is stated as about
       0.25 V; the model carries the residual at track start.
     - row settle; the model carries the residual of the step into each sample and the leak of
       the next (its step terms, fitted from the model's stage run)
   * - R7
     - The reset switch's turn-off charge leaves out 0.24 to 0.38 V below ground, so a residue
       read after phi_r falls reads 150 to 240 LSB.
     - medium
     - The residue is read 100 ps before the reset switch's gate starts to fall; the pedestal is
       a constant offset.
     - row function (the steps post reads the residue from the gate waveform)
   * - R8
     - The kit draws W and L with 3 nm sigma that no area averages; a 16-unit cell at L = 0.5 um
       loses SFDR margin.
     - low
     - Unit length 1.4 um; tools/tables.py includes the W and L draws in its mismatch table.
     - rows inl and dnl (20 mismatch samples) and sfdr (the model, 3 mismatch samples at each
       corner)
   * - R9
     - Slow corner: vboot of 2.4 V cannot come from an NMOS follower under avdd of 2.97 V.
     - medium
     - vboot is a second follower one Vgs under avdd, with its own decoupling.
     - rows settle and device_voltage
   * - R10
     - A 64-sample record at 25/64 fs limits an ideal 8-bit DAC to 51.6 to 59.4 dBc, depending on
       amplitude and phase.
     - low
     - The sine vector is chosen by a search for the best ideal SFDR; the bench prints that figure
       beside the measured ones.
     - sine bench output (ideal_sfdr_dbc 60.35 dBc beside the measured and model figures); row
       model_agreement (1.58 and 1.22 dB in the CI run of e99ac5b)
   * - R11
     - The RZ error terms sit near -90 dBc, so removing the cancellation does not move the model's
       SFDR; a model fault must be a weight error.
     - low
     - The planted model fault is a weight error, and the model prints its SFDR with the reset
       area left out.
     - planted fault binary_cell_seven_units, now planted on row dnl, whose static sweep is
       cheaper than the model's runs at 10 ps; caught by row sfdr in the CI run of e99ac5b (a
       ``signoff sim`` of the patched f36aedb gave 54.2 to 54.5 dBc at tt against 67.3 to
       67.5 dBc, model); sfdr_no_reset_dbc within 0.01 dB of sfdr_dbc

Later cases
-----------

These were found after the plan's review, by a second reading of the plan and while the blocks
were designed.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - A reference that the chip stops with ref_en restarts after ref_en rises. With 100 counted
       cycles and a reference that takes 0.3 us, tracking is released about 0.2 us before the
       currents settle, and about 40 wrong samples are flagged as valid.
     - medium
     - The datasheet states a maximum restart time of 200 ns after ref_en rises, and
       WAKE_CYCLES = 120 covers that plus 0.3 us of bias settling with 20% margin. The wake bench
       applies iref 200 ns after the synchroniser releases.
     - row wake
   * - R13
     - In power-down the sequencer's clock still runs. Each of its 17 flops, held in reset, still
       draws about 3.6 uA from dvdd at 200 MHz in the kit's typical library, about 60 uA in all,
       which no dac_core bench sees.
     - medium
     - Three latch-based clock gates. The synchroniser's gate closes at once on pd or rst_n, and
       the gates of the other flops open on the synchronised release, so no flop is clocked in
       power-down. The first gate's latch and AND gate still see clk: 3.29 uA from dvdd at fast
       in a scratch deck of the routed sequencer of 910162c alone (design notes, Gate-level
       sequencer in the power-down bench).
     - row sequencer_bench, which counts gated clock edges while pd is high and requires none,
       the planted fault launch_gate_and, and row powerdown_current, whose run holds the routed
       sequencer
   * - R14
     - The plan's timing table gives the RZ gate drivers no budget. Each bootstrapped gate moves
       0.34 to 0.64 ns after its phase edge, so a fixed 2.6 ns residue read or a 4.0 ns mid-track
       read lands at the wrong place at the slow corner.
     - medium
     - The benches read mid-track and the end-of-reset residue from the gate waveforms of the
       switches themselves, not from fixed times.
     - rows function and settle

Review of the first landing
---------------------------

The landed tree was run on a clean clone and single decks were rerun at the failing corners and samples. The findings and what covers each now:

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Sine bench at tt, mismatch sample 1: the 432 guesses of a code-0 run at tt contradict the
       first code (19) and the operating point fails every fallback.
     - high
     - Generated guesses for each first code (0, 19 and 255) at each locked corner, picked by vdd
       (tools/guesses.py). Cause and trials in the design notes (Operating points of mismatch samples and
       the slow corner).
     - every dac_core bench; both sine samples converge with no stepping at tt
   * - L2
     - Slow corner: the operating point fails down to NaN even at code 0.
     - high
     - Root cause found in the vlow replica (three diodes left its sink 36 mV at slow), fixed in
       bias. The rest is guess quality: from the solved slow point the benches converge by plain
       Newton.
     - steps, settle and sine at slow; the generator alone uses ngspice's transient fallback when
       it starts from nothing
   * - L3
     - Slow corner headroom: cascode gates at 0.29 V and 0.87 V put the summing node at 2.04 V, the
       source 0.1 V above Vdsat and the switch in triode.
     - high
     - vcas2 0.05 V and vcas1 0.45 V, second cascode twice as wide, a resistor source replica. At
       slow the source keeps 0.28 V and the switch 0.41 V above Vdsat (op-only decks of the
       b4b8315 schematic).
     - op-only decks at the three corners (design notes, Headroom at the slow corner); rows
       function and settle at slow
   * - L4
     - XSPICE sources cut trtol to 1: the settle deck takes 297 s where the same deck with trtol 7
       and KLU takes 124 s.
     - medium
     - set xtrtol=7 and KLU in the configuration's [spice] section for every run.
     - run times in the README
   * - L5
     - Static sweep by DC needs stepping at every point; as a transient it costs about 170 CPU-
       minutes for 20 samples.
     - medium
     - Transient sweep with the clock held high, a 1 ns step cap between code edges and
       trapezoidal integration, about 6 minutes a sample; the 20 samples run in CI.
     - rows inl and dnl
   * - L6
     - The transistor SFDR from mid-track samples leaves out the track and reset error areas.
     - medium
     - The sine post takes each sample as the area of its whole period on clock-edge windows and
       prints the mid-track SFDR beside it.
     - sine bench output, tests/test_posts.py
   * - L7
     - Power-down at fast counts dac_core only; the sequencer's flops, clocked in power-down, draw
       an estimated 60 uA from dvdd.
     - medium
     - The clock gate of R13 is built, and the power-down run simulates the routed sequencer on
       the kit's standard cells (cells/sequencer_gates.spice, written by make flow). The CI run
       of e99ac5b read 65.8 uA at fast, from the latency-balancing buffers that the flow's clock
       tree put on the free-running clock ahead of the first gate. A hook after clock tree
       synthesis now removes every buffer there, and ``signoff sim`` of the power-down bench at
       fast on 910162c (schematic blocks and the routed sequencer) reads 6.69 uA.
     - row powerdown_current

Review of the built specification
---------------------------------

A later review read the whole tree after the sign-off had reached all rows but two, ran its CI
on a clean clone and reran single decks with more nodes saved. A second pass then checked the
planned fixes (T1 to T5). The circuit findings and what covers each now:

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S2, T4
     - The bootstrap plate joined the switch's source about 0.3 ns into the phase, after the
       output transient, so the track switch's Vgs over the transient depended on the code
       (1.47 to 1.74 V) and reset's error was not track's.
     - high
     - The plate is linked to the source one stage ahead of the gate transfer in every driver
       and held there until the gate is off; 4 pF capacitor. The drawn core follows.
     - row vgs_spread (steps, window opened at conduction start), with each code's track less
       reset error area in its log; open at 56.7, 56.9 and 54.1 mV at tt, slow and fast against 50 mV in the CI run of 3bd0292 (signoff/pending)
   * - S3, T3, T5
     - A full-scale step kicks vlow and com, and the sources' output conductance leaves a
       code-history tail of 0.2 to 0.4 LSB over several samples.
     - high
     - A PMOS cascode between each unit source and its steering pair, gate line vcs; the RZ
       drivers on their own rail vdrv_rz, because the cells' kicks on vdrv moved the RZ
       turn-on. The data-independent charge was not chosen (about 2 mW more against 2.4 mW
       left).
     - rows tail (settle, steps up and down) and error_sfdr (sine); vlow_kick_mv in the steps
       bench reads either direction; tail met at every corner and crossing, error_sfdr open at
       65.7 and 62.1 dBc against 70 dBc
   * - S4, T2
     - Track lasted 2.11 to 2.13 ns at tt, short of half the period less the gap.
     - medium
     - Two-inverter gaps and the track end two inverters after the gated clock, so the
       extension is taken on the falling edge; latches open two long-channel stages after the
       reset phase rises. A
       NAND generator with short gaps met 2.25 ns at tt and fast but broke the model agreement
       (design notes, Cells combined), and RC gaps on both sides met tt and fast but took the
       residue at slow past 1 LSB (design notes, Track time with RC gaps on both sides). Neither
       was kept. Both moved the track driver's turn-on bump onto the end of reset.
     - row track_time (steps); open at 2.173, 2.075 and 2.246 ns at tt, slow and fast in the CI run of 3bd0292
   * - S6, T1
     - Device voltage at fast: vbp kicked above avdd at wake-up and vcas1 below gnd in
       power-down, with several devices tied at the limit.
     - medium
     - The device-voltage log names every device within 5 mV of the worst. A bias that parks
       every node off both rails met both rows at fast alone, but with the other cells its
       operating point at slow settled with the enable shifter half on, so it was not kept.
       Parks of the summing nodes, the cascode gates and gfol met the power-down row but left
       the wake bench at slow with no operating point (design notes, Power-down parks on the
       combined cells), so they were not kept either.
     - rows device_voltage_wake and device_voltage_powerdown; open at 3.6401 V (wake) and 3.6364 V (power-down) at fast
   * - S13
     - At ss, 2.97 V, 85 C the steering ended near track start; H3 at -45.6 dBc.
     - high
     - Shifter retimes; latches open two stages after reset.
     - rows output_sfdr (crossings; tt in CI) and steering_margin (steps)
   * - S14
     - Series 0.1 ohm hid en_hb kicked 0.31 mV below gnd (3.6303 V, fast).
     - low
     - Pins driven directly; five lifted gate lines worsened wake.
     - row device_voltage; open (signoff/pending)
   * - S7
     - Full scale 4.22 to 4.26 mA at tt, moving 1.4 to 2.1% over the supply range.
     - medium
     - Cascoded NMOS reference mirror (the pin is the cascodes' gate line); the steps bench
       reads full scale as the load resistors' current.
     - rows full_scale_typical and full_scale (steps); met at 3.996, 3.998 and 3.994 mA at tt, slow and fast in the CI run of 3bd0292
   * - S11
     - Worst-pick tests used opposite values of equal size, so removing abs passed them.
     - medium
     - Tests with unequal values in both orders and literal expected values for the line fit
       and the steps residue.
     - tests/test_fitting.py, tests/test_posts.py

The figures in this table come from ``signoff sim`` of each bench on the combined cells
(schematic blocks, rz_core extracted), nominal, and the sine bench's two mismatch samples. The
findings on the model, the references, the rz_ron bench and the documents, and what covers
each now:

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The model's sfdr read the ideal codes' 67.40 dBc at every corner, since its step
       residual was one linear slope a side and made no spur.
     - high
     - Error areas tabulated level by level from a dac_core transient with the gates on their
       own drivers, and a step residual fitted on a 48-code pseudo-random run, keeping only the
       terms resolved above three standard errors (design notes, Model from the output stage's
       own transients). The model prints its analog-error SFDR with and without the reset
       error area.
     - row sfdr (62.5 to 67.5 dBc over tt, slow and fast in the CI run of 3bd0292, block
       transients at 10 ps); the sine bench's model half prints model_error_sfdr_dbc and
       error_sfdr_gap_db, which is missed at sample 1 (6.42 dB) and met at sample 2 (1.17 dB),
       so the project row error_sfdr_gap is not added and stands in signoff/pending; ``make
       sine-long`` compares the model with a 512-sample transistor record, not run on the
       current cells (design notes, Long sine record on the earlier cells)
   * - S5
     - The model's switch on-resistance came from two typed copies with ideal gate sources.
     - medium
     - Ron from 1/sum(gds) of rz_core's own fingers in the run's netlist (extracted where the
       layout key is set), read over the middle of each phase in the level run. The copies stay
       only for the 4kTR check of .noise.
     - model bench (ron_track_ohm, ron_reset_ohm), tests/test_model_blocks.py
   * - S8
     - Neither the datasheet nor the notes said whether a feedback amplifier or a self-biased
       block exists.
     - medium
     - The datasheet (Stability and start-up) names every bias node and rail and what sets
       it. There is no feedback amplifier and no self-biased block, so no loop gain or start-up
       circuit to show. A supply ramp was not simulated.
     - the datasheet section; the wake row for start-up from power-down
   * - S9
     - The settle reference was the mean of its own last three tracks, still moving at slow,
       and the wake reference lay inside its own window.
     - medium
     - The settle deck runs on past its code file with a 24-track zero-scale and a 35-track
       full-scale hold, whose last five tracks give the levels under a spread and drift gate.
       The wake level is the mean of the 21 tracks after the 1 us window, under the 0.1 LSB
       flatness gate.
     - rows settle, tail and wake; tests/test_posts.py and tests/test_settling.py
   * - S10
     - rz_ron drove the gates from ideal sources at vdd - 0.9 V.
     - low
     - The bench holds the bias cell and runs the track switch from its own bootstrap driver on
       vdrv_rz and vboot from the followers.
     - row track_ron (26.3, 27.9 and 25.8 ohm at tt, slow and fast in the CI run of 6a021fe);
       the crossing at ss with bcs passives now runs (28.6 ohm)
   * - S12
     - Stale review entries, "every figure from the schematic", citations by file name, "by
       hand", three figures for one power-down current, a false reason in the b3 fault's
       comment, a sequencer script that exits 0 on failures, and guesses without a digest.
     - low
     - Each line mended: R6 and R8 name what covers them, the design notes say where each
       figure comes from and give the three power-down currents with their runs, documents are
       cited by title, the fault comment gives the run-time reason, tb/run_sequencer.sh exits
       non-zero on a reported failure, an unknown output or a missing figure (with
       ``--figures``, which the sign-off's bench passes, only on a missing figure, so that a
       failing bench reads as a failed row), and each
       dac_core guesses file carries the sha256 of the cells it was solved from.
     - tests/test_run_sequencer.py, tests/test_guesses.py
   * - S15
     - At a 50 ps step the sine's analog-error SFDR at slow read up to 1.5 dB off.
     - medium
     - Both sine benches take 10 ps; halving it moves slow by 0.01 dB.
     - row output_sfdr
   * - S16
     - Slow H3 at -54.9 dBc (signoff sim, 4ddf468, extracted core): the track gate kicks the
       output, floating 261 ps.
     - high
     - rppd link and faster phi_r rise shorten that float; model transients at 10 ps.
     - rows output_sfdr and sfdr
