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
                    latch, level shifter,              double PMOS         R track, R reset,    (0.5 pF each)
                    driver, steering pair              and bleeders        switch quad, 4 bootstrap
                          ^ phi_l                                          drivers, output clamps
 clk --> clock_gen -------+------------------- phi_t, phi_r ---------------------> ^
            ^ clk_en, hold                                                        hold
 pd, rst_n --> sequencer -- bias_en --> bias, ref_en, ready
```

## Results

All figures come from the transistor schematic (no block is drawn yet). Unless a row says
otherwise they are from the `signoff run signoff/hairzdac.toml` of commit 5d84836, whose circuits
are those of this tree. The CPU time is that of one ngspice run in that run, with up to eight runs
sharing the machine's 8 cores. `signoff/pending` lists every row not met, with its reason.

| Row | Limit | tt | slow | fast | CPU a run |
|---|---|---|---|---|---|
| function, code steps | 1 LSB | 0.19 LSB | no figure (run ends before the last reset) | 0.37 LSB | 6 to 9 min |
| device_voltage, code steps | 3.63 V | 3.306 V | no figure | 3.639 V, missed | (same runs) |
| settle, schematic core | 1 LSB | 0.25 LSB | 123 LSB (operating point from ngspice's transient fallback) | 0.41 LSB | 3 to 6 min |
| wake | 1 us | no figure (output still moving 0.78 LSB) | did not finish in 25 min | no figure (0.87 LSB) | 21 to 25 min |
| powerdown_current | 10 uA | | | 2.65 uA | 6 min |
| device_voltage_powerdown | 3.63 V | | | 3.671 V, missed | (same run) |
| function_typical, power | 1 LSB, 35 mW | no figure (operating points of both mismatch samples fail) | | | 21 min |
| sequencer_bench, sequencer_reset | 0, 0 | 0 failures, 0 unknown outputs (Icarus) | | | seconds |

One earlier run of the sine bench, `signoff sim signoff/hairzdac.toml sine --corner tt` on the
tree before the power-down changes to the bias block, converged for mismatch sample 1 and gave a
sample error of 0.24 LSB, 30.6 mW and an SFDR of 59.6 dBc on its 64 mid-track samples (60.3 dBc
for the ideal codes). That run took 23 minutes.

The static sweep of all 256 codes (inl, dnl) takes more than 10 minutes a sample, so it is not in
CI. `make linearity` runs it once at tt and `make linearity-mismatch` runs the 20 samples of the
rows; neither has been run to the end yet.

![Code steps at tt](doc/plots/steps_tt.png)

![64-sample sine at tt](doc/plots/sine_tt.png)

The two plots are made by `make plots` (tools/plots.py) from the run folders of a
`signoff sim` steps run at tt and of the earlier sine run (mismatch sample 1) named above.

Parts not built yet are listed in `signoff/pending` too. Design failures met so far are in `doc/design_notes.rst`, the review findings in
`doc/design_review.rst` and the block topologies and pins in `doc/datasheet.rst`.

## Setting up

The project needs ngspice 45, Icarus Verilog, Python 3 with numpy and pytest, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. The last line of `signoff run` is
its verdict, and only `SIGNOFF PASS` is signed off.

Run the main benches at the typical corner:

    make bench-tt

Pass the tests (sequencer testbench in Icarus and the measurement code's tests):

    make test

`.ci/run` installs the Python packages, builds the sequencer's co-simulation file, runs
`make test` and then `signoff run` on every configuration in `signoff/`.

## Layout of the tree

| Path | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE: bias, current_cell, cascode, rz_core, clock_gen, dac_core, hairzdac |
| rtl/ | the power-down and wake-up sequencer |
| tb/ | the sequencer's self-checking Icarus testbench and its run script |
| benches/ | ngspice decks of the transistor rows, their post scripts and code vectors |
| hairzdac/ | measurement code shared by the posts (raw files, netlist flattening, terminal voltages, spectra, linearity, settling) |
| tools/ | `tables.py` (gm/ID, delay and mismatch tables in `tables/`, generated by ngspice) and `vectors.py` (code vectors in `benches/vectors/`) |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| sweeps/ | runs too long for CI (`make linearity`, `make linearity-mismatch`) |
| tests/ | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
