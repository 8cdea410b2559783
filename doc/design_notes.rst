Design notes
============

Each design failure met while the first cut was built, with its cause and the fix that was
taken. Figures name the run that gave them.

Steering driver with no overdrive at the slow corner
----------------------------------------------------

The first driver for the steering gates was an inverter from vdrv to vlow. Its NMOS has its source
on vlow (about 1.1 V at the slow corner) and its bulk on the substrate, so with the gate at vdrv
(2.0 V) it is left with about 0.9 V of Vgs against a body-affected threshold near 1.0 V
(tables/mos.csv, hv_nmos at slow, and a probe at Vsb = 1.1 V that gave 2 uA for 10 um). The
pull-down is now a PMOS whose gate goes to gnd. It pulls the node all the way to vlow because
vlow stays above its threshold.

Static sweep by DC analysis does not converge
---------------------------------------------

The plan measured INL and DNL with a DC sweep of the code, clk held high. Every step that toggles
a cell failed Newton iteration from the previous point and fell back to gmin stepping, often to
source stepping, at 10 s to 90 s a point. A sweep of codes 96 to 104 took 6.5 minutes. Trials,
each on codes 90 to 100 at tt:

- With the bias block and the phases replaced by ideal sources and the summing nodes held by
  ideal sources, the sweep converged with no gmin stepping at 0.6 s a point.
- Putting the cascode block back in made every step fall back to gmin stepping again, with its
  bulks on their sources or on avdd, with the bleeders or ideal 0.5 mA sources, with a tenth of
  the width, with itl2 = 300, gmin = 1e-10 or pivrel = 0.1.
- The clock generator, even with its outputs unused, stopped the sweep altogether (gmin and source
  stepping failed) until rshunt = 1e7 was set, which points to an undriven node in a series stack.
- rshunt = 1e5 made the sweep converge, but it loads every node with 10 uS and moved x_p from
  0.25 V to 0.68 V, so it cannot be used.

The static sweep is therefore a transient with the clock stopped high (phases in reset, every
latch open). Each code is held 3 ns and read 50 ps before the next launch. The codes are visited
in an order that toggles exactly one cell a step (Gray order on the binary part, forward and
backward on alternate thermometer levels), which halves the switching events of a plain count.

Operating points with closed latches
------------------------------------

With clk low at time zero the latches are closed, so the operating point has two stable states
for every cell and Newton iteration fails. The transient benches now start with clk high (phases
in reset, latches open) and give the first rising edge at 1 ns. A mismatch sample may still fall
back to ngspice's transient operating point, which the sign-off tool notes on the row.

Transient cost
--------------

A first steps run with a 10 ps print step (which ngspice also takes as its largest time step)
and reltol = 1e-4 advanced about 6 ns a minute. Most time points come in the 1.5 ns after each
clock edge, with about 4.9 Newton iterations a point. The benches now use a 50 ps step and
reltol = 1e-3 (set for every run in signoff/hairzdac.toml). On the first 11 ns of the steps bench
this halved the iterations, and it moved x_p at 9 ns by 5 uV (0.002 LSB).

vlow too slow to wake up
------------------------

The vlow follower first had 200 uA of standing current. Power-down clamps vlow to gnd, and 200 uA
charges its 150 pF to 1.2 V in 0.9 us, past the 1 us wake-up on its own. The standing current is
now about 1.2 mA, which the plan budgets for vlow anyway, and charges the capacitor in about
0.15 us.

Clock generator toggling in power-down
--------------------------------------

The first clock generator inverted clk before the enable gate, so its input inverter toggled at
200 MHz in power-down. It now takes clk only at a NOR gate with the inverted clk_en, so nothing
inside toggles while clk_en is low.

RZ level shifters too slow for the switch gates
-----------------------------------------------

A cross-coupled level shifter with buffers (tables/delay.csv, 0.35 ns to 0.5 ns) opened the track
switch about 0.8 ns after phi_t fell, after x had started to move. Each bootstrap driver now
starts both edges at an hv NMOS whose gate is the 1.2 V phase. Turn-on is a short pulse that ends
itself once the switch is on, turn-off pulls the state node down directly, and weak paths hold
the state. The bootstrap capacitor's bottom plate stays on gnd until the gate has charged and is
then joined to the source, so that the gate charge does not come out of the output.

Sequencer clock in power-down
-----------------------------

The sequencer's registers are held in reset in power-down, but its clock still runs. In the kit's
typical library a reset flop still takes about 0.022 pJ a cycle, about 60 uA for the 17 flops at
200 MHz, against the 10 uA limit. No dac_core bench sees this. It is open and listed in
signoff/pending (design review R13).
