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
       bulk on its source), a PMOS differential steering pair held in saturation, a clocked-CMOS
       retiming latch transparent on phi_l, a cross-coupled level
       shifter to vdrv, and an all-PMOS driver swinging each steering gate between vdrv and vlow.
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
     - NOR-based nonoverlapping two-phase generator with two-inverter delays a side, track ended
       two inverters after the gated clock, clock gate on clk_en, track phase blocked by hold, and
       a phi_l buffer that opens the latches six long-channel stages after the reset phase rises.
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
decks from tools/guesses.py's corner decks). Full scale is the differential current into the track
resistors at the corner's avdd, read from copies of the load rppd held at the loads' voltages. Its
change is taken from the higher avdd to the lower, with dvdd at the corner's level.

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

Every figure below comes from the sign-off runs that CI made on a clean clone of commit 2ec69cf
(``signoff run`` of signoff/hairzdac.toml and signoff/rz_core.toml), unless the line says
otherwise. Transistor figures simulate the blocks as schematics with estimated wire loads and
rz_core from its extracted layout. Model figures come from the Python model fed by block runs of
the same netlists at the row's corner and mismatch seed.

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
     - 67.33 dBc
     - 67.36 dBc
     - 67.35 dBc
   * - model against transistor SFDR, 64-sample record, 2 samples
     - model and transistors
     - at most 3 dB
     - 1.58 and 1.22 dB
     -
     -
   * - INL, worst of 20 samples
     - transistors
     - at most 0.8 LSB
     - 0.251 LSB
     -
     -
   * - DNL, worst of 20 samples
     - transistors
     - at most 0.5 LSB
     - 0.171 LSB
     -
     -
   * - settle, full scale after zero scale
     - transistors, extracted core
     - at most 1 LSB
     - 0.38 LSB
     - 0.72 LSB
     - 0.40 LSB
   * - wake-up to 0.5 LSB
     - transistors, sequencer RTL
     - at most 1 us
     - 0.615 us
     - 0.616 us
     - 0.615 us
   * - power-down current
     - transistors, routed sequencer
     - at most 10 uA
     -
     -
     - 6.69 uA
   * - power, full-scale sine, 2 samples
     - transistors
     - at most 35 mW
     - 32.6 and 32.6 mW
     -
     -
   * - 64-sample sine against a straight line, 2 samples
     - transistors
     - at most 1 LSB
     - 0.234 and 0.238 LSB
     -
     -
   * - code steps, worst of track error and residue
     - transistors
     - at most 1 LSB
     - 0.28 LSB
     - 0.47 LSB
     - 0.31 LSB
   * - device voltage, code steps
     - transistors
     - at most 3.63 V
     - 3.299 V
     - 2.969 V
     - 3.6294 V
   * - device voltage, power-down exit and wake-up
     - transistors
     - at most 3.63 V
     - 3.303 V
     - 3.027 V
     - 3.6342 V, missed
   * - device voltage, power-down entry and power-down
     - transistors
     - at most 3.63 V
     -
     -
     - 3.6313 V, missed
   * - track switch on-resistance, drawn core alone
     - extracted layout
     - 20 to 40 ohm
     - 24.6 ohm
     - 24.0 ohm
     - 25.1 ohm

The sequencer's testbench gives no failure and no unknown output in Icarus. Through the stock
OpenROAD flow the sequencer routes with no violation, and its worst slack is 0.0000 ns at the slow
and the fast Liberty corner with a 5% derate (a clock-gate latch borrowing time; hold has
0.2507 ns and 0.0567 ns).

The two missed rows are open. At the fast corner avdd equals the device-voltage limit, so a node
held at a rail that is kicked by a few mV past it fails: 4.2 mV above avdd on vbp at wake-up and
1.3 mV below gnd on vcas1 in power-down. The design notes give the attempts.

The power-down current was 65.8 uA in the CI run of e99ac5b, drawn by clock buffers that the
flow's clock tree had put on the free-running clock ahead of the sequencer's first clock gate.
The flow now removes them, and the figure above is 3.49 uA from dvdd and 3.20 uA from avdd (read
from the CI run's power-down waveforms).

Other figures
-------------

- Dynamic range on the 64-sample sine (fin = 25/64 fs): 57.2 and 58.8 dBc from the area of each
  whole period on the transistors, 59.1 and 59.3 dBc from mid-track samples, 58.8 and 60.0 dBc
  from the model, and 60.35 dBc for the ideal codes. The model's 4096-sample figure with the reset
  error area left out is within 0.01 dB of the figure with it, so the terms that the RZ stage
  cancels sit far below the quantisation and mismatch spurs.
- Noise: 97 uV rms differential at x over the track at tt (92 uV at fast, 98 uV at slow), an SNR
  near 69.8 dB at full scale. This is an estimate from .noise of dac_core at code 0, not a
  periodic noise analysis, which ngspice does not have. The same block runs check that the kit's
  rppd and the on switch give the 4kTR that their resistance predicts (ratios 1.0002 and 1.013).
- Full scale, the sum of the 19 cells' currents in the model's block runs: 4.22 to 4.26 mA at tt,
  4.12 to 4.16 mA at slow and 4.29 to 4.33 mA at fast over the three mismatch samples of each
  corner. The unit runs about 6% above its 15.69 uA design value at tt.
- End-of-reset pedestal: each output sits 0.17 V below gnd at tt, 0.11 V at slow and 0.22 V at
  fast between the end of reset and the start of track (code steps, read 100 ps before each track
  gate crosses mid-swing, by tools/plots.py from the CI run's steps folders). It moves by 14 to
  20 mV between samples and sides, and the residue that the function row reads on the differential
  output stays under 0.02 LSB. It appears as a constant offset.

Curves
------

tools/plots.py (``make plots``) draws these from run folders, and each title names its run. All
of them but the layout come from the CI run of 2ec69cf.

.. image:: plots/steps_tt.png
.. image:: plots/sine_tt.png
.. image:: plots/linearity_tt.png
.. image:: plots/wake_tt.png
.. image:: plots/model_tt.png
.. image:: plots/rz_core_layout.png
