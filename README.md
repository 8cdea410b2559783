# hairzdac

hairzdac is an 8-bit, 200 MS/s differential current-steering DAC macro on IHP SG13G2 for the
pre-emphasis path of an optical-link transmitter. A segmented PMOS current array (15 thermometer
cells of 16 units, binary cells of 1, 2, 4 and 8 units, 15.69 uA a unit, each source under its own
cascode) feeds a common double cascode and a return-to-zero output stage. The stage's track and
reset switches are identical NMOS devices bootstrapped to a constant Vgs, so the error of each
switch in track is repeated in reset and every sample starts from the same state. Full scale is
4 mA differential into 100 ohm rppd loads per side. The analog blocks run from avdd (3.3 V,
sg13_hv devices) and rails made from it, and the clock path, latches and the power-down sequencer
from dvdd (1.2 V).

```
 iref 50uA --> bias -- vbp vcs vcas1 vcas2 vbleed vlow vdrv vboot vdrv_rz ------------+
                                                                                     |
 t[14:0] b[3:0] --> 19 x current_cell --sum_p/sum_n--> cascode --x_p/x_n--> rz_core --> outp/outn
                    latch, level shifter, driver,      double PMOS         switch quad, 4        (0.5 pF each)
                    steering pair, source cascode      and bleeders        bootstrap drivers
                          ^ phi_l                                          (drawn) + rz_load:
 clk --> clock_gen -------+------------------- phi_t, phi_r -------------> R track, R reset, clamps
            ^ clk_en, hold                                                        ^ hold
 pd, rst_n --> sequencer -- bias_en --> bias, ref_en, ready
```

## Results

The figures below are from the `signoff run signoff/hairzdac.toml` and `signoff run
signoff/rz_core.toml` that `.ci/run` made on a clean clone of commit 3bd0292, with an empty HOME.
The transistor rows simulate the blocks as schematics with estimated wire loads, except rz_core,
which is simulated from its extracted layout (capacitance only). The model rows come from the
Python model, fed by block runs of the same netlists at a 10 ps step. `signoff/pending` lists
every row not met, with its reason and best figure. That CI run ended in SIGNOFF OPEN for
hairzdac.toml (six rows open, all listed in signoff/pending) and SIGNOFF PASS for rz_core.toml.

| Row | Source | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| sfdr, 4096 samples, worst of 3 samples | model | 55 dBc | 67.31 dBc | 62.54 dBc | 67.31 dBc |
| model_agreement (2 samples) | model and transistors | 3 dB | 0.84, 1.18 dB | | |
| inl, worst of 20 samples | transistors | 0.8 LSB | 0.219 LSB | | |
| dnl, worst of 20 samples | transistors | 0.5 LSB | 0.249 LSB | | |
| settle | transistors, extracted core | 1 LSB | 0.045 LSB | 0.017 LSB | 0.060 LSB |
| wake | transistors and sequencer RTL | 1 us | 0.616 us | 0.616 us | 0.615 us |
| powerdown_current | transistors and routed sequencer | 10 uA | | | 9.71 uA |
| power (2 samples) | transistors | 35 mW | 33.2, 32.9 mW | | |
| function_typical (2 samples) | transistors | 1 LSB | 0.081, 0.127 LSB | | |
| function | transistors | 1 LSB | 0.249 LSB | 0.348 LSB | 0.146 LSB |
| device_voltage | transistors | 3.63 V | 3.3002 V | 2.9701 V | **3.6303 V, missed** |
| device_voltage_wake | transistors | 3.63 V | 3.308 V | 3.023 V | **3.6401 V, missed** |
| device_voltage_powerdown | transistors | 3.63 V | | | **3.6364 V, missed** |
| vgs_spread (project row) | transistors | 50 mV | **56.7 mV** | **56.9 mV** | **54.1 mV** |
| track_time (project row) | transistors | 2.25 ns | **2.173 ns** | **2.075 ns** | **2.246 ns** |
| steering_margin (project row) | transistors | 0 ps | 294 ps | 324 ps | 232 ps |
| tail (project row) | transistors, extracted core | 0.04 LSB | 0.026 LSB | 0.014 LSB | 0.037 LSB |
| error_sfdr (project row, 2 samples) | transistors | 70 dBc | 73.09, **68.06 dBc** | | |
| output_sfdr (project row, 2 samples) | transistors | 55 dBc | 70.32, 66.52 dBc | 61.01, 64.23 dBc | 66.82, 63.39 dBc |
| full_scale_typical, full_scale (project rows) | transistors | 3.92 to 4.08 mA, 3.88 to 4.12 mA | 3.996 mA | 3.998 mA | 3.994 mA |
| sequencer_bench, sequencer_reset | RTL in Icarus | 0, 0 | 0 failures, 0 unknown outputs | | |
| flow_violations, flow_slack_slow, flow_slack_fast | stock OpenROAD flow | 0, 0 ns, 0 ns | 0 violations, 0.0000 ns at slow and fast | | |
| track_ron, drawn core alone | extracted layout, bias schematic | 20 to 40 ohm | 26.3 ohm | 27.9 ohm | 25.8 ohm |

