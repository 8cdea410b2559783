hairzdac datasheet
==================

hairzdac is an 8-bit, 200 MS/s differential current-steering DAC macro on IHP SG13G2 for the
pre-emphasis path of an optical-link transmitter. A return-to-zero output stage follows a
segmented PMOS current array. Its track and reset switches are identical NMOS devices whose gates
are bootstrapped to a constant Vgs, so the error of each switch during track is repeated during
reset, and every sample starts from the same state.

Topologies
----------

.. list-table::
   :header-rows: 1

   * - Block
     - Topology
   * - current_cell
     - PMOS unit current source (L = 1.4 um) under a PMOS cascode (8 um a unit, gate on vcs,
       bulk on its source), a PMOS differential steering pair held in saturation, an input
       buffer, a clocked cross-coupled level shifter to vdrv that is also the retiming latch (its
       pull-downs conduct only while phi_l is high), two edge buffers, and an all-PMOS driver that
       swings each steering gate between vdrv and vlow and makes before it breaks.
       Segmentation is 15 thermometer cells of 16 units and binary cells of 1, 2, 4 and 8 units.
   * - cascode
     - Common double PMOS cascode a side (500 um then 1000 um at L = 0.4 um), bulks on their own
       sources, with a 0.5 mA PMOS bleeder into each summing node.
   * - rz_core
     - Return-to-zero switch quad, drawn (layout/rz_core.py): an NMOS track switch from x to out
       and an NMOS reset switch from out to y a side. Each switch has its own bootstrap driver
       (4 pF MIM capacitor precharged from vboot, self-timed level shifter from its 1.2 V phase
       to vdrv_rz, bottom plate joined to the switch's source one stage before the gate is
       charged). The four switches share one centroid and the four drivers are one drawn cell
       placed four times.
   * - rz_load
     - The 100 ohm rppd track resistor from x and reset resistor from y to gnd a side, and NMOS
       clamps that hold the outputs at gnd while hold is asserted, with their level shifter.
   * - clock_gen
     - NOR-based nonoverlapping two-phase generator: reset waits for the end of track through
       an rppd link (10.5 kohm) between two inverters, whose delay moves little over the corners,
       and track waits for the end of reset through two inverters; track ended two inverters
       after the gated clock, a reset phase buffer with a stronger rising edge, clock gate on
       clk_en, track phase blocked by hold, and a phi_l buffer that opens the latches two
       long-channel inverters after the reset phase rises and closes them as it falls.
   * - bias
     - Cascoded NMOS reference mirror from the 50 uA input (the pin is the cascodes' gate
       line), PMOS diode references for vbp and vbleed at 200 uA, a 200 uA resistor string for the cascode gates (0.05 V and 0.45 V), a replica
       chain (a resistor for the source's drop, a diode at the steering switch's density) and a
       sinking PMOS follower for vlow (150 pF, 1 mA), a 100 uA PMOS diode for the cell cascodes'
       gate line vcs (20 pF, parked from dvdd in power-down), NMOS source followers for vdrv and
       vboot (50 pF each) and for vdrv_rz, the RZ drivers' own rail (25 pF, 25 uA standing), whose
       gate line sits 25 mV under avdd, and power-down switches on every branch behind a slow
       enable level shifter.
   * - sequencer
     - Synchronous SystemVerilog state machine (OFF, WAKE, RUN) with a two-flop reset
       synchroniser, falling-edge launch of clk_en and hold, and latch-based clock gates that
       stop every flop's clock in reset and power-down.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - avdd, dvdd, gnd
     - supply
     - 3.3 V, 1.2 V, 0
     - analog and logic supplies; gnd is also the substrate tap
   * - clk
     - in
     - dvdd
     - 200 MHz sample clock
   * - t[14:0], b[3:0]
     - in
     - dvdd
     - segmented code, launched on the rising clk edge, at most 0.5 ns after it
   * - pd
     - in
     - dvdd
     - power-down, active high, asynchronous
   * - rst_n
     - in
     - dvdd
     - sequencer reset, active low
   * - iref
     - in
     - 50 uA
     - reference current into the pin; switched to gnd in power-down
   * - outp, outn
     - out
     - about -0.3 to 0.45 V
     - return-to-zero outputs, 0.5 pF load each
   * - ready
     - out
     - dvdd
     - tracking released
   * - ref_en
     - out
     - dvdd
     - high while the bias runs

Operating conditions
--------------------

