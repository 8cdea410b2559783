# hairzdac

hairzdac is an 8-bit, 200 MS/s differential current-steering DAC macro on IHP SG13G2 for the
pre-emphasis path of an optical-link transmitter. A segmented PMOS current array (15 thermometer
cells of 16 units, binary cells of 1, 2, 4 and 8 units, 15.69 uA a unit) feeds a common double
cascode and a return-to-zero output stage. The stage's track and reset switches are identical
NMOS devices bootstrapped to a constant Vgs, so the error of each switch in track is repeated in
reset and every sample starts from the same state. Full scale is 4 mA differential into 100 ohm
rppd loads per side. The analog blocks run from avdd (3.3 V, sg13_hv devices) and rails made from
it, and the clock path, latches and the power-down sequencer from dvdd (1.2 V).

```
 iref 50uA --> bias -- vbp vcas1 vcas2 vbleed vlow vdrv vboot -----------------------+
                                                                                     |
 t[14:0] b[3:0] --> 19 x current_cell --sum_p/sum_n--> cascode --x_p/x_n--> rz_core --> outp/outn
                    latch, level shifter,              double PMOS         switch quad, 4        (0.5 pF each)
                    driver, steering pair              and bleeders        bootstrap drivers
                          ^ phi_l                                          (drawn) + rz_load:
 clk --> clock_gen -------+------------------- phi_t, phi_r -------------> R track, R reset, clamps
            ^ clk_en, hold                                                        ^ hold
 pd, rst_n --> sequencer -- bias_en --> bias, ref_en, ready
```

## Results

The figures below are from the `signoff run signoff/hairzdac.toml` and `signoff run
signoff/rz_core.toml` that `.ci/run` made on a clean clone of commit 9c8fa4c, whose circuits,
benches and configuration are those of this tree. The blocks are transistor schematics with
estimated wire loads, except rz_core, which is simulated from its extracted layout
(capacitance only). `signoff/pending` lists every row not met, with its reason and best figure.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| function, code steps | 1 LSB | 0.31 LSB | 0.49 LSB | 0.66 LSB |
| device_voltage, code steps | 3.63 V | 3.299 V | 2.969 V | 3.6294 V |
| settle, extracted core | 1 LSB | 0.41 LSB | 0.75 LSB | 0.62 LSB |
| wake | 1 us | 0.735 us | 0.736 us | 0.735 us |
| device_voltage_wake | 3.63 V | 3.306 V | 2.990 V | 3.6346 V, missed |
| powerdown_current | 10 uA | | | 7.51 uA |
| device_voltage_powerdown | 3.63 V | | | 3.6315 V, missed |
| function_typical (2 samples) | 1 LSB | 0.237, 0.248 LSB | | |
| power (2 samples) | 35 mW | 32.6, 32.5 mW | | |
| inl (20 samples, worst) | 0.8 LSB | 0.226 LSB | | |
| dnl (20 samples, worst) | 0.5 LSB | 0.156 LSB | | |
| sequencer_bench, sequencer_reset | 0, 0 | 0 failures, 0 unknown outputs (Icarus) | | |
| track_ron, drawn core alone | 20 to 40 ohm | 24.6 ohm | 24.0 ohm | 25.1 ohm |

The sine bench also prints the transistor SFDR of its 64-sample record: 58.3 and 55.5 dBc from
the area of each whole period, 60.2 and 57.0 dBc from mid-track samples, against 60.35 dBc for
the ideal codes. The sfdr and model_agreement rows wait for the model. The drawn core is DRC
clean and LVS matched, and its planted short-finger fault is caught by LVS. The swapped
thermometer cell is caught by the function row.

Wall time of one run in that CI run, with eight runs sharing the machine's 8 cores, against the
first landing (which ran with ngspice's trtol cut to 1 by the XSPICE sources and without KLU):

| Bench | tt | slow | fast | first landing |
|---|---|---|---|---|
| steps | 2.5 min | 2.4 min | 2.5 min | 6 to 9 min |
| settle | 1.9 min | 1.8 min | 1.9 min | 3 to 6 min |
| wake | 15 min | 16 min | 15 min | 21 to 25 min, slow did not finish |
| powerdown | | | 4.8 min | 6 min |
| sine (each sample) | 11.2 min | | | 21 to 23 min |
| linearity (each of 20 samples) | 8.0 to 8.9 min | | | more than 10 min, not in CI |

The whole `.ci/run` took 47 minutes (user time 269 minutes), above the 30 minutes we aim at:
the 20 static-sweep samples take about 170 CPU-minutes and the three wake runs start late.

![Code steps at tt](doc/plots/steps_tt.png)

![64-sample sine at tt](doc/plots/sine_tt.png)

![Drawn rz_core](doc/plots/rz_core_layout.png)

The plots are made by `make plots` (tools/plots.py) from the run folders of that CI run
(steps at tt, and sine at tt, mismatch sample 1). The layout picture is made by
layout/plot.py from the GDS that `make layout` writes.

Design failures met so far are in `doc/design_notes.rst`, the review findings in
`doc/design_review.rst`, the block topologies and pins in `doc/datasheet.rst`, the drawn core in
`doc/rz_core_layout.rst` and the runs at the crossings of the ranges in `doc/crossings.rst`.

## Setting up

The project needs ngspice 45, Icarus Verilog, Python 3 with numpy, pytest and gdstk (and
matplotlib for `make plots`), KLayout's Python module in the interpreter named by `$PYTHON_EXE`
(for the kit's PCells), Magic and netgen (through `signoff`), the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.

Run the main benches at the typical corner, side by side:

    make layout bench-tt

Take the sequencer through the stock OpenROAD flow in `$FLOW_HOME`, check the routed netlist
against the testbench and write it as SPICE with its guesses (about 2 minutes for the flow and
20 for the guesses):

    make flow

A test fails while the RTL or the flow's files differ from those that the committed netlist was
made from.

Pass the tests (sequencer testbench in Icarus and the measurement code's tests):

    make test

`.ci/run` installs the Python packages, builds the sequencer's co-simulation file, runs
`make test`, draws the core (`make layout`) and then runs `signoff run` on every configuration in
`signoff/`: hairzdac.toml (every transistor row, with rz_core simulated from its extracted layout)
and rz_core.toml (DRC, LVS, extraction and the on-resistance row of the drawn core).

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
| tools/ | `tables.py` (gm/ID, delay and mismatch tables in `tables/`), `vectors.py` (code vectors), `guesses.py` (operating-point guesses, `make guesses`), `gates_spice.py` and `sequencer_guesses.py` (the gate-level sequencer and its guesses in RUN, `make flow`) and `plots.py` |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| crossings/ | the configuration of `make crossings`, outside CI |
| tests/ | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
