RZ core layout
==============

The drawn rz_core holds the four output switches in the middle and one bootstrap driver at each
corner. layout/rz_core.py places the kit's PCells, which KLayout's Python generates one at a time
(layout/pcells.py), and draws every wire and via itself. ``make layout`` writes
build/gds/rz_core.gds, and signoff/rz_core.toml checks it with the kit's DRC deck, LVS against
cells/rz_core.spice and a capacitance-only extraction.

.. image:: plots/rz_core_layout.png

Floorplan
---------

- rz_driver is drawn once and placed four times. The n side is the p side mirrored about the
  vertical centre line, and each reset driver is its track driver mirrored about the horizontal
  axis.
- In a driver the NMOS row sits on a substrate tap and the PMOS row under its well taps, with one
  Metal3 track a net between the rows. The PMOS are in three wells: dvdd for the input inverter,
  top for xcharge and xtransfer, and vdrv for the rest. The NMOS row starts with its two thin-oxide
  devices, the input inverter and the lower half of the plate's ground stack.
- The 4 pF bootstrap capacitor is on the outer side, drawn 73 um long and 36.5 um high so that
  it ends below the axis, clear of the mirrored driver's capacitor.
- Each switch is drawn as two parallel halves (w=40u, ng=4) with the schematic's finger width
  of 10 um. One half is in each row of the array, and the second row repeats the first in reverse
  order, so the four switches share one centroid. Every half has a dummy (w=20u, ng=2, every
  terminal on gnd) on either side, and the drains are the inner strips as in the schematic.
- The array's tracks lie on the axis, with the p side below and the n side above in reverse
  order. Metal4 spines beside each pair of drivers carry the driver ports to them.

gnd is the only substrate net. Every port is labelled on its Metal3 track in the array.

Results
-------

Figures from ``signoff run signoff/rz_core.toml`` on commit 3791c69 (extracted layout, capacitance
only), whose layout and rz_core schematic are unchanged since, except the on-resistance, which
comes from the CI run of 6a021fe with the bench's own driver:

============================== ==========================================
Check                          Result
============================== ==========================================
DRC                            no violation
LVS                            104 devices and 12 ports match
Extracted wiring               1086 fF
Area                           26,886 um2
Track switch on-resistance     26.3 ohm (tt), 27.9 ohm (slow), 25.8 ohm (fast)
Planted fault (one finger off) caught by LVS
============================== ==========================================

The on-resistance bench (benches/rz_ron.sp) holds outp at 0.4 V, returns x_p to gnd through
100 ohm and reads the switch 6 ns after phi_t rises. The switch runs from its own bootstrap
driver, and vdrv_rz and vboot come from the bias cell's followers (its schematic), wired as in
dac_core. The followers sit 0.96 to 1.09 V under avdd. Until 5be481a the bench took vdrv and
vboot from ideal sources at 0.9 V under avdd, and read 24.7, 24.1 and 25.3 ohm at tt, slow and
fast in the CI run of b1e73df.

Wire loads
----------

The extraction replaces the estimated wire loads, so the schematic no longer has them. This
includes xwire_bottom in rz_driver, because LVS refuses ideal elements. The drawn wiring is
heavier than the estimates:

===================== ========= ==========================
Net                   Estimate  Extracted
===================== ========= ==========================
switch gates          20 fF     36 fF to 39 fF
bottom plate          20 fF     61 fF (29 fF of it to gnd)
===================== ========= ==========================
