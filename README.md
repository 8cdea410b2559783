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
signoff/rz_core.toml` that `.ci/run` made on a clean clone of commit 6a021fe, with an empty HOME.
The transistor rows simulate the blocks as schematics with estimated wire loads, except rz_core,
which is simulated from its extracted layout (capacitance only). The model rows come from the
Python model, fed by block runs of the same netlists. `signoff/pending` lists every row not met,
with its reason and best figure. That CI run ended in SIGNOFF OPEN for hairzdac.toml (six rows
open, all listed in signoff/pending) and SIGNOFF PASS for rz_core.toml.

| Row | Source | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| sfdr, 4096 samples, worst of 3 samples | model | 55 dBc | 66.53 dBc | 61.49 dBc | 66.91 dBc |
| model_agreement (2 samples) | model and transistors | 3 dB | 1.66, 0.32 dB | | |
| inl, worst of 20 samples | transistors | 0.8 LSB | 0.198 LSB | | |
| dnl, worst of 20 samples | transistors | 0.5 LSB | 0.183 LSB | | |
| settle | transistors, extracted core | 1 LSB | 0.092 LSB | 0.183 LSB | 0.137 LSB |
| wake | transistors and sequencer RTL | 1 us | 0.616 us | 0.616 us | 0.615 us |
| powerdown_current | transistors and routed sequencer | 10 uA | | | 9.40 uA |
| power (2 samples) | transistors | 35 mW | 33.6, 33.3 mW | | |
| function_typical (2 samples) | transistors | 1 LSB | 0.083, 0.073 LSB | | |
| function | transistors | 1 LSB | 0.300 LSB | 0.448 LSB | 0.160 LSB |
| device_voltage | transistors | 3.63 V | 3.2995 V | 2.9696 V | 3.6294 V |
| device_voltage_wake | transistors | 3.63 V | 3.308 V | 3.023 V | **3.6401 V, missed** |
| device_voltage_powerdown | transistors | 3.63 V | | | **3.6366 V, missed** |
| vgs_spread (project row) | transistors | 50 mV | **64.3 mV** | **63.9 mV** | **53.1 mV** |
| track_time (project row) | transistors | 2.25 ns | **2.189 ns** | **2.086 ns** | **2.241 ns** |
| tail (project row) | transistors, extracted core | 0.04 LSB | 0.028 LSB | 0.030 LSB | **0.055 LSB** |
| error_sfdr (project row, 2 samples) | transistors | 70 dBc | **68.0, 66.9 dBc** | | |
| full_scale_typical, full_scale (project rows) | transistors | 3.92 to 4.08 mA, 3.88 to 4.12 mA | 3.996 mA | 4.001 mA | 3.993 mA |
| sequencer_bench, sequencer_reset | RTL in Icarus | 0, 0 | 0 failures, 0 unknown outputs | | |
| flow_violations, flow_slack_slow, flow_slack_fast | stock OpenROAD flow | 0, 0 ns, 0 ns | 0 violations, 0.0000 ns at slow and fast | | |
| track_ron, drawn core alone | extracted layout, bias schematic | 20 to 40 ohm | 26.3 ohm | 27.9 ohm | 25.8 ohm |

- The sine bench's transistor SFDR from the area of each whole period is 59.78 and 59.84 dBc on
  mismatch samples 1 and 2 (60.34 and 60.15 dBc from mid-track samples), the model's on the same
  record 58.12 and 59.52 dBc, and the ideal codes give 60.35 dBc. The model's analog error is 2.0
  and 4.2 dB from the transistors', so the project row that would bound that gap at 3 dB is not
  added (signoff/pending, error_sfdr_gap).
- The model's sfdr misses the 62 dBc stretch goal at slow, sample 3 (61.49 dBc), where its analog
  error comes above the quantisation.
- The flow's setup slack reads 0.0000 ns because a clock-gate latch borrows time.
- The swapped thermometer cell is caught by the function row, the falling-edge clock gate
  written as an AND gate by the sequencer bench, the slipped b3 weight by the sfdr row, and the
  short switch finger in the drawn core by LVS.
- The missed rows are open (signoff/pending), with the reasons and attempts in the design notes.
- `make sine-long` (outside CI) compares the model with a 512-sample transistor record at tt and
  slow; the datasheet gives its table (Long sine record).

The clean-clone `.ci/run` of 6a021fe took 40.0 minutes (2398 s) and exited 0, above the
30 minutes that CI aims at: `make test` took 19 s, `make layout` 5 s, `signoff run
signoff/rz_core.toml` 31 s and `signoff run signoff/hairzdac.toml` 39.6 minutes, of which the
rows took 24.8 minutes and the planted faults 14.7 minutes. The table below gives the wall time
of each run in it, from the first to the last file of its run folder. The wake runs and eight of
the model runs have their folders written in the first half minute, and each model run drives
two ngspice processes side by side, so the machine's 8 cores were shared by more processes than
cores until the model runs ended at about 7 minutes:

| Bench | tt | slow | fast |
|---|---|---|---|
| steps | 0.9 min | 1.1 min | 1.0 min |
| settle, with its long reference holds | 3.5 min | 3.2 min | 3.4 min |
| wake, run 1 us past release | 25.2 min | 25.2 min | 25.2 min |
| powerdown, with the routed sequencer | | | 2.1 min |
| sine, each sample, with the model's block runs | 9.2 to 9.3 min | | |
| linearity, each of 20 samples | 2.3 to 3.6 min | | |
| model, each of 3 samples | 6.7 to 6.8 min | 6.7, 7.2 and 15.4 min | 3.8 to 7.0 min |
| flow | 0.7 min (no corner) | | |

The wake runs set the rows' length. They took 8.6 to 9.5 minutes each in `signoff sim` of the
wake bench on c30ab14, with the machine shared with other work, and 25.2 minutes here while they
shared the cores with the model runs. The planted b3 weight slip reruns the nine model runs, two at a time.
At slow, mismatch sample 3, the model's cell run finds no operating point on KLU and falls back
to the Sparse deck, which is why it takes 15.4 minutes. The clean-clone run of b1e73df, before
the model's stage runs, the long reference holds and the wake run past its window, took
19.2 minutes.

![Code steps at tt](doc/plots/steps_tt.png)

![64-sample sine at tt](doc/plots/sine_tt.png)

![Static INL and DNL, worst sample](doc/plots/linearity_tt.png)

![Wake-up at tt](doc/plots/wake_tt.png)

![Model, 4096-sample record](doc/plots/model_tt.png)

![Long sine record, analog error, transistors and model](doc/plots/long_tt.png)

![Drawn rz_core](doc/plots/rz_core_layout.png)

`make plots` (tools/plots.py, 6 s) draws the plots from run folders and names each run in its
title (RUN for the sign-off run, SINE_RUN and MODEL_RUN for the sine and model records).
All of them, the sine record with its model spectrum and the model's 4096-sample record
included, come from the CI run above. The long sine record's plot comes from the runs of
`make sine-long` that the datasheet names (`tools/plots.py --long TRANSISTOR MODEL`). The layout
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
(vgs_spread, track_time and error_sfdr today):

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
28 to 46 minutes here, four side by side, and sample 2 of each corner follows, so the target
needs about 80 minutes (from those runs; the target has not been timed as a whole):

    make sine-long

Pass the tests (sequencer testbench in Icarus and the measurement code's tests, 19 s in the CI
run of 6a021fe):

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
core). It took 40.0 minutes on a clean clone of 6a021fe. `make signoff` runs the first of those
alone (39.6 minutes in that run).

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