- avdd 3.3 V and dvdd 1.2 V, both within 10%, from -40 to 85 C.
- The reference keeps its 50 uA at all times unless the chip stops it with ref_en. A stopped
  reference must be back at 50 uA within 200 ns of ref_en rising. The wake-up count
  (WAKE_CYCLES = 120) covers that time plus 0.3 us of bias settling with 20% margin.
- In power-down the reference current flows from the pin to gnd through the macro's own switch
  and is not counted as the macro's current.
- clk may keep running in power-down. No flop of the sequencer is clocked then, and the power-down
  current below includes what its first clock gate still draws; the flow leaves clk unbuffered
  up to that gate.
- t[14:0] and b[3:0] must be held static while pd is high. The retiming latches are open in
  power-down, so a toggling code switches them and their input buffers, and the power-down
  current then fails its 10 uA row.

Power-down and wake-up
----------------------

pd asserts hold at once and drops clk_en, then bias_en and ref_en. Every bias branch then opens
at a series switch, the NMOS gate line and the rails vdrv, vdrv_rz, vboot and vlow go to gnd,
iref flows to gnd through the macro's own switch, and the vlow replica chain is cut at its top.
The sequencer's registers are held in reset behind latch-based clock gates.

When pd falls it is synchronised to clk (two flops), bias_en and ref_en rise, and the sequencer
counts WAKE_CYCLES = 120 cycles with hold asserted. clk_en rises 8 cycles before the count ends,
so the latches load and the bootstrap capacitors prime, and then hold falls and ready rises. A pd
pulse during the count restarts it. The count covers a reference that returns within 200 ns of
ref_en rising and 300 ns of bias settling, with 20% margin, so hold falls about 0.62 us after pd.

Headroom and supply
-------------------

The summing node sits one cascode Vsg above vcas1. Each unit source's drain sits one
source-cascode Vsg above vcs, and vcs sits one diode Vsg under avdd, so the source keeps the
difference of the two Vsg (0.42 to 0.47 V) at any supply. The steering pair's common source sits
one switch Vsg above vlow, which the replica chain sets, and the source cascode takes what is left
between the two.