- The sine rows (model_agreement, power, function_typical, error_sfdr, output_sfdr) run at a
  10 ps time step on a 64-sample record whose codes run from 3 to 252. The top level wires clk and
  the code pins straight to dac_core; the bench drives them through kit buffers, 0.5 ns after the
  clk edge, as the driver assumed ahead of those pins.
- The sine bench's transistor SFDR from the spectrum of the continuous output is 59.60 and
  58.07 dBc on mismatch samples 1 and 2 at tt (59.25 and 58.83 dBc from period areas), the
  model's on the same record 60.09 and 60.02 dBc, and the ideal codes give 60.35 dBc. The
  model's analog error is 6.4 and 1.2 dB from the transistors' at tt and 1.7 and 2.1 dB at slow
  (period areas), so the project row that would bound that gap is not added (signoff/pending,
  error_sfdr_gap). At slow the model's analog error stands 3.2 and 4.4 dB above the continuous
  output's, so a transistor miss there by less than that would pass the model's sfdr row.
- output_sfdr is met at every corner on both samples, with the third harmonic as the largest spur
  of the analog error in each case (61.01 dBc at its lowest, at slow). At the crossings of the
  ranges (`make crossings` on 3360374, outside CI, with the same drive and step) its lowest is
  65.31 dBc, at ss, 2.97 V, -40 C with the passives at bcs (doc/crossings.rst).
- The flow's setup slack reads 0.0000 ns because a clock-gate latch borrows time.
- The swapped thermometer cell is caught by the function row, the falling-edge clock gate
  written as an AND gate by the sequencer bench, the slipped b3 weight by the dnl row, and the
  short switch finger in the drawn core by LVS.
- The missed rows are open (signoff/pending), with the reasons and attempts in the design notes.
- `make sine-long` (outside CI) compares the model with a 512-sample transistor record at tt and
  slow. It has not been run on the current cells; its last runs are in the design notes (Long
  sine record on the earlier cells).

The clean-clone `.ci/run` of 3bd0292, with the sine at a 10 ps step on two samples at tt, slow
and fast and the model's block transients at 10 ps, took 90.2 minutes (5409 s), far above the 30 minutes that CI aims at, and exited 0:
`make test` 36 s, `make layout` 8 s, `signoff run signoff/rz_core.toml` 46 s (SIGNOFF PASS) and
`signoff run signoff/hairzdac.toml` 89.4 minutes (SIGNOFF OPEN, rows 64.8 minutes with the six
failures all in signoff/pending, planted faults 24.6 minutes). From the first to the last file
of each run folder, the model runs took 9.0 to 21.5 minutes, the sine runs with the model's
block runs in their post 22.2 to 25.1 minutes, and the 20 static-sweep runs 2.4 to 3.8 minutes.
The times that follow are from an earlier run, with the model's transients at 50 ps.

The clean-clone `.ci/run` of 4c04229 took 85.4 minutes (5125 s) and exited 0, far above the 30 minutes
that CI aims at: `make test` took 62 s, `make layout` 11 s, `signoff run signoff/rz_core.toml`
71 s and `signoff run signoff/hairzdac.toml` 84.2 minutes, of which the rows took 54.4 minutes and the planted
faults 29.8 minutes. The table below gives the wall time of each run in it, from the first to the last
file of its run folder. Each model run drives two ngspice processes side by side, and eight of
them start first, so the 8 cores were shared by about twice as many processes as cores for the
first quarter hour:

| Bench | tt | slow | fast |
|---|---|---|---|
| steps | 2.3 min | 2.9 min | 2.6 min |
| settle, with its long reference holds | 8.7 min | 7.2 min | 8.7 min |
| wake, run 1 us past release | 15.6 min | 15.2 min | 14.0 min |
| powerdown, with the routed sequencer | | | 5.6 min |
| sine, each sample, 24 start-up periods, with the model's block runs | 21.7 and 22.1 min | | |
| linearity, each of 20 samples | 5.1 to 6.8 min | | |
| model, each of 3 samples | 15.4 to 15.7 min | 15.6 to 17.2 min | 9.0 to 15.1 min |
| flow | 1.7 min (no corner) | | |

The 20-sample static sweep (about 123 run-minutes) and the nine model runs (about 140, each
with two processes) take most of the cores. The planted b3 weight slip, then on the sfdr row, reran the nine model
runs. The clean-clone run of 6a021fe, before the current cells were retimed and before the sine
benches ran 24 start-up periods, took 40.0 minutes.

![Code steps at tt](doc/plots/steps_tt.png)

![64-sample sine at tt](doc/plots/sine_tt.png)

![Static INL and DNL, worst sample](doc/plots/linearity_tt.png)

![Wake-up at tt](doc/plots/wake_tt.png)

![Model, 4096-sample record](doc/plots/model_tt.png)

![Drawn rz_core](doc/plots/rz_core_layout.png)

