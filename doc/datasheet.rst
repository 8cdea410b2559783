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
     - PMOS unit current source (L = 1.4 um) with a PMOS differential steering pair held in
       saturation, a clocked-CMOS retiming latch transparent on phi_l, a cross-coupled level
       shifter to vdrv, and an all-PMOS driver swinging each steering gate between vdrv and vlow.
       Segmentation is 15 thermometer cells of 16 units and binary cells of 1, 2, 4 and 8 units.
   * - cascode
     - Common double PMOS cascode a side (500 um then 1000 um at L = 0.4 um), bulks on their own
       sources, with a 0.5 mA PMOS bleeder into each summing node.
   * - rz_core
     - Return-to-zero switch quad, drawn (layout/rz_core.py): an NMOS track switch from x to out
       and an NMOS reset switch from out to y a side. Each switch has its own bootstrap driver
       (2 pF MIM capacitor precharged from vboot, self-timed level shifter from its 1.2 V phase,
       bottom plate joined to the switch's source once the gate is charged). The four switches
       share one centroid and the four drivers are one drawn cell placed four times.
   * - rz_load
     - The 100 ohm rppd track resistor from x and reset resistor from y to gnd a side, and NMOS
       clamps that hold the outputs at gnd while hold is asserted, with their level shifter.
   * - clock_gen
     - NOR-based nonoverlapping two-phase generator with four-inverter feedback delays, clock gate
       on clk_en, track phase blocked by hold, phi_l buffer for the latches.
   * - bias
     - NMOS reference mirror from the 50 uA input, PMOS diode references for vbp and vbleed at
       200 uA, a 200 uA resistor string for the cascode gates (0.05 V and 0.45 V), a replica
       chain (a resistor for the source's drop, a diode at the steering switch's density) and a
       sinking PMOS follower for vlow (150 pF, 1 mA), NMOS source followers for vdrv and vboot
       (50 pF each) whose gate line sits 25 mV under avdd, and power-down switches on every
       branch behind a slow enable level shifter.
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
  current below includes what its first clock gate and the clock buffers ahead of it still draw.

Power-down and wake-up
----------------------

pd asserts hold at once and drops clk_en, then bias_en and ref_en. Every bias branch then opens
at a series switch, the NMOS gate line and the rails vdrv, vboot and vlow go to gnd, iref flows to
gnd through the macro's own switch, and the vlow replica chain is cut at its top. The sequencer's
registers are held in reset behind latch-based clock gates.

When pd falls it is synchronised to clk (two flops), bias_en and ref_en rise, and the sequencer
counts WAKE_CYCLES = 120 cycles with hold asserted. clk_en rises 8 cycles before the count ends,
so the latches load and the bootstrap capacitors prime, and then hold falls and ready rises. A pd
pulse during the count restarts it. The count covers a reference that returns within 200 ns of
ref_en rising and 300 ns of bias settling, with 20% margin, so hold falls about 0.62 us after pd.

Headroom and supply
-------------------

The summing node sits one cascode Vsg plus vcas1 above gnd, and the sources' drains sit at the
replica's level, a fixed resistor drop under avdd. Figures at full scale (code 255, p side) from
op-only decks of dac_core on the schematic, made from tools/guesses.py's corner decks:

.. list-table::
   :header-rows: 1

   * - Corner
     - sum_p
     - Source margin over Vdsat
     - Switch margin over Vdsat
     - Full-scale change
   * - slow (ss, -40 C)
     - 1.67 V
     - 0.28 V
     - 0.41 V
     - -2.1% from 3.3 V to 2.97 V
   * - tt (27 C)
     - 1.54 V
     - 0.47 V
     - 0.60 V
     - -1.8% from 3.3 V to 2.97 V
   * - fast (ff, 85 C)
     - 1.41 V
     - 0.44 V
     - 1.04 V
     - -1.4% from 3.63 V to 3.3 V

The full-scale change with avdd comes from the NMOS mirror under the vbp diode, whose drain
follows avdd. The margins come from the cells of commit b4b8315, with the replica's resistor at
18.7 kohm.

Results
-------

See the table of results in the README, which names the run behind each figure.