The table gives sum_p and, for the on side of cell t0 and the p side of the common cascode, each
device's Vds less Vdsat (in magnitude, from the vds and vdss of the PSP operating point) at full
scale (code 255). The figures come from op-only decks of the dac_core schematic with the cells of
commit 94f84b2, with track on, as printed by ``make headroom`` (tools/headroom.py, which builds its
decks from tools/guesses.py's corner decks). The retimed cells of 138dbec print the same table.
Full scale is the differential current into the track resistors at the corner's avdd, read from
copies of the load rppd held at the loads' voltages. Its change is taken from the higher avdd to
the lower, with dvdd at the corner's level.

.. list-table::
   :header-rows: 1

   * - Corner
     - sum_p
     - Source
     - Source cascode
     - Switch
     - First cascode
     - Second cascode
     - Full scale
     - Change with avdd
   * - tt (27 C)
     - 1.51 V
     - 0.09 V
     - 0.23 V
     - 0.68 V
     - 0.19 V
     - 0.27 V
     - 4.005 mA
     - -0.03% from 3.3 V to 2.97 V
   * - slow (ss, -40 C)
     - 1.65 V
     - 0.11 V
     - 0.08 V
     - 0.42 V
     - 0.24 V
     - 0.37 V
     - 4.006 mA
     - -0.07% from 3.3 V to 2.97 V
   * - fast (ff, 85 C)
     - 1.37 V
     - 0.08 V
     - 0.18 V
     - 1.14 V
     - 0.14 V
     - 0.18 V
     - 4.002 mA
     - -0.02% from 3.63 V to 3.3 V

Every device of the table is in saturation at every corner, but three have less than 0.1 V to
spare:

- the unit source at tt (0.09 V) and fast (0.08 V), whose Vdsat (0.36 and 0.39 V) takes most of
  the difference of the two Vsg,
- the source cascode at slow (0.08 V), because vlow sits on its floor of one follower Vsg
  (1.04 V) there and holds the common source at 2.29 V.

Full scale is 4.002 to 4.006 mA at the three corners and moves by less than 0.1% between the
supply levels of the table, because the cascoded reference mirror holds each branch's drain at
vbn, where the diode's drain sits.

Performance
-----------

Every figure below comes from the sign-off runs that CI made on a clean clone of commit 3bd0292
(``signoff run`` of signoff/hairzdac.toml and signoff/rz_core.toml), unless the line says
otherwise. Transistor figures simulate the blocks as schematics with estimated wire loads and
rz_core from its extracted layout. Model figures come from the Python model fed by block runs of
the same netlists at the row's corner and mismatch seed, whose transients take a 10 ps step. The
rows marked as project rows are the project's own bounds on the RZ stage, the code history, the
order of track and steering, the continuous output's analog error and full scale, set where the
specification's rows need them. The benches that read device voltage hold avdd and dvdd at
exactly the corner's levels on the pins. The 64-sample sine takes a 10 ps time step, on a record
whose codes run from 3 to 252. The top level wires clk and the code pins straight to dac_core;
the sine bench drives them as the driver assumed ahead of those pins does, clk through a kit
sg13g2_buf_4 and each code pin through a kit sg13g2_buf_1, 0.5 ns after the rising clk edge.

.. list-table::
   :header-rows: 1

   * - Row
     - Source
     - Limit
     - tt
     - slow
     - fast
   * - SFDR, 4096-sample record, fin = 1601/4096 fs, worst of 3 samples
     - model
     - at least 55 dBc (62 dBc stretch)
     - 67.31 dBc
     - 62.54 dBc
     - 67.31 dBc
   * - model against transistor SFDR, 64-sample record, 2 samples
     - model and transistors
     - at most 3 dB
     - 0.84 and 1.18 dB
     -
     -
   * - INL, worst of 20 samples
     - transistors
     - at most 0.8 LSB
     - 0.219 LSB
     -
     -
   * - DNL, worst of 20 samples
     - transistors
     - at most 0.5 LSB
     - 0.249 LSB
     -
     -
   * - settle, full scale after zero scale
     - transistors, extracted core
     - at most 1 LSB
     - 0.045 LSB
     - 0.017 LSB
     - 0.060 LSB
   * - wake-up to 0.5 LSB
     - transistors, sequencer RTL
     - at most 1 us
     - 0.616 us
     - 0.616 us
     - 0.615 us
   * - power-down current
     - transistors, routed sequencer
     - at most 10 uA
     -
     -
     - 9.71 uA
   * - power, full-scale sine, 2 samples
     - transistors
     - at most 35 mW
     - 33.2 and 32.9 mW
     -
     -
   * - 64-sample sine against a straight line, 2 samples
     - transistors
     - at most 1 LSB
     - 0.081 and 0.127 LSB
     -
     -
   * - code steps, worst of track error and residue
     - transistors
     - at most 1 LSB
     - 0.25 LSB
     - 0.35 LSB
     - 0.15 LSB
   * - device voltage, code steps
     - transistors
     - at most 3.63 V
     - 3.3002 V
     - 2.9701 V
     - 3.6303 V, missed
   * - device voltage, power-down exit and wake-up
     - transistors
     - at most 3.63 V
     - 3.3082 V
     - 3.0234 V
     - 3.6401 V, missed
   * - device voltage, power-down entry and power-down
     - transistors
     - at most 3.63 V
     -
     -
     - 3.6364 V, missed
   * - RZ switch Vgs spread over the codes (project row)
     - transistors
     - at most 50 mV
     - 56.7 mV, missed
     - 56.9 mV, missed
     - 54.1 mV, missed
   * - shortest track and reset, gates above mid-swing (project row)
     - transistors
     - at least 2.25 ns
     - 2.173 ns, missed
     - 2.075 ns, missed
     - 2.246 ns, missed
   * - track switches off to the first steering gate moving (project row)
     - transistors
     - at least 0 ps
     - 294 ps
     - 324 ps
     - 232 ps
   * - second to fourth sample after full-scale steps up and down (project row)
     - transistors, extracted core
     - at most 0.04 LSB
     - 0.026 LSB
     - 0.014 LSB
     - 0.037 LSB
   * - 64-sample sine, period areas' analog error, largest spur, 2 samples (project row)
     - transistors
     - at least 70 dBc
     - 73.09 and 68.06 dBc, missed on sample 2
     -
     -
   * - 64-sample sine, continuous output's analog error, largest spur to Nyquist, 2 samples
       (project row)
     - transistors
     - at least 55 dBc
     - 70.32 and 66.52 dBc
     - 61.01 and 64.23 dBc
     - 66.82 and 63.39 dBc
   * - full scale at code 255 (project rows)
     - transistors
     - 3.92 to 4.08 mA at tt, 3.88 to 4.12 mA at slow and fast
     - 3.996 mA
     - 3.998 mA
     - 3.994 mA
   * - track switch on-resistance, drawn core alone
     - extracted layout
     - 20 to 40 ohm
     - 26.3 ohm
     - 27.9 ohm
     - 25.8 ohm

The sequencer's testbench gives no failure and no unknown output in Icarus. Through the stock
OpenROAD flow the sequencer routes with no violation, and its worst slack is 0.0000 ns at the slow
and the fast Liberty corner with a 5% derate, because a clock-gate latch borrows time.

The continuous output's analog error is also run at the crossings of the ranges, outside CI
(``make crossings`` on 3360374, no mismatch, the sine bench's drive through kit buffers):
65.31 dBc at its lowest crossing, ss at 2.97 V and -40 C with the passives at bcs, and 59.83 dBc
at the locked slow corner, the third harmonic being the largest spur in every case (Crossings of
the ranges).

The missed rows are open, and the design notes give the attempts on each:

- At the fast corner avdd equals the device-voltage limit, so a node held at a rail that is
  kicked past it by any amount fails. In RUN, en_hb, the gate line of three PMOS on avdd held at
  gnd, is kicked 0.31 mV below gnd as the codes step. At wake-up vbp, held at avdd until the
  reference returns, is kicked above it. In power-down sum_n is kicked 6.4 mV below gnd under the
  steering switches, whose wells sit on avdd. Gate lines and parks that held these nodes off the
  rails met one row each but raised another or left a bench at slow with no operating point.
- The RZ gates' Vgs spreads by 30 to 40 mV over the codes through most of each phase. The worst
  point lies at the end of the window, where the gate's fall starts at a level that follows the
  source.
- Track is short at every corner. The gap before track is gate delays, which double from fast
  to slow, and shorter gaps there move the track driver's turn-on bump onto the end of reset.
  The gap before reset is an rppd link, whose delay moves little over the corners.
- The period areas' analog error keeps the reset window's own error, whose area depends on the
  next step. It stands at -73.09 and -68.06 dBc at tt on the two samples, short of the 70 dBc
  project row on sample 2.

The power-down current row holds for the power-down bench: dac_core and the routed sequencer,
without the top level's input and output buffers, at the fast corner with the clock running and
the codes static, averaged from 280 to 380 ns after pd rises.

Other figures
-------------

These come from the same CI run of 3bd0292, from the transistors (schematic blocks, rz_core
extracted) unless the line names the model. The sine lines are at tt (10 ps step, codes and clk
through kit buffers, record's codes from 3 to 252).

- Dynamic range on the 64-sample sine (fin = 25/64 fs), mismatch samples 1 and 2: 59.60 and
  58.07 dBc from the spectrum of the continuous output to Nyquist, 59.25 and 58.83 dBc from the
  area of each whole period, 60.15 and 59.02 dBc from mid-track samples, 60.09 and 60.02 dBc from
  the model's period areas, and 60.35 dBc for the ideal codes.
- The continuous output less its fitted linear pulse response to the codes (the analog error,
  with no quantisation) has its largest spur, the third harmonic, 70.32 and 66.52 dBc below the
  fundamental on the same two samples. The period areas less the straight line through the codes
  give 73.09 and 68.06 dBc, and the model's analog error on the same records (no noise draw)
  79.51 and 69.22 dBc, 6.4 and 1.2 dB away.
- At slow and fast the continuous output's analog error has the third harmonic as its largest
  spur too: 61.01 and 64.23 dBc at slow, 66.82 and 63.39 dBc at fast. At slow the model's analog error
  reads 64.22 and 68.64 dBc, 1.65 and 2.07 dB above the transistors' period areas (62.58 and
  66.57 dBc) and 3.2 and 4.4 dB above the continuous output's, so a transistor miss at slow by
  less than that gap would pass the model's sfdr row there.
- The model's analog-error SFDR on the 4096-sample record, with the reset error area and
  without it, shows what the cancellation does once the quantisation is taken out:

  ============ ================== ================== ==================
  Sample       tt                 slow               fast
  ============ ================== ================== ==================
  1            79.7 / 71.5 dBc    63.5 / 71.0 dBc    76.5 / 71.8 dBc
  2            69.8 / 65.7 dBc    69.0 / 61.4 dBc    68.1 / 66.1 dBc
  3            69.0 / 64.5 dBc    69.1 / 58.6 dBc    66.8 / 65.0 dBc
  ============ ================== ================== ==================

  The reset area buys 1.8 to 10.5 dB on eight of the nine samples and costs 7.5 dB at slow on
  sample 1. The model's sfdr (with quantisation) is below the ideal codes' 67.40 dBc where its
  analog error comes above the quantisation, as at slow on sample 1 (62.54 dBc).
- Switch on-resistance in the model's level run, from the conductance of rz_core's own extracted
  fingers over the middle of each phase at code 128: 26.0 ohm (track) at tt, 28.6 to 28.7 ohm at
  slow and 25.3 to 25.4 ohm at fast over the three samples.
- Noise, from the model's block runs: 91 to 92 uV rms differential at x over the track at tt (84
  to 85 uV at fast, 95 to 96 uV at slow), an SNR near 70 dB at full scale. This is an estimate
  from .noise of dac_core at code 0, not a periodic noise analysis, which ngspice does not have.
  The same block runs check that the kit's rppd and the on switch give the 4kTR that their
  resistance predicts.
- Full scale, the sum of the 19 cells' currents in the model's block runs: 3.99 to 4.10 mA at tt,
  3.99 to 4.12 mA at slow and 3.99 to 4.09 mA at fast over the three mismatch samples of each
  corner.
- End-of-reset pedestal: each output sits 66 mV below gnd at tt, 27 mV at slow and 107 mV at fast
  between the end of reset and the start of track (code steps, read 100 ps before each track gate
  crosses mid-swing, printed by tools/plots.py from the CI run's steps folders). It moves by 15 to
  28 mV between samples and sides. Its common part appears as a constant offset. The part that
  differs between the outputs is the residue that the code steps row reads, which sets that row's
  figure at every corner (0.25, 0.35 and 0.15 LSB).

Curves
------

tools/plots.py (``make plots``) draws these from run folders, and each title names its run. All
of them but the layout come from the clean-clone CI run of 3bd0292.

.. image:: plots/steps_tt.png
.. image:: plots/sine_tt.png
.. image:: plots/linearity_tt.png
.. image:: plots/wake_tt.png
.. image:: plots/model_tt.png
.. image:: plots/rz_core_layout.png

Stability and start-up
----------------------

The macro contains no feedback amplifier and no self-biased block. Every bias current is a
mirror of the 50 uA on iref, every bias voltage is a diode or a resistor string fed by such a
mirror, and every rail is a source follower on one of those voltages:

.. list-table::
   :header-rows: 1

   * - Node
     - Set by
     - Fed by
   * - vbn
     - NMOS diode under the cascode diode on the iref pin
     - iref
   * - vbp, vbleed
     - PMOS diodes from avdd
     - cascoded NMOS mirrors of vbn, 200 uA each
   * - vcas1, vcas2
     - rppd string to gnd
     - PMOS mirror of vbp, 200 uA
   * - vcs
     - PMOS diode from avdd
     - cascoded NMOS mirror of vbn, 100 uA
   * - glow
     - replica chain (rppd and two PMOS diodes) from avdd
     - NMOS mirror of vbn, 50 uA
   * - gfol
     - rppd from avdd
     - NMOS mirror of vbn, 2.5 uA
   * - vlow
     - PMOS source follower on glow, 150 pF
     - PMOS mirror of vbp, 1 mA
   * - vdrv, vboot, vdrv_rz
     - NMOS source followers on gfol, 50, 50 and 25 pF
     - cascoded NMOS mirrors of vbn

No node in the table feeds its own gate line, so there is no loop whose gain and phase could be
shown. Each follower is a single device into its decoupling capacitor, with one dominant pole.
Without iref every branch is off, and with iref the intended operating point is the only one, so
no start-up circuit is needed.

The positive-feedback loops of the macro are bistables set by their inputs: the retiming latch of
each current cell, the NOR pair of the clock generator, the set and hold devices of each RZ
driver, and the cross-coupled enable level shifter in bias. The first three are rewritten every
clock period. The level shifter follows bias_en once dvdd is up.

Start-up from power-down is the wake row: 0.616 us at tt and slow and 0.615 us at fast in the CI
run of 3bd0292, with the settled level read after the 1 us window (transistors, schematic blocks,
rz_core extracted). A supply ramp was not simulated. With avdd up and dvdd still at gnd, both
pull-downs of the enable level shifter are off and its state is not defined, so pd must be
asserted while dvdd comes up.

Long sine record
----------------

The sine bench's 64-sample record is too short to resolve the analog error's harmonics below the
quantisation, whose spurs there stand at 60.35 dBc. ``make sine-long`` runs the whole circuit
(schematic blocks, rz_core extracted) on a 512-sample coherent record of 205 cycles (fin = 0.400
fs), with 24 start-up periods of the same record, and the model on the same record at the same
corner and seed (configuration records/sine_long.toml, outside CI). It has not been run on the
current clock_gen, whose gap at the end of track changed, nor with the model's block runs at
their 10 ps step, so this datasheet gives no figure from it. Its last runs, on earlier cells with
a 50 ps step and the earlier drive, are kept in the design notes (Long sine record on the earlier
cells).