`make plots` (tools/plots.py, 6 s) draws the plots from run folders and names each run in its
title (RUN for the sign-off run, SINE_RUN and MODEL_RUN for the sine and model records).
All of them, the sine record with its model spectrum and the model's 4096-sample record
included, come from the clean-clone CI run of 3bd0292. The long sine record has no plot here, since it has not
been run on the current cells (`tools/plots.py --long TRANSISTOR MODEL` draws one). The layout
picture is made by layout/plot.py from the GDS that `make layout` writes.

Design failures met so far are in the design notes, the review findings in the design review,
the block topologies and pins in the datasheet, the drawn core in its layout notes and the runs at
the crossings of the ranges in the crossings notes, all under doc/.

## Setting up

The project needs ngspice 45, Icarus Verilog, Python 3 with numpy, pytest and gdstk (and
matplotlib for `make plots`), KLayout's Python module in the interpreter named by `$PYTHON_EXE`
(for the kit's PCells), Magic and netgen (through `signoff`), Yosys, OpenROAD and KLayout with
the stock OpenROAD flow in `$FLOW_HOME` (for the sequencer's flow bench), the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.

Draw the core (5 s) and run the main benches at the typical corner, side by side, each in its
own folder under build/bench-tt/. Rows with mismatch samples take two of them here, the fewest
that `signoff sim` runs, so the static sweep runs two samples where CI runs 20. On 8c62603 this
took 9.9 minutes on the idle machine, and it exits non-zero while a row is missed at tt
(vgs_spread, track_time and error_sfdr today; not timed on the retimed cells):

    make layout bench-tt

Take the sequencer through the stock OpenROAD flow in `$FLOW_HOME`, check the routed netlist
against the testbench and write it as SPICE with its guesses (about 2 minutes for the flow and
11 for the guesses, whose three corners run side by side):

    make flow

A test fails while the RTL or the flow's files differ from those that the committed netlist was
made from.

Run the 512-sample sine (205 cycles) through the whole circuit, rz_core extracted, at tt and slow
with no mismatch and on mismatch sample 1, and the model on the same record, then print their
SFDR side by side (configuration `records/sine_long.toml`, outside CI). Each transistor run took
63 to 75 minutes on 3dca4fe's tree, four side by side with a CI run beside them, and sample 2 of
each corner follows, so the target needs over two hours (from those runs, whose sample 2 was
stopped; the target has not been timed as a whole):

    make sine-long

Pass the tests (sequencer testbench in Icarus and the measurement code's tests, 62 s in the CI
run of 4c04229):

    make test

Solve the operating-point guesses of the dac_core benches again after a cell changes (14 s on
734e619, with other runs on the machine); a test fails while a cell differs from the one the
guesses were solved from:

    make guesses

Print the headroom table of the datasheet from operating points of the dac_core schematic at
code 255 (7 s):

    make headroom

Run the settle and rz_ron benches at the crossings of the specification's ranges, and the
64-sample sine there and at the locked corners, outside CI (39 minutes on c99f209's tree, with
the long sine record's four runs and other work sharing the 8 cores; it exits non-zero while a
crossing misses a row, as one does today, listed in signoff/pending):

    make crossings

`.ci/run` installs the Python packages, builds the sequencer's co-simulation file, runs
`make test`, draws the core (`make layout`) and then runs `signoff run` on every configuration in
`signoff/`, side by side: hairzdac.toml (every transistor row, with rz_core simulated from its
extracted layout) and rz_core.toml (DRC, LVS, extraction and the on-resistance row of the drawn
core). It took 85.4 minutes on a clean clone of 4c04229. `make signoff` runs the first of those
alone (84.2 minutes in that run).

## Layout of the tree

| Path | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE: bias, current_cell, cascode, rz_core, rz_load, clock_gen, dac_core, hairzdac; and sequencer_gates.spice, the routed sequencer on the kit's standard cells, written by `make flow` |
| flow/ | the sequencer's configuration, SDC and hooks for the kit's stock OpenROAD flow, and `run_flow.py`, which runs it and prints its route violations and slacks |
| layout/ | `rz_core.py`, the gdstk script that draws rz_core from the kit's PCells, and its helpers |
| rtl/ | the power-down and wake-up sequencer |
| tb/ | the sequencer's self-checking Icarus testbench and its run script |
| benches/ | ngspice decks of the transistor rows, their post scripts, code vectors and operating-point guesses |
| model/ | the behavioural model: its equations (`equations.py`) and the block runs that feed it (`blocks.py`), used by the model bench (`benches/model.py`) and the sine bench's post |
| measure/ | measurement code shared by the posts (raw files, netlist flattening, terminal voltages, spectra, linearity, settling) |
| tools/ | `tables.py` (gm/ID, delay and mismatch tables in `tables/`), `vectors.py` (code vectors), `guesses.py` (operating-point guesses, `make guesses`), `gates_spice.py` and `sequencer_guesses.py` (the gate-level sequencer and its guesses in RUN, `make flow`), `plots.py` and `headroom.py` (the datasheet's headroom table, `make headroom`) |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| crossings/ | the configuration of `make crossings`, outside CI |
| tests/ | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
