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

RESULTS_TABLE

![Code steps at tt](doc/plots/steps_tt.png)

![64-sample sine at tt](doc/plots/sine_tt.png)

![Drawn rz_core](doc/plots/rz_core_layout.png)

PLOTS_SOURCE

Design failures met so far are in `doc/design_notes.rst`, the review findings in
`doc/design_review.rst`, the block topologies and pins in `doc/datasheet.rst`, the drawn core in
`doc/rz_core_layout.rst` and the runs at the crossings of the ranges in `doc/crossings.rst`.

## Setting up

The project needs ngspice 45, Icarus Verilog, Python 3 with numpy, pytest and gdstk, KLayout's
Python module in the interpreter named by `$PYTHON_EXE` (for the kit's PCells), Magic and netgen
(through `signoff`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
tool. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.

Run the main benches at the typical corner, side by side:

    make layout bench-tt

Pass the tests (sequencer testbench in Icarus and the measurement code's tests):

    make test

`.ci/run` installs the Python packages, builds the sequencer's co-simulation file, runs
`make test`, draws the core (`make layout`) and then runs `signoff run` on every configuration in
`signoff/`: hairzdac.toml (every transistor row, with rz_core simulated from its extracted layout)
and rz_core.toml (DRC, LVS, extraction and the on-resistance row of the drawn core).

## Layout of the tree

| Path | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE: bias, current_cell, cascode, rz_core, rz_load, clock_gen, dac_core, hairzdac |
| layout/ | `rz_core.py`, the gdstk script that draws rz_core from the kit's PCells, and its helpers |
| rtl/ | the power-down and wake-up sequencer |
| tb/ | the sequencer's self-checking Icarus testbench and its run script |
| benches/ | ngspice decks of the transistor rows, their post scripts, code vectors and operating-point guesses |
| hairzdac/ | measurement code shared by the posts (raw files, netlist flattening, terminal voltages, spectra, linearity, settling) |
| tools/ | `tables.py` (gm/ID, delay and mismatch tables in `tables/`), `vectors.py` (code vectors), `guesses.py` (operating-point guesses, `make guesses`) and `plots.py` |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| crossings/ | the configuration of `make crossings`, outside CI |
| tests/ | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
