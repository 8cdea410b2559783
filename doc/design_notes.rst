Design notes
============

Each design failure met while the first cut was built, with its cause and the fix that was
taken. Each figure names its run and where it comes from: the blocks as schematics, the drawn
rz_core from its extracted layout once it existed, the model's block runs, or short trial decks
derived from the benches at the corner named.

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
then joined to the source, so that the gate charge does not come out of the output. That left
the gate referred to gnd through the output transient, and the note on the bootstrap plate
(below) replaces this sequence.

Sequencer clock in power-down
-----------------------------

The sequencer's registers were held in reset in power-down, but its clock still ran. In the kit's
typical library a reset flop still takes about 0.022 pJ a cycle, about 60 uA for the 17 flops at
200 MHz, against the 10 uA limit.

The clock now passes three latch-based gates:

.. list-table::
   :header-rows: 1

   * - Clock
     - Gate
     - Flops
     - Latch open while
     - Enable
   * - sync_clk
     - AND on clk
     - the two synchroniser flops
     - clk low
     - rst_n and not pd, unsynchronised
   * - state_clk
     - AND on sync_clk
     - state, count, bias_en, ref_en, ready
     - sync_clk low
     - synchronised release
   * - launch_clk
     - OR on sync_clk
     - clk_en and hold (falling edge)
     - sync_clk high
     - synchronised release

No flop sees a clock edge while pd is high or rst_n is low. Only the first gate's latch and AND
gate still see clk. From the typical Liberty data (0.015 pJ a cycle inside the latch, 4.7 fF on
the two input pins) we estimate 3.6 uA from dvdd at 200 MHz. The power-down bench now runs the
routed sequencer on the kit's standard cells. With the ungated RTL, ``signoff sim`` at fast on
a4c3f8c (schematic blocks, routed sequencer) read 110.9 uA (109.0 uA of it from dvdd), against
2.15 uA for the same bench without the logic. With the gates it read 65.8 uA, from clock buffers
that the flow put ahead of the first gate, and 6.69 uA once the flow removes them (below).

The testbench counts the active edges of the three gated clocks while pd is high, and any other
move once clk has left the phase in which pd rose, and requires none. The same window on clk
itself counts 128 rising edges over the pd pulses, which shows that the window works. It also
requires that state_clk and launch_clk make no active edge before the synchronised release.

A synchroniser on the free-running clock would have kept two flops and a latch on clk, about
12 uA by the same estimate. The first gate therefore opens on the raw release, and its latch can
go metastable when pd falls at a rising clk edge. The short or late pulse that may follow reaches
only the synchroniser. Its first flop may go metastable in any case, its second holds a steady 0,
and the other two gates stay closed until the synchronised release.

The falling-edge flops have an OR gate of their own, which holds their clock high when closed.
Behind the state gate they would see the falling edge that ends a pulse in progress when pd rises
in the high phase. They are in reset then and no output moves, so only the testbench's counts of
gated clock edges show it (planted fault launch_gate_and).

The outputs keep their timing. In Icarus a random sequence of 3000 pd and rst_n changes gave the
same outputs on the gated and the ungated RTL, and a Yosys netlist on the kit's cells (16 flops,
3 latches) gave the same outputs in a zero-delay run with the kit's cell models. In d_cosim, a
trial deck with two wake-ups put every output edge at the same time for both.

Reset at time zero missed behind the clock gate
-----------------------------------------------

With reset_n made by a continuous assignment, a testbench instance that powers up with pd high
never reset its flops, and every output it gave after the release was unknown (458 unknown samples
in the reset test). The assignment's fall at time zero came before the flops' processes were
waiting, and no clock edge reached them in reset to make up for it, as the free-running clock had
done before. reset_n now comes from an always_comb procedure, which runs at time zero after the
other processes have started. d_cosim was not affected in the trial deck, because its inputs
arrive after the start.

Operating points of mismatch samples and the slow corner
--------------------------------------------------------

The operating point of the whole macro converges only through gmin stepping at tt, and for some
mismatch samples not at all. In the first full sign-off run, sample 1 of the sine bench failed
every fallback ('timestep too small' in ngspice's transient operating point), and sample 2 came
out of the transient operating point with its code inputs inert, so its outputs never followed
the code (sample error of 16,279 LSB). The first fix, benches/nodeset.spice (432 guesses from a
code-0 run at tt, scaled with vdd), made the tt and fast points of the code-0 benches converge,
but its cell states contradicted the sine bench's first code (19), and at slow it failed down to
NaN.

We then looked for the cause in op-only decks of dac_core with plain sources on the code pins:

- Without guesses, tt and fast converge through dynamic gmin stepping and slow falls back to the
  transient operating point. The bias block alone converges at every corner.
- At slow the vlow replica had no headroom: three diodes in series (source replica, switch
  replica, follower shift) took 2.94 V of the 2.97 V supply and left the 50 uA sink with 36 mV,
  so vlow sat 0.23 V above its target. That is a circuit fault and is fixed (next note).
- ngspice reports singular rows at nodes that have no DC path in the starting state: the keeper
  midpoint of each cell's latch, the off drivers' link stack, the top plate and gate of the two
  bootstrap drivers that are on, and tn2 in the clock generator. Holding all of them with .ic did
  not make slow converge. Neither did gmin of 1e-10 or 1e-11, rshunt = 1e12, more gmin and source
  steps, Sparse in place of KLU, nor a bench reference made of a PMOS mirror in place of the ideal
  50 uA source.
- Guesses at the exact point of the corner converge with no stepping at all, also at slow. Subsets
  showed why: the rails (vdrv, vboot, vlow, vbp) must be close to their level at the corner and
  every logic node must agree with the first code. Guesses with the rails 50 mV off, given as
  lines in vdd, still failed at slow.

So the benches now start from the solved point itself. tools/guesses.py (make guesses) solves
dac_core at each locked corner for each first code that a bench uses (0, 19 and 255), with clk
high, hold low and bias_en high, and writes benches/guesses/codeN.spice, whose nodesets pick the
corner's value by vdd. A point that does not converge from nothing starts from another solved code
of its corner, less the cells whose input differs. The slow points are found only through
ngspice's transient fallback in that generator run; the benches then reach them by plain Newton.
With these files the steps, settle and sine runs at tt and slow converged with no gmin stepping.
A mismatch sample starts from the nominal point of its corner. The guesses must be made again
whenever a cell changes.

Once rz_core was simulated from its extracted layout, the steps and settle runs at slow fell back
to the transient operating point again (settle then read 87 LSB), and the same op deck failed
even from guesses at its own exact solution. ngspice stamps no gmin across the OSDI devices, so a
node that only off devices reach (the keeper midpoints, the stack midpoints, the steering gate
that a subthreshold PMOS holds near vlow) has almost no conductance at -40 C, and whether Newton
iteration survives depends on the order of the matrix. rshunt = 1e12 puts 1 Tohm from every node
to gnd (at most about 5 nA in all at 3.63 V), and with it the extracted core's op deck at slow
converged from the guesses with no stepping. It is set for every run.

Headroom at the slow corner
---------------------------

The cascode gates sat at 0.29 V and 0.87 V, which put the summing node at 2.04 V at slow. Each
unit source kept only 0.1 V above its Vdsat, the on steering switch was in triode, and full scale
fell 2.3% between 3.3 V and 2.97 V. Together with the replica fault above, vlow sat 0.23 V high
and lifted com with it.

- The vlow replica takes the source's drop from an rppd resistor in place of a diode, and the
  follower's level shift runs at 1.25 uA/um (xdc 40 um, xfl 800 um at 1 mA).
- vcas2 is 0.05 V and vcas1 0.45 V, and the second cascode is twice as wide as the first, so mid
  sits near one Vsg of the wide device and the first cascode keeps about 0.2 V above its Vdsat.

The first resistor dropped 0.59 V at tt. It left the sources 0.19 V above Vdsat, and their output
conductance then let the charge that the steering gates dump into vlow move the full-scale
current. The settle figure at tt went from 0.25 to 0.43 LSB and the function figure from 0.19 to
0.45 LSB. Trial settle runs at tt put the cause in the resistor: 0.26 LSB with the old replica
and the new cascode gates, 0.44 LSB with the new replica and the old gates, and 0.26 and 0.25 LSB
with drops of 0.76 V and 0.92 V. The resistor then dropped 0.76 V at tt (15.5 kohm), and now
drops 0.87 V (18.7 kohm, see the crossing with bcs passives below). At slow the replica's sink
runs in triode (glow at 0.12 V), which only lowers the chain's current.

Operating points at full scale (code 255, p side, op-only decks of the dac_core schematic of
b4b8315 from the generated guesses):

.. list-table::
   :header-rows: 1

   * - Corner
     - sum_p
     - Source Vds less Vdsat
     - Switch Vds less Vdsat
     - First cascode
     - Second cascode
   * - slow
     - 1.67 V
     - 0.28 V
     - 0.41 V
     - 0.24 V
     - 0.35 V
   * - tt
     - 1.54 V
     - 0.47 V
     - 0.60 V
     - 0.20 V
     - 0.25 V
   * - fast
     - 1.41 V
     - 0.44 V
     - 1.04 V
     - 0.16 V
     - 0.16 V

Since b4b8315 each unit source has its own cascode, the steering pair is twice as wide, and the
reference mirror has cascodes (Cell cascode against the vlow kick, Full scale with a cascoded
reference mirror). The same figures and full scale for the cells of 94f84b2 come from op-only decks
of the dac_core schematic at code 255 with track on, printed by ``make headroom``. The device
columns give Vds less Vdsat of the on side of t0 and the p side of the common cascode, and full
scale is read from copies of the load rppd:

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

- Each source keeps the difference of two Vsg, 0.45, 0.42 and 0.47 V at tt, slow and fast, and
  the same within 3 mV at the other supply. Its Vdsat at L = 1.4 um is 0.36, 0.32 and 0.39 V, so
  the source has less than 0.1 V to spare at tt (0.09 V) and fast (0.08 V).
- At slow vlow sits on its floor (1.04 V), so com stays at 2.29 V and the source cascode keeps
  0.26 V of Vds against a Vdsat of 0.18 V, 0.08 V to spare.
- The switch keeps 0.42 V at slow (0.41 V before). At fast it has 1.14 V, because vlow follows
  avdd up to 1.70 V there.
- Full scale at the other supply reads 4.0034 mA at tt (2.97 V), 4.0091 mA at slow (3.3 V) and
  4.0012 mA at fast (3.3 V), against 4.0046, 4.0064 and 4.0018 mA at the corners' own avdd.

The guesses decks stop at reltol 1e-3, and there full scale at fast and 3.3 V read 4.0051 mA from
the solution at 3.63 V and 4.0012 mA from the generated guesses. The headroom decks therefore
run at reltol 1e-6, where those starts and a start from no guess agree within 2 nA. From the
solution at 2.97 V, the slow deck at 3.3 V (reltol 1e-3) found no operating point after 140 s,
so the decks at the other supply start from the generated guesses of that avdd first.

Wake-up settles too slowly
--------------------------

In the first wake bench at tt the output still moved 0.78 LSB over the last 20 mid-track samples,
so the settled value could not be taken and the figure failed. The tail had a time constant of
about 60 ns. It started when the clock generator was enabled, 8 cycles before hold falls: the
switching cells kick vbp through the sources' Cgd, and vbp was held only by its 50 uA diode
against about 14 pF. The cascode gate string was also still rising then.

After the headroom changes the spread grew to 1.47 LSB, because vlow charged from gnd through a
0.5 mA source and was still 0.2 V low when hold fell. The vbp diode, the vbleed diode and the
cascode string now run at 200 uA each (about 1.5 mW more), and the vlow follower's source is back
at 1 mA. A ``signoff sim`` wake run at tt with vbp and the string at 200 uA, before vbleed was
raised too, settled vbp within 0.5% 345 ns after pd fell, vcas1 at 460 ns, vbleed at 530 ns and
vlow at 550 ns, and gave a wake figure of 0.735 us, set by the counted delay (WAKE_CYCLES = 144).

The clean-clone CI run of 9c8fa4c (schematic blocks, rz_core extracted) then showed the bias
nodes at every corner. Measured
from the reference's return at 225 ns, vbp came within 1 mV of its final value after 235 to
270 ns and within 0.2 mV after 260 to 330 ns, and the summing nodes within 1 mV after 270 to
325 ns. vlow is the slowest node but moves the output least. WAKE_CYCLES is now 120, which
covers 200 ns for the reference and 300 ns for the bias with 20% margin, so hold falls near
625 ns.

Device voltage at the fast corner
---------------------------------

At the fast corner avdd sits within about 1 mV of the 3.63 V limit, so any node tied to avdd
that is kicked above it, or any node under a PMOS on avdd that is kicked below gnd, exceeds the
limit. The attempts, each run by ``signoff sim`` at fast:

1. gfol, the follower gate line, was lifted 9 mV above avdd by the followers' Cgs (steps bench,
   3.639 V across xgd_n). 5 pF from gfol to gnd cut that to 1.9 mV (3.6319 V), still over.
   gfol now sits 25 mV under avdd: 2.5 uA from a vbn mirror flows through 10 kohm between its
   pull-up and the line.
2. At power-down entry the enable shifter's low side was kicked below gnd (powerdown bench,
   3.671 V across xens_p1). Cross-coupled NMOS keepers cut that to 3.643 V. The shifter's
   inputs now come from long-channel inverters with 40 fF each, which move in about 2 ns, so the
   keepers follow the kick.
3. With gfol fixed, en_h became the worst node in the steps bench (3.631 V across xens_n2): the
   rails' ripple couples into it through the branch switches. Moving those switches to the
   mirrors' sources fixed the steps bench (3.6297 V), but in power-down the open midpoint then
   fell 90 mV below gnd (3.719 V across xmn_bl), so they are back at the drains and the shifter's
   high side runs from ensup, 25 mV under avdd while the bias runs.
4. The power-down bench then read 3.652 V across xens_n2: with 40 fF on its output, the slow
   inverter's own Miller kick took en_l 46 mV below gnd. 150 fF on en_l and en_s brought it to
   3.632 V, now across the PMOS of en_hi_b's inverter, whose drain dips 2 mV below gnd at entry
   while its source and well sat on avdd. In the first clean-clone sign-off run the wake bench
   also read 3.656 V across xens_n2 at fast: when the bias starts, the branch switches couple
   vdrv's rise into en_h, and ensup was back at avdd because its sink ran from vbn, which is off
   until the reference returns.
5. ensup now has a sink of its own, a long NMOS on dvdd through 50 kohm that also runs in
   power-down (about 1.2 uA at fast), and the wells of the shifter's PMOS and of en_hi_b's
   inverter sit on ensup. The steps bench at fast then read 3.6294 V (met), the power-down bench
   3.6315 V (vcas1 kicked 1.5 mV below gnd under xpc while powered down) and the wake bench
   3.6346 V (vlow kicked 4.6 mV below gnd under xpl at 268 ns, when glow falls as the replica
   starts and couples through the vlow follower's gate).
6. The replica chain now opens at its top in power-down, and glow is shorted to vlow there
   instead of pulled to avdd. At wake-up glow first rises with vlow and then falls only from
   about 2.6 V, so in a deck of the bias block alone vlow stays 19 mV above gnd as the replica
   starts. ``signoff sim`` of the wake bench at fast (b4b8315, step capped at 250 ps, schematic
   blocks, rz_core extracted) then read 3.6342 V. xpl no longer appears, and the worst
   device is xpc: vbp, which floats at avdd from the release of its pull-up until the reference
   returns, is kicked 4.2 mV above avdd at 236 ns as the mirror starts. In the wake run of the
   first version (a3dc8e8, which read the same 3.6342 V) six more devices sat between 3.6305 and
   3.6318 V, on gfol_top, en_h and gfol, each a node held at a rail and kicked by a few mV. That
   first version pulled glow to gnd in power-down; the follower then emptied vlow within ns at
   entry, the steering gates were left floating, and the power-down bench read
   3.747 V across a steering switch. With glow on vlow, ``signoff sim`` of the power-down bench at
   fast on b4b8315 (schematic, no sequencer yet) read 3.6313 V (xpc, vcas1 1.3 mV below gnd) and
   3.47 uA.

Both rows stay open with these figures. This is the third recorded attempt on the wake row and
the sixth on the power-down row. At the fast corner avdd equals the limit, so every node that
sits at gnd under a PMOS on avdd, or at avdd above an NMOS on gnd, must never move by even 1 mV
past its rail. Each attempt removed the worst kick and uncovered the next of the same size from
another node. Meeting the rows would take a margin between avdd and the limit, or rails for
every such node that are held off both supplies.

Run time
--------

At the slow corner the steps, settle and wake runs did not finish within their time limits (20 to
25 minutes) as first landed. Two changes brought every run down:

- ngspice cuts trtol from 7 to 1 for the whole circuit when the deck has XSPICE sources. The
  configuration sets xtrtol back to 7 and uses KLU for every run.
- From the generated guesses the operating point needs no gmin stepping and no transient
  fallback.

The static sweep holds the clock high, so its only events are the code edges. Its print step had
also capped the time step at 100 ps; with a 1 ns cap it takes 27 time points a code and about
7 minutes a sample. The CPU time of each bench is in the README.

We checked the sweep's accuracy once against reltol = 1e-4, with ``signoff sim`` of the nominal
sample at tt on the same tree. The tighter run took 17,786 time points against 7,047 and did not
finish within 15 minutes until its limit was raised. Its 256 levels differ from the reltol = 1e-3
ones by at most 0.026 LSB, and INL and DNL read 0.016 and 0.019 LSB against 0.030 and 0.022 LSB.

The clean-clone CI run of 9c8fa4c took 44 to 47 minutes, and its wake runs (15 to 16 minutes
each) started late, after the static sweep's 20 samples. Three further changes:

- The wake and power-down benches spent two thirds of their time points at the 50 ps print step
  while nothing moved. Both now cap the step at 250 ps. In ``signoff sim`` runs at fast on
  a3dc8e8 (schematic blocks, rz_core extracted), the wake run gave the same wake time (to 1 ps) and
  device voltage (to 1 uV) with either cap, and the power-down run the same device voltage within
  30 uV and current within 0.3%.
- WAKE_CYCLES fell from 144 to 120 (wake-up above), which shortens the wake bench to 752 ns.
- The static sweep integrates with the trapezoidal rule, as nothing rings with the clock stopped.
  On its first 64 codes at tt (the nominal sample's deck from the CI run of 9c8fa4c, rerun by
  hand) it took 1,550 time points against 2,356 with gear and 18% less time. Both read within 0.041 LSB of runs at
  reltol = 1e-4 (gear 0.030 LSB, trapezoidal 0.035 to 0.041 LSB). A 2 ns hold a code was also
  tried and dropped: the levels then differed by up to 0.38 LSB, because a 16-unit step still
  moves x by 0.1 LSB between 2.45 and 2.95 ns after its edge.

The CI run of e99ac5b, the first with the routed sequencer in the power-down run, took 44 min
49 s; the power-down run took 12.1 minutes with the flow's clock buffers toggling in it. With them
removed (Gate-level sequencer in the power-down bench, below) the CI run of 2ec69cf took 32 min
40 s, the power-down run 5.3 minutes. A 250 ps cap on the time step of the model's stage transient
(about 70% of a model run) was tried in a ``signoff sim`` of the model bench at tt in a scratch
copy of 3cc67f4: it took 14% fewer time points and moved sfdr_dbc by up to 0.02 dB, so the cap was
left out.

Settle at ss with bcs passives
------------------------------

``make crossings`` on 9cf0629 gave 1.03 LSB for settle at ss, 2.97 V, -40 C with rppd and MIM at
bcs. The vlow replica takes the sources' drop from an rppd resistor, so at bcs the drop fell to
0.59 V (0.66 V at the slow corner), the sources came closer to their Vdsat, and the charge that
the steering gates dump into vlow moved the full-scale current more. The resistor is now
18.7 kohm, which gives 0.66 V at that crossing, 0.71 V at slow and 0.87 V at tt, and a PMOS switch
on en_hb cuts the chain at its top in power-down. ``signoff sim`` of the settle bench on a3dc8e8
(schematic blocks, rz_core extracted) then read 0.38, 0.72 and 0.39 LSB at tt, slow and fast, and
0.97 LSB at the crossing. The larger
drop takes the same amount from the on switch's margin, which keeps 0.41 V at slow.

Reference pin driven to 7 V at power-down entry
-----------------------------------------------

The first power-down bench at fast gave 7.24 V across the reference series switch. At entry the
series switch (on en_h) opened before the diverter to gnd (on en_hb) closed, and the bench's
50 uA source charged the floating pin. The diverter is now two devices: one on en_l, which closes
at once at entry, and one on the inverse of en_h, which stays closed at exit until the series
switch is on.

Replica chain conducting in power-down
--------------------------------------

The same run drew 127 uA from avdd in power-down. The vlow replica chain (two diodes from avdd)
ran into its gate node glow, which power-down pulled to gnd. glow is now pulled to avdd
instead, so the chain carries no current. The next run read 10.7 uA between 150 and 250 ns,
still falling as vbp crept up to avdd through a 1 um pull-up. With 4 um pull-ups on vbp and
vbleed and the current read from 300 to 400 ns it reads 2.65 uA at fast (8605af7, schematic, ideal
power-down sources in place of the sequencer).

The power-down current without the sequencer's logic was read three times, each at fast from
300 to 400 ns with the blocks as schematics, on three different biases:

- 2.65 uA on 8605af7, with glow pulled to avdd and the 4 um pull-ups (not rerun)
- 3.48 uA on b4b8315, with glow shorted to vlow in power-down
- 2.15 uA on a4c3f8c, whose history branched from a3dc8e8 before b4b8315, so its bias still
  pulled glow to gnd (3.747 V across a steering switch in the same run)

The last two were rerun with ``signoff sim`` of each commit's own power-down deck without the
sequencer, and read 3.477 uA with 3.6313 V and 2.147 uA with 3.747 V. The row is judged on the
bench with the routed sequencer (9.40 uA in the CI run of b1e73df).

Track pulse before the first clock edge
---------------------------------------

The benches start with clk high and let it fall 0.5 ns before the first rising edge at 1 ns.
At the fast corner that low time opened a short track phase, so two track intervals fell in the
first clock period and the steps and settle posts refused the run. clk now stays high until
0.85 ns. A run of clock_gen alone at fast then showed no track phase before 3 ns (phi_t at most
0.5 mV).

Model step terms fitted level by level
--------------------------------------

The model takes the summing node's residual and the leak of the next code from a dac_core
transient that holds each of four levels for three samples. The first cut read one area per
volt of step at each level and interpolated between levels. In ``signoff sim`` runs of the model
and sine benches at tt (model, from block runs of the schematic with rz_core extracted, on the
model's first cut), at sample 1 the slopes spread
from -1 to 22 ps/V, and the interpolation turned that spread into distortion: 55.2 dBc on the
4096-sample record, and 55.4 dBc on the sine bench's 64-sample record, where the transistors give
58.3 dBc. The same slopes in samples 2 and 3 spread from -8 to 24 ps/V with no common pattern
across level or direction, so four levels cannot resolve a dependence on level. The model now
carries one least-squares slope per side for the step in and one for the step out (about 3 and
15 ps/V at tt). That term is linear in the code step, so it moves no spur, and the model's SFDR
at tt is 67.3 to 67.5 dBc against 67.4 dBc for the ideal codes (CI run of e99ac5b).

The same transient shows the track switch opening about 0.85 ns after the rising clk edge and
the next track starting about 3.75 ns after it, so a track lasts 2.11 ns at tt against the 2.35 ns
of the timing plan. The cells change the summing node after the switch has opened in these runs.

Model stage run too short at slow
---------------------------------

The first ``signoff sim`` of the model bench at slow (f36aedb) failed every sample: the stage
transient ended 4.2 ns after its last clock edge, but at slow the window of the last sample closes
4.43 ns after it, so the window was not inside the run. The run now ends 5.5 ns after its last
edge, and the next run at slow gave 67.36 to 67.48 dBc (model).

Sequencer through the stock flow
--------------------------------

``make flow`` takes the sequencer's RTL through the kit's stock OpenROAD flow at a 5 ns clock,
with the slow and fast Liberty corners and 5% derates, and writes the routed netlist as a SPICE
subcircuit of the kit's standard cells (cells/sequencer_gates.spice). These failures were met on
the way.

- With the core sized by utilization (39%), the stock power grid stopped with PDN-0185, because
  its TopMetal2 straps need a core at least 54 um wide. The die is now fixed at 100 x 100 um
  with a 65 um core, which leaves room for the sequencer to double.
- The detailed router took 27 iterations (102 s) to clear one Metal3 spacing violation between
  the clk pin and a VDD via stack. Each standard-cell row meets the ring on the left and right
  edges with a 5 um wide stack, so a pin on those edges lands beside one. The pins are now
  placed on the top and bottom edges only, and routing takes 19 s.
- The flow's reports give the worst slack over both corners only, and report_worst_slack in
  this OpenROAD takes no corner (STA-0562). A hook after the final report writes
  report_checks -format slack_only for each corner, which the flow script reads. Recovery and
  the bound on the asynchronous inputs count with setup, and removal with hold.

The whole run takes about 2 minutes, of which routing is 19 s and clock tree synthesis 13 s.

With the clock gates in the RTL the flow first ended at -0.1275 ns at slow, on the path from the
falling-edge hold flop to its port: the gated clock reaches that flop 1.06 ns after clk, and the
constraints asked every output to settle a fifth of the period before the next rising edge. clk_en
and hold feed the clock generator's NOR through one inverter, beside the unbuffered clk, so the
constraints now ask them to settle 0.3 ns ahead of the rising edge, and the other outputs keep
the fifth of a period. ``make flow`` on 6ca05fb (and the flow bench in the CI run of e99ac5b)
then ends with no routing violation and setup slacks of 0.0000 ns
at both corners: the latch launch_enable borrows 0.40 ns at slow, and OpenSTA reports a borrowing
latch at zero slack. Hold has 0.2472 ns at slow and 0.0749 ns at fast. The routed netlist passes
the sequencer's testbench in Icarus with the kit's cell models; that run leaves out the counts of
gated clock edges, whose nets the netlist does not keep (GATE_LEVEL).

Gate-level sequencer in the power-down bench
--------------------------------------------

The power-down bench enters power-down from normal operation, but the sequencer reaches RUN only
after its 120-cycle wake-up count. A transient of the gate-level sequencer alone (790 PSP
devices) from reset to RUN took 11 minutes of CPU time at each corner, which would have added
the same to every bench run. tools/sequencer_guesses.py makes that run once per flow result and
writes every net of the sequencer's cells in RUN, clock high, as a guess
(benches/guesses/sequencer_run.spice). The bench starts from it, and its post checks that hold,
clk_en and bias_en are at their running levels before pd rises and at their power-down levels
in the measured window, so a bench that started in the wrong state fails.

With the sequencer the bench takes about 14 minutes at fast against 6.9 minutes without it.
With the ungated RTL it read 110.9 uA. With the clock gates (netlist and guesses regenerated in
6ca05fb) ``signoff sim`` at fast (schematic blocks, routed sequencer) reads 65.8 uA, 62.8 uA of
it from dvdd, so the row is missed. The CI run of e99ac5b gave the same 65.8 uA.
The flow's clock tree synthesis balanced the latency of the first gate's latch against the gated
flops by putting eight buffers (delaybuf_4_clk to delaybuf_11_clk) and a small tree (clk_regs)
on the free-running clock, ahead of the first gate, and all of them toggle at 200 MHz in
power-down. A trial flow run with ``-delay_buffer_derate 0 -no_insertion_delay`` added to the
clock tree synthesis arguments (not committed) removed all 12 delay buffers and still ended with
no routing violation, setup slacks of 0.0000 ns (the latch's borrowing) and hold slacks of
0.2464 ns at slow and 0.0600 ns at fast. It still leaves two clock buffers (clkbuf_0_clk and its
leaf) between the clk pin and the first gate. A deck of the gate-level sequencer alone in
power-down at fast (pd high, clk at 200 MHz through 50 ohm, 50 to 100 ns, not in the project)
reads 62.3 uA from dvdd for the committed netlist, which agrees with the 62.8 uA of the bench, and
20.4 uA for the trial netlist. With clk held low both read under 1 uA, so nearly all of it is the
clock switching. The trial change is therefore not enough on its own. The device-voltage figure of the
same run is 3.6313 V (xpc), as without the sequencer.

Fix: the free-running clock is left unbuffered up to the first gate. A hook after clock tree
synthesis (flow/post_cts.tcl) follows clk from its pin through buffers only and removes each
buffer it meets, 13 in this netlist, so clk drives the synchroniser gate's latch and its AND gate
directly. The trees behind the gates are kept; they stop with the gates in power-down. ``make
flow`` on 910162c ends with no routing violation, setup slacks of 0.0000 ns at both corners (the
same borrowing latch) and hold slacks of 0.2507 ns at slow and 0.0567 ns at fast; the gated-clock
hold check at fast fell from 0.2132 to 0.0567 ns: the first gate's latch had been clocked through
the delay buffers and now sees clk at the same time as its AND gate. The
sequencer-alone deck on the routed netlist of 910162c reads 3.29 uA from dvdd with the clock
running and 0.77 uA with it held low. A first version of the hook handed remove_buffers its list
as one argument; in that scratch flow run the command found no such instance and removed all 41
buffers of the design. The list is now expanded, and the call is made only when the list holds a
buffer, because remove_buffers given no instance takes every buffer of the design.
``signoff sim`` of the power-down bench at fast on 910162c (schematic blocks, routed sequencer)
reads 6.69 uA, 3.49 uA from dvdd and 3.20 uA from avdd, against 10 uA; the device-voltage figure
is unchanged at 3.6313 V. The run took 4.6 minutes against 12 to 14 with the clock buffers
toggling.

Bootstrap plate joined late, and short phases
---------------------------------------------

The bottom plate of each bootstrap capacitor stayed on gnd until late fell, two gate delays after
off, so the gate was referred to gnd through the output transient, which is over within about
0.3 ns. A trial deck of clock_gen, rz_core and rz_load with the cascode replaced by code-stepped
current sources (under build/, not in the project) showed the track switch's Vgs 30 ps after it
started to conduct at 1.55 to 1.74 V depending on the code, and a spread over codes of 205 mV for
track and 86 mV for reset at tt (baseline 0be7c98). The plate is now linked to the source by on,
one stage ahead of xtransfer, through xlink, which carries the gate's turn-on charge. The
plate's ground is a stack of an hv NMOS on late and a thin-oxide NMOS on phase_b, so it opens one
stage before the link closes and closes two stages after off rises. The same trial deck then read
42 mV for track at tt.

Linked by on alone, the plate floated from the fall of on until the gate was discharged, and the
rise of transfer_off kicked gate and plate by 60 to 90 mV at the end of every phase, which the
spread picked up (47 mV at tt in the trial deck). xlink_keep on late_b now holds the plate on the
source until the gate is off.

With 2 pF and a precharge path of about 0.55 kohm the plate reached only 1.81 to 1.83 V of
vboot's 1.87 V at slow, depending on the previous code, and the gate and well charge that depends
on the source level moved Vgs by 20 mV between codes 6 and 238 at tt. The capacitor is now 4 pF
and xcharge and the ground stack are twice as wide. A further try with xtransfer and xdischarge
at 40 um slowed off and transfer_off and raised the spread at slow to 84 mV, so it was not kept.

Track lasted 2.11 ns at tt and 1.93 ns at slow in the trial deck. The nonoverlap chains are now
two inverters a side, and track ends two inverters after clk_g, so mid-track moves 70 to 130 ps
later rather than earlier. That let phi_l rise 480 ps before the track gates were below
threshold at tt, with the former buffer (335 ps before them on 0be7c98). phi_l now rises off a
delayed copy of r_pre and falls with r_pre. Four delay stages still opened the latches 75 ps
early at slow (steps, extracted core, 3481db8), and six (1ca1173) leave 282 to 401 ps.

The gaps of a fixed delay scale about four to one between slow and fast (257 and 68 ps at the
gates in the steps runs below), so both phases cannot reach 2.25 ns at slow while the gap stays
positive at fast. Track and reset reach 2.23 ns at fast and stay short at tt and slow.

At fast the spread of Vgs came from the link. Its drop under the gate's turn-on charge and the
level of on at which it opens both depend on the source level, and the plate dipped by 42 mV for
code 255 and by 63 mV for code 0 as on fell (steps at fast, cells of 3481db8). xlink is now 64 um
and xlink_keep 12 um, which took the spread at fast from 69.5 mV (1ca1173) to 56.9 mV (3791c69).
The heavier on moved it at slow from 63.9 to 67.8 mV.

The worst spread at tt and slow lies in the last 150 ps before the gate falls, and it follows
from when each track starts rather than from the plate. vdrv sags from about 2.25 V to 1.98 V at
tt after full-scale steps, because the cells' level shifters and drivers switch from it, and the
RZ level shifter's delay from phi_t to on moves from 445 to 503 ps with it. A track's conduction
start then moves by up to 44 ps at tt and 80 ps at slow after its clk edge, and the end of the
phase sits at a different offset from the start of each sample. The figure turn_on_spread_ps
gives this spread. Making the RZ turn-on independent of vdrv, or keeping vdrv still, is left
open. It moves the track's start, and so the period area, by the code history, which matters to
the error areas as well as to the spread.

``signoff sim`` of the steps and settle benches on dafc75e (schematic blocks, rz_core extracted;
the steps runs at tt and fast were simulated on 3791c69, whose cells and deck are the same)
reads:

================== ========= ========= =========
Figure             tt        slow      fast
================== ========= ========= =========
vgs_spread_mv      60.5      67.8      56.9
track_phase_ns     2.152     2.027     2.229
reset_phase_ns     2.182     2.067     2.231
nonoverlap_ps      154       257       68
turn_on_spread_ps  44        80        27
latch_margin_ps    344       201       367
function_error_lsb 0.292     0.437     0.305
max_terminal_v     3.2994    2.9694    3.6293
settle error_lsb   0.229     0.046     0.384
================== ========= ========= =========

The spread is the largest over the phase of the max-minus-min over the coded samples of Vgs, each
aligned at the time its Vgs rises through the threshold of a copy of the switch at zero
source-bulk voltage in the deck (0.637, 0.732 and 0.538 V). Through most of the phase it is 30 to
40 mV. The worst device in every steps run is xda_sw in bias. At ss, 2.97 V, -40 C with rppd and
MIM at bcs the settle bench reads 0.157 LSB (crossings configuration), against 0.97 LSB before, and
0.38, 0.72 and 0.39 LSB at tt, slow and fast before. ``signoff run`` of the drawn core's own
configuration on 3791c69 passes, with the track switch at 24.7, 24.1 and 25.3 ohm at tt, slow and
fast.

A rail of its own for the RZ drivers, and shorter gaps
------------------------------------------------------

The RZ drivers now run from vdrv_rz, a follower of their own in bias (xfr, 200 um like xfd, gate
on gfol, 25 pF, a 25 uA sink from a vbn mirror with a series switch, and a clamp to gnd in
power-down). The sink adds 83 uW at tt. The drivers draw the same charge every period, so the
rail's ripple (2.105 to 2.154 V at tt, 1.752 to 1.780 V at slow, 2.448 to 2.523 V at fast)
repeats from sample to sample, while vdrv still moves by 146, 90 and 221 mV with the cells' load.
With the rail alone and clock_gen unchanged (steps on a290559 with the rail, not committed),
turn_on_spread_ps fell from 44, 80 and 27 to 6.4, 7.3 and 4.3 ps, and the reset phase no longer
depends on the code. The Vgs spread moved to 64.8, 55.0 and 55.6 mV, so the turn-on was not its
main cause.

The worst spread at tt and slow lies at the very end of the window, which is the turn-off start,
the last time the gate is within 2% of its swing of the plateau. That end admits the first 60 mV
of the gate's own fall, whose path down from the plateau differs between samples with the source
level. On e2f836e the spread of track_n at tt is 38 to 41 mV from 500 ps after conduction starts
to 300 ps before the window ends and 67.4 mV at its last point. At slow the same stretch of
track_p reads 45 to 53 mV, so the slow corner misses on its plateau as well. Small timing changes
in clock_gen moved the tt figure between 57.9 and 67.4 mV with the plateau unchanged. At fast the
worst point is 275 ps after conduction starts, in the bootstrap transient. The definition was
kept.

Track and reset come from NAND gates now, whose waiting edges are series NMOS with the input that
arrives last next to the output. Reset waits for the end of track through an rppd link (14 um at
0.5 um) of 57, 53 and 58 ps at tt, slow and fast. The RZ drivers' own turn-on gains most on
their turn-off at fast, so a gap of gate delays sized for fast grew 2.5 times at slow. From the
fall of phi_t to the rise of phi_r there are now 79, 98 and 54 ps, against 167, 279 and 112 ps
before. Track waits for
the end of reset through two inverters, and track ends one inverter after clk_g. The latch
delay hangs off phi_r with its six stages.

Two tries failed on the way, each in the steps bench on trial cells not committed:

- An rppd and MIM link with wider NOR pull-ups slowed t_pre's own edges, so every phase moved
  about 230 ps later at slow and the gaps fell by only 49 ps at clk rise and grew by 32 ps at
  clk fall.
- NAND gates with links on both sides and track ending three inverters after clk_g made track
  2.35 ns and reset 2.07 ns at slow, and the residue 1.26 LSB. With a 10 um link on both sides
  the residue reached 1.68 LSB. The track driver's turn-on sequence puts a dip and a bump of 30 to 40 mV
  on both outputs during the last 700 ps of reset, 3.7 mV of it differential and code-dependent.
  Moving the track start earlier moved the residue read (100 ps before the reset turns off) onto
  that bump. The residue against the gap at clk fall was 0.44 LSB at 282 ps, 0.86 LSB at 187 ps
  and 1.27 LSB at 158 ps at slow, which is why track still waits on gate delays.

``signoff sim`` of the steps and settle benches on e2f836e (schematic blocks, rz_core extracted)
reads:

================== ========= ========= =========
Figure             tt        slow      fast
================== ========= ========= =========
vgs_spread_mv      67.4      63.2      55.6
worst switch       track_n   track_p   track_n
track_phase_ns     2.264     2.208     2.300
reset_phase_ns     2.265     2.255     2.287
nonoverlap_ps      57.8      74.8      20.1
turn_on_spread_ps  4.2       9.9       3.6
latch_margin_ps    512       415       482
function_error_lsb 0.566     0.857     0.361
residue_lsb        0.566     0.857     0.361
max_terminal_v     3.2995    2.9695    3.6294
settle error_lsb   0.267     0.074     0.414
================== ========= ========= =========

Track and reset meet 2.25 ns at tt and fast. At slow the track is 42 ps short, because the gap
at clk fall cannot shrink further without the residue crossing 1 LSB. Fixing the bump in the
track driver would free it. The smallest nonoverlap at fast is the first track after the
operating point, and the steady gaps there are 36 and 48 ps. The crossing configuration reads
0.162 LSB at ss, 2.97 V, -40 C with rppd and MIM at bcs, and 0.199 to 0.336 LSB at its other
corners. The powerdown and wake benches were not run on the new clock_gen, whose parked state
(clk_en low, reset on, latches open) and hold input are unchanged.

``signoff run`` of the drawn core's own configuration on e2f836e passes, with the track switch
at 24.7, 24.1 and 25.3 ohm at tt, slow and fast (rz_core is unchanged since 3791c69). The
operating-point guesses in benches/guesses name clock_gen nodes that no longer exist, and
ngspice stops on a .nodeset of a missing node, so ``make guesses`` must be run before any bench.
The runs above used guesses made that way, which are not committed.

The model draw test again asserts for each compared cell that the other seed moves its current
by more than 0.2%. t5 moves by 0.152% (0.26440 mA with seed 1, 0.26400 mA with seed 2), so its case is an
expected failure, and the largest change over the compared cells is asserted beside it.

Cell cascode against the vlow kick
----------------------------------

A full-scale step kicks vlow by 12 to 25 mV, and each on cell's com follows it. Without a
cascode that was the source's drain, so the full-scale current carried a tail over about eight
samples whatever the direction of the step. Each cell now has a PMOS cascode (8 um a unit,
L = 0.4 um, bulk on its source) between the source and the steering pair, with its gate on a new
line vcs. We kept the steering charge as it is: making it independent of the data would toggle
every cell each period, about 2 mW against the 2.4 mW left under the power limit, and would need
the vlow replica biased at the higher sink current.

vcs comes from one PMOS diode from avdd at 100 uA and 16.7 uA/um, so each source keeps the
difference of two Vsg (about 0.44 V at tt), which follows the source's own vdsat over the
corners. It is decoupled by 20 pF to avdd and parked from dvdd in power-down, with its top switch
and sink open. The failures on the way, all from settle runs (``signoff sim``, schematic blocks,
extracted rz_core) and trial decks derived from them:

- The first generator took the source's drop from an rppd resistor (0.5 V at tt), as the vlow
  replica does. At slow the drop grew to 0.62 V while com sits on vlow's floor there (vlow cannot
  fall below one follower Vsg, about 1.04 V), so the cascode kept 0.10 V and ran in triode, and
  the settle figure at slow read 1.01 LSB against 0.72 without the cascode. The diode generator
  replaced it.
- With the steering pair's bulks moved from avdd to com, com fell about 0.2 V at slow, but the
  off switch, whose gate sits at vdrv, lost its body effect. At fast vdrv dipped 80 mV after the
  step and the off switches leaked about 1 LSB: error_lsb read 1.76 at fast. The bulks are back on
  avdd, and the pair is twice as wide (4.4 um a unit) to lower com by 75 mV at slow instead.

Figures of the cut on 0b80b9b (settle bench with the step back down, hold levels flat to
0.03 LSB):

.. list-table::
   :header-rows: 1

   * - Corner
     - error_lsb
     - tail_lsb
     - first_up_lsb
     - first_down_lsb
   * - tt
     - 0.260
     - 0.109
     - -0.260
     - 0.246
   * - slow
     - 0.633
     - 0.255
     - -0.633
     - 0.679
   * - fast
     - 0.191
     - 0.103
     - -0.191
     - 0.147

The tail still misses its 0.04 LSB bound at every corner. The cells without the cascode (cells
of 0be7c98, the same settle bench and post) read 0.662 LSB for error_lsb, 0.281 LSB for the tail
and 0.710 LSB for first_down_lsb at slow, so at slow the cascode removed little, and what is left
there no longer comes from com:

- A slow trial deck with the cell currents saved shows each cell's current moving by 0.04%
  between the first and second sample after the step (about 0.09 LSB in all), while the output
  moves by 0.36 LSB.
- The cells' drivers pull vdrv down on a full-scale step (45 mV at slow, 160 mV at fast), and
  the output's tail decays as vdrv recovers (about 0.4 a sample at slow). The RZ stage's
  drivers run from vdrv. In trial decks with rz_core and rz_load on a separate ideal source
  (1.773 V at slow, 2.503 V at fast, not part of the project), the slow figures fell to
  0.051 LSB for error_lsb and 0.019 LSB for the tail, and the fast tail to 0.086 LSB.
- At fast, with that ideal vdrv, the tail left is the cells' own. com rises 26 mV with vlow, ncs
  follows by 1.16 mV at the first sample: 0.47 mV through vcs (the cascodes' Cgd on its 20 pF)
  and the rest through the cascode's output conductance (a gain of about 37 at 0.36 V of Vsd,
  L = 0.4 um). The source sits at 0.49 V against a vdsat of 0.39 V, where each mV at its drain
  moves the full-scale current about nine times more than at the 0.8 V it had without a cascode.
- The wider pair doubles the gate charge that the drivers draw from vdrv and dump into vlow. The
  vlow kick on the steps bench reads 23.4 mV at tt (14.1 mV at slow, 31.4 mV at fast), and the tt
  tail grew from 0.073 LSB with the narrow pair (bulks on com) to 0.109 LSB.

The sample jitter of these runs at reltol 1e-3 is about 0.01 LSB, so the hold levels are gated
at 0.03 LSB.

The power-down bench at fast on 0b80b9b read 9.31 uA against 6.69 uA before the cascode: avdd
delivered 23.1 uA and dvdd took back 13.8 uA. vcs was parked through a 1 um switch and took about
300 ns to fall from 2.45 V to dvdd, so its 20 pF (to avdd) and the cells' nodes that follow it were
still discharging in the measured window (300 to 400 ns). The park switch is now 10 um wide,
and vcs reaches dvdd within 20 ns of en_hb, but the bench on 9423587 still read 9.39 uA (4.38 uA
from avdd, 5.00 uA from dvdd, against 3.20 and 3.49 uA before the cascode). The current in the
window decays (from 9.7 to 4.9 uA) because vlow is still falling through its clamp (0.45 to
0.18 V), and com follows it one threshold above, so the charge of the wider pair's junctions to
avdd and of the cascodes' Cgs and Cgd onto vcs is drawn from the supplies. With the parks of vbp,
vbleed and the cascode gates that are planned (about 2 uA more), this leaves the power-down row
short of margin.

The wake bench at fast on 0b80b9b met the wake row (0.615 us) but read 3.6398 V for device
voltage against 3.6342 V before: xpc with vbp 9 mV above avdd at 237 ns. The diode comes back
before the sink and lifts vcs from dvdd to 2.79 V in tens of ns, the cells' ncs follow through
the cascodes' Cgs, and the sources' Cgd carry it onto vbp, which floats at avdd from the release
of its pull-up until the reference returns. Held a threshold under avdd by its diode alone in
power-down (4bc8f8c), vcs only fell at wake-up, but on the 100 uA sink and with a 66 ns time
constant at the end, so the wake bench at tt failed its flatness gate (0.376 LSB over the last
20 samples). vcs is parked from dvdd again, and the 9 mV lift of vbp is left to the planned park
of vbp tens of mV under avdd.

A trial deck of the power-down bench at fast with the vlow clamp four times wider (8 um, not
part of the project) read 6.40 uA, so the window's excess is that transient, but vlow then fell
fast enough to kick sum_n 74 mV below gnd (3.7037 V on xt0.xsw_n), so the clamp was left as it is.

Figures of the cut. All come from ``signoff sim`` with the blocks as schematics and rz_core
extracted. 0b80b9b and 7a56bdf simulate the same cells in normal operation (the later commits
change only the vcs park). The sine bench ran on 4bc8f8c, whose generator had no top switch
(vcs about 10 mV lower). Its second sample's post failed on a guess file that had been
regenerated in the meantime, so that sample's power and SFDR were read from its raw file with
the post's own functions.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - tt
     - slow
     - fast
     - Commit
   * - settle error_lsb
     - 0.260
     - 0.633
     - 0.191
     - 0b80b9b
   * - settle tail_lsb (bound 0.04)
     - 0.109
     - 0.255
     - 0.103
     - 0b80b9b
   * - settle first_up_lsb, first_down_lsb
     - -0.260, 0.246
     - -0.633, 0.679
     - -0.191, 0.147
     - 0b80b9b
   * - steps function_error_lsb
     - 0.193
     - 0.426
     - 0.148
     - 0b80b9b
   * - steps max_terminal_v
     - 3.2994 V
     - 2.9695 V
     - 3.6293 V
     - 0b80b9b
   * - steps vlow_kick_mv
     - 23.4
     - 14.1
     - 31.4
     - 0b80b9b
   * - wake time_us
     - 0.615
     - 0.616
     - 0.615
     - 7a56bdf
   * - wake max_terminal_v
     - 3.3076 V
     - 3.0235 V
     - 3.6397 V (xpc, missed)
     - 7a56bdf
   * - powerdown current_ua, max_terminal_v
     -
     -
     - 9.39 uA, 3.6341 V (xpc, missed)
     - 9423587
   * - sine power_mw (samples 1, 2)
     - 32.80, 32.73
     -
     -
     - 4bc8f8c
   * - sine sfdr_dbc (samples 1, 2)
     - 57.27, 58.43
     -
     -
     - 4bc8f8c
   * - linearity inl_lsb, dnl_lsb (samples 1, 2)
     - 0.143, 0.146 and 0.085, 0.123
     -
     -
     - 7a56bdf

The crossing at ss, 2.97 V, -40 C with rppd and MIM at bcs read 0.881 LSB for error_lsb (0.97
before), 0.267 LSB for the tail and 0.978 LSB for first_down_lsb (0b80b9b). On the sine record
the period areas less the straight line through the codes reach 0.76 and 0.79 LSB on the two
samples, and the largest spur of that error is -63.7 and -66.8 dBc, so the 70 dBc goal is not
met either.

Bias nodes parked off both supplies
-----------------------------------

This bias was built and run against the other blocks as they were before the cell cascode and
the RZ drivers' rail. The combined cells keep only its reference mirror and the device-voltage
log (Cells combined, below).

At the fast corner avdd equals the device limit, so a node that rests on one supply under a
device whose other end is on the other supply fails at the first kick of a few uV. The
device-voltage log now names every device within 5 mV of the worst. Its post rerun on the wake
and power-down runs of 2ec69cf at fast (``signoff sim``, schematic blocks, rz_core extracted)
showed how many sat there: in the wake run 38 steering switches at 3.63001 V (gates on gnd in
power-down, wells on avdd), xsw_bp at 3.6342 V beside xpc, and xgd_p, xpu_bp, xpu_bl, xsw_bl,
xfd, xfb, xda_sw and xpl between 3.6300 and 3.6318 V. Each was a node held at gnd under avdd
(vlow, vdrv, gfol, gfol_top, vcas1, the steering gates), held at avdd over gnd (vbp, vbleed),
or the shifter's en_h or en_hb at gnd under a PMOS whose source was on avdd.

The bias now leaves no such node in power-down or wake-up:

- vbp and vbleed are pulled up by a PMOS of 1 um by 1 um whose channel is the park resistor
  (about 16 kohm at fast), against a sink of 0.3 to 0.8 uA on dvdd's gate, so they sit about
  13 mV under avdd at fast. They float there at wake-up until the mirrors return, and the sink
  keeps pulling them down.
- The gates of the PMOS pull-ups on avdd (vbp, vbleed, gfol) swing between dvdd and ensup, from
  two small inverters on those rails, so none of them has avdd across from a gate at gnd.
- The cascode-gate string has a switch at its gnd end, and vcas1 and vcas2 are parked at dvdd.
  The follower gate gfol and the rails vdrv, vboot and vlow are parked at dvdd too. None of
  these has a path to gnd in power-down.
- The enable shifter's low side runs from ensdn, which the ensup sink's own current lifts 10 to
  35 mV above gnd through 30 kohm, with 10 pF to take the shifter's charge at each edge.

What failed on the way, each in ``signoff sim`` at fast with schematic blocks and rz_core
extracted:

- db2bd31 (30 kohm park resistors from avdd above a PMOS switch on en_h, rails parked at dvdd
  through 2 um): the power-down run read -126 uA, because vdrv and vboot returned their charge
  into dvdd through the 2 um parks well into the 300 to 400 ns window. The wake run read
  3.6321 V across xpc: the string, closed on en_h, emptied vcas1 to gnd 0.1 us before xpc
  started, and vbp's fall then kicked it 1.7 mV below gnd. Next came the park resistors at
  3.6305 V: the node between each resistor and its switch sat on avdd and the switch's gate
  edge kicked it above. The pull-up's own channel is now the resistor, so no such node remains.
- a82575b: the power-down run read -15.3 uA. en_hb rises 0.1 to 0.2 us after entry, and vlow's
  150 pF still returned charge into dvdd through an 8 um park at 0.3 us. The wake run read
  3.6321 V across the devices on en_h, which the branches' start-up lifted above avdd through
  the branch switches, and 3.6316 V across xpc as before.
- e111045: en_h, held high only by the shifter's weak PMOS, rose 29 mV above ensup and reached
  3.638 V at wake-up as the reference's return coupled into it through the reference switch.
  In the version before, separate branch switches on en_h gave 3.632 V the same way. The
  cascodes are now the branch switches (their gate line is the reference pin, which is at gnd
  in power-down), the reference switch is 4 um again, and en_h has 0.4 pF.

Full scale with a cascoded reference mirror
-------------------------------------------

Full scale read 4.22 to 4.26 mA at tt and fell by 1.4 to 2.1% from the top to the bottom of the
supply range, because the NMOS mirror's output drain (through its switch, at vbp) followed avdd
while its diode sat near 0.9 V (hv NMOS at L = 1 um has an Early voltage near 15 V in the
tables). Each mirror branch now has a cascode at the density of a second diode stacked on the
reference diode, so the mirror's drain sits at vbn as the diode's does. The glow branch keeps a
plain mirror: glow sits 0.12 V above gnd at slow, with no room for a second device, and its
current only sets the replica's level.

The first cut put the reference switch above the stacked diodes, and the pin then rose to 8.5 V
at slow in an operating-point deck: the switch's source sat near 1.9 V, so en_h at 2.95 V could
not turn it on. The switch now sits between the two diodes, and the pin sits at 1.8 to 2.1 V.

The steps bench now prints full_scale_ma, the differential current at code 255 read at
mid-track. A copy of each load resistor in the testbench (the same rppd geometry) is held at its
load's voltage by a controlled source, and its current is the load's current at the corner,
with no source inside the macro. Reading the output voltage over a nominal 100 ohm would be off
by the 10% that the rppd sheet resistance moves at the wcs and bcs corners.

With the commit c259f8b, ``signoff sim`` (schematic blocks, rz_core extracted) reads:

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - tt
     - slow
     - fast
   * - steps: device voltage
     - 3.2994 V
     - 2.9694 V
     - 3.6293 V
   * - steps: function
     - 0.280 LSB
     - 0.499 LSB
     - 0.307 LSB
   * - steps: full_scale_ma
     - 4.0018 mA
     - 3.9188 mA
     - 4.0229 mA
   * - settle
     - 0.377 LSB
     - 0.731 LSB
     - 0.388 LSB
   * - wake: time, device voltage
     - 0.615 us, 3.3000 V
     - no operating point
     - 0.615 us, 3.6299997 V
   * - powerdown: current, device voltage
     -
     -
     - 8.10 uA, 3.6299997 V

Over the supply at tt, operating-point decks of dac_core at code 255 (made from the guesses
tool's decks, with the same load copies) read 4.0034, 4.0125 and 4.0165 mA at avdd = 2.97, 3.3
and 3.63 V, a spread of 0.33%. The steps bench at tt with ``--at vdd=2.97,3.63`` reads 3.9695 and
4.0138 mA against 4.0018 mA at 3.3 V, a spread of 1.1%, because at mid-track the load current
is still recovering from the track switch's turn-on, more slowly at the lower supply. 0.2 ns
before the end of track the same runs read 3.9968, 4.0125 and 4.0193 mA (0.56%), and at slow
3.977 mA against 3.919 mA at mid-track. The mirror meets the aim of 0.5% in the static decks;
the figure at mid-track does not, and that part belongs to the settling of the summing node and
the output, not to the reference.

At fast the worst device in the wake and power-down runs is xens_r, with xfd and xfb tied at
3.63000 V: each has one end on avdd and the other on the substrate, so it reads avdd itself.
The next device is xda at 3.6261 to 3.6292 V. The power-down current is 3.69 uA from avdd and
4.42 uA from dvdd; vbp and vbleed are still rising towards their park in the window, 0.14 V
under avdd at 400 ns. The same two benches at fast with reltol = 1e-4 (a copy of the
configuration under build/) read 0.6152 us and 3.6299997 V (wake), and 8.33 uA and
3.6299997 V (power-down), with the same worst devices.

The steps runs at tt and fast above started from guesses generated for the cells of a82575b,
with the nodes that c259f8b removed left out; neither fell back to a transient operating point.
The steps run at slow on the same guesses did, left the latches metastable and read -3.92 mA, so
the guesses were regenerated for c259f8b and every later run started from them.

The wake run at slow finds no operating point: gmin and source stepping fail, and the transient
operating point stops with the time step too small (singular matrix at an rppd of the cascode
string). Operating-point decks copied from that run (not in the project) converge by dynamic gmin
stepping once vdrv, vboot and vlow are parked at gnd, and fail with any of them at dvdd; the
parks of vcas1, vcas2 and gfol at dvdd are not the cause. With vdrv at dvdd the drivers' logic
runs at 1.08 V, close to the hv threshold at ss and -40 C, and with vlow at dvdd the replica
chain's middle node floats above a forward-biased junction. 27 node guesses for the bias alone,
or 328 for every node of the drivers' logic at 0 or dvdd, did not help. This is open: the row
device_voltage_wake and the row wake at slow cannot run on c259f8b.

Cells combined
--------------

The bootstrap plate, the cell cascode and the bias parks were built side by side, each against
the other blocks as they were, and the combination showed faults that none of them had alone.
Every figure below is from ``signoff sim`` on the combined cells (schematic blocks, rz_core
extracted), nominal unless a mismatch sample is named.

Parked bias left out. With the parked bias of the section above, the cell cascode and the RZ
drivers' rail together, the operating point at slow settled with the enable shifter half on
(en_h 0.42 to 0.87 V, en_hb near 1.0 V, ensdn lifted 0.17 to 0.25 V by the shifter's own current
through its 30 kohm), so vboot and vdrv_rz sat near 0.5 V and the steps and settle runs at slow
failed their operating point, from generated guesses and without them. The same bias alone gave
that state at tt instead when its guesses were solved afresh. With the low side back on gnd, the
operating-point decks at slow failed their first attempts as well, and that trial was stopped. We kept the earlier bias, with its rails clamped to gnd in
power-down, so the device-voltage rows at fast stay open (signoff/pending).

Cascoded reference mirror kept. The mirror of the parked bias was carried over on its own: a
second diode (xref_c) on the reference diode, with the pin as the gate line of a cascode under
each branch's series switch, and the switch between the two diodes. Full scale then read 3.935,
3.946 and 3.931 mA at tt, slow and fast, 1.6% low at every corner, so xmn_bp is 1.7% wider.

Phase gates with short gaps left out. The NAND clock_gen with the short gaps met track and reset
at tt and fast (2.264 and 2.288 ns), but the track driver's turn-on then fell inside the end of
reset, and the end-of-reset residue rose to 0.58, 0.86 and 0.37 LSB at tt, slow and fast. On the
64-sample sine at tt it left mismatch sample 2 at 56.69 dBc from the period areas against the
model's 60.03 dBc, so model_agreement read 3.35 dB against its 3 dB limit, and the analog error
of that sample had its largest spur at 61.3 dBc. The sine bench, both samples, per clock_gen
(all with the RZ drivers' rail):

============================================= ============== =============== ==============
clock_gen and rz_core                          sfdr_gap_db    error_sfdr_dbc  sfdr_dbc
============================================= ============== =============== ==============
NAND gates, new bootstrap plate                0.56, 3.35     67.1, 61.3      58.9, 56.7
two-inverter gaps (a290559), new plate         0.13, 1.30     64.4, 69.5      59.4, 58.4
as before the change, new plate                1.97, 0.01     66.4, 69.6      58.7, 60.4
as before the change, plate joined late        2.01, 2.13     66.9, 66.4      58.6, 58.3
============================================= ============== =============== ==============

The cells keep the two-inverter clock_gen of a290559, whose track is still short of 2.25 ns.

Rail capacitors tried for the tail. With the RZ drivers on their own rail the tail at slow fell
to 0.018 LSB, and what is left at fast comes from two places. On the side that turns off, vdrv
falls 160 mV on a full-scale step and the off steering switches, whose gates sit on vdrv, leak
for several samples. On the side that turns on, vlow's kick reaches each cascode's source
through com and through vcs. Trial cells, settle at fast: vdrv at 150 pF and vcs at 60 pF took
the tail from 0.101 to 0.067 LSB, vdrv at 300 pF to 0.058 LSB, and vlow at 300 pF on top to
0.041 LSB. The larger capacitors took the power-down current at fast to 12.7 and 14.1 uA, because
their rails discharge through the clamps after power-down entry and kick sum_n 84 mV below gnd
on the way (device voltage 3.714 V). They were not kept, and the tail row stays open.

Wake bench operating point. With the new cells the wake bench at slow, which starts in
power-down, failed its operating point in every fallback. Literal guesses of the power-down
state in the deck (rails at gnd, the enable shifter's high side down, vbp and vbleed at avdd,
vcs at dvdd) let dynamic gmin stepping converge. The same guesses written as expressions of vdd
did not help.

Crossings on the combined cells. ``make crossings`` on 815065d gave no settle figure at ss,
2.97 V, 85 C: the last three samples of a hold spread over 0.052 LSB, past the settle bench's
flatness gate, so the output had not settled within the hold. The rz_ron bench, which still
drives the switch's gate from ideal sources, stopped with a time step too small at ss, 2.97 V,
-40 C with bcs passives. Both cases are open (Crossings of the ranges).

Model block run at slow. In the clean-clone CI run of 77c62ec the model's cells deck (operating
point and .noise of dac_core at code 0, on Sparse because KLU breaks .noise) found no operating
point at slow for mismatch sample 1: dynamic and true gmin stepping and source stepping failed,
and the transient operating point ran past the bench's 10 minutes. The same deck on KLU converged
by true gmin stepping. The block run now solves the operating point on KLU and starts a separate
Sparse noise run from that solution. On KLU, sample 3 at slow found no operating point, which
Sparse had found, so the Sparse deck of before is run where the KLU one fails.

Track time with RC gaps on both sides
-------------------------------------

Each gap between the phases was two inverters and a NOR in clock_gen. In the steps runs of
``signoff sim`` on 815065d, whose cells 94f84b2 keeps (schematic blocks, rz_core extracted),
they gave 112 ps at fast and 258 ps at slow between the NOR outputs, and the RZ drivers add their
own difference of turn-on and turn-off (-3 ps at fast, +44 ps at slow to the threshold), so the
gates' gap at threshold is about 0.1 ns at fast and 0.32 ns at slow. With the gate edges on top
the two gaps take 0.76 ns of the 5 ns period at slow, and the phases stop at 2.09 and 2.10 ns.
A gap set by gate delays more than doubles from fast to slow (the delay table's lv inverter goes from
51 to 105 ps), while an RC does not.

The third attempt replaced both inverter pairs with a 3 kohm rppd (0.5 um by 5.5 um) into the
other NOR's input, made both NORs 6 um PMOS stacks of two, and moved hold into the track end
path (clk_late = clk_g or hold), so the track NOR has two inputs. ``signoff sim`` of the steps
bench on trial cells (94f84b2 with that clock_gen, guesses regenerated, not committed; schematic
blocks, rz_core extracted) read:

================== ========= ========= =========
Figure             tt        slow      fast
================== ========= ========= =========
track_phase_ns     2.271     2.227     2.308
reset_phase_ns     2.252     2.218     2.278
nonoverlap_ps      78        119       30
latch_margin_ps    276       70        322
residue_lsb        0.780     1.159     0.435
vgs_spread_mv      58.8      68.3      52.5
================== ========= ========= =========

Track time was met at tt and fast and missed at slow by 32 ps, and the end-of-reset residue
failed the function row at slow. The cause is the one that stopped the NAND gates (Phase gates
with short gaps left out, above). xlink's gate edge couples into its source node. In the slow
run both outputs and y dip by 35 mV as the reset driver's on falls, about 0.4 ns before the reset
turns off, and rise by 30 mV as the track driver's on rises, 0.46 ns before its gate reaches
threshold. With the shorter gap that bump lands on the
residue read, 100 ps before the reset turns off, and 2 to 5 mV of it is differential and depends
on the code. The clock_gen of 94f84b2 was kept. What is left is in the track driver: its link
must stop kicking the output in the last half nanosecond of reset (a dummy on off that takes
back the link's charge, for example, which is not built), and only then can the gap at clk fall
shrink. Track time stays open after three recorded attempts.

Power-down parks on the combined cells
--------------------------------------

On the combined cells (94f84b2) ``signoff sim`` of the power-down bench at fast (schematic blocks,
rz_core extracted) read 9.40 uA and 3.6366 V. The device-voltage log, read down to 3.6300 V, named six nodes that rest on one supply
under a device whose other terminal sits on the other:

- sum_n, 6.6 mV below gnd at 190 ns under every steering switch and xbl_n (3.6366 V). With vcas1
  on gnd the first cascode drained it, and the steering gates' fall with vdrv kicked it below.
- vcas1, 4.2 mV below gnd under xpc (3.6342 V).
- gfol and gfol_top, 2.1 mV below gnd under the followers and xgd_p (3.6321 V), kicked by the
  rails' fall through the followers' Cgs.
- vbleed, 0.7 mV above avdd at 212 ns under xsw_bl and xpu_bl (3.6307 V), when sum_n jumped back
  up through the bleeders' Cgd.
- en_hb, 0.9 mV below gnd at 38 ns under xda_sw and xcsg_sw (3.6304 V).
- en_h, 0.35 mV below gnd at 139 ns under xpu_bp (3.6303 V).

The wake bench at fast read 0.615 us and 3.6401 V. vbp floats at avdd from the pull-up's release
until the mirror starts and rose 10 mV above it by 238 ns as vcs and the rails came up.

The bias of 95f2b37 parks each of these nodes:

- sum_p and sum_n sit at dvdd in power-down, through 20 um switches on en_hb. The first cascode
  is off above them, because the cascode-gate string opens at its gnd end on the reference pin
  and vcas1 and vcas2 are parked at dvdd as well (the string of c259f8b).
- gfol is tied to vdrv, vboot and vdrv_rz in power-down and falls with them. xgd_n2 lets go with
  en_h.
- xda_sw, xcsg_sw and xgd_p take their gate from park_off, and the pull-ups of vbp and vbleed and
  their branch switches from park_on. Both inverters swing between dvdd and ensup. xda_sw and
  xcsg_sw are twice as wide, which leaves ntop 7 mV and csgtop 10 mV nearer avdd at slow than
  before (operating-point decks at code 0).

``signoff sim`` on 95f2b37 (schematic blocks, rz_core extracted) reads:

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - tt
     - slow
     - fast
   * - powerdown: current, device voltage
     -
     -
     - 9.75 uA, 3.6299998 V
   * - wake: time, device voltage
     - 0.616 us, 3.3551 V
     - no operating point
     - 0.615 us, 3.6653 V
   * - steps: function
     - 0.313 LSB
     - 0.451 LSB
     - 0.168 LSB
   * - steps: device voltage
     - 3.2995 V
     - 2.9695 V
     - 3.6293 V
   * - steps: full_scale_ma
     - 3.9925 mA
     - 3.9963 mA
     - 3.9897 mA
   * - steps: vgs_spread_mv
     - 62.2
     - 65.1
     - 53.9
   * - steps: track_time_ns
     - 2.191
     - 2.087
     - 2.240
   * - settle: error, tail
     - 0.116, 0.049 LSB
     - 0.157, 0.011 LSB
     - 0.169, 0.088 LSB

The power-down row is met, with little margin on the current: with reltol = 1e-4 (a copy of the
configuration under build/) the same bench reads 9.98 uA and 3.6299998 V. The worst device is
xsw_bl with vbleed on avdd. The steps and settle runs started from the regenerated guesses with
no stepping. The bias is not fit to keep,
though, for two reasons:

- The wake bench at slow finds no operating point. Dynamic and true gmin stepping, source
  stepping and the transient operating point all fail, with singular-matrix warnings at the
  cascode string's rppd. Literal guesses for the new nodes in the wake deck did not help. At tt
  and fast the bench reached its first point only through the transient operating point, where
  94f84b2 converged by dynamic gmin stepping, so the wake figures in the table start from that
  point.
- The wake bench at fast reads 3.6653 V. en_h rises 35 mV above avdd at 190 ns, because the
  branch switches of vbp and vbleed no longer load it. vbp rises 22 mV above avdd at 234 ns. The
  steering gates, on rails clamped to gnd, fall 3 mV below gnd at 58 ns. At tt the wake figure
  reads 3.3551 V (en_h again), against 3.3076 V on 7a56bdf.

The trial biases on the way were not committed. Each was run by ``signoff sim`` at fast.

- Pull-ups of 1 um and sinks of 1 by 30 um on dvdd's gate (as c259f8b) on vbp and vbleed: 3.6300 V
  but 11.96 uA. The pull-ups need 0.2 us to bring vbp up once en_hb has risen, so vbp was still
  0.14 V under avdd in the window and their current fell inside it.
- Pull-ups of 4 um and no sinks in power-down, with 2 um summing-node parks and a sink on vbp and
  vbleed from the rise of en_h until the pin rises: 9.93 uA and 3.63004 V. sum_n crept 20 mV above
  dvdd on its 2 um park, and vbleed followed it 40 uV above avdd at 251 ns. The wake bench read
  3.6560 V, en_h 26 mV above avdd.
- No pull-ups, vbp and vbleed held by their diodes alone, and the rail clamps ending on a diode
  instead of gnd: 42.5 uA. vbp was still 0.5 V under avdd at 400 ns and the cells ran into the
  summing-node parks, and the rails still sat at 1.1 to 1.6 V between 300 and 400 ns. The wake
  bench found no operating point at fast.
- gfol tied to vdrv alone: 14.68 uA. vdrv_rz falls well ahead of vdrv, and xfr drew up to 0.3 mA
  from avdd at 250 ns with gfol 0.7 V above vdrv_rz.
- No summing-node parks, no park_on, and gfol tied to vdrv_rz beside its switches to gnd: 7.87 uA
  and 3.6307 V. The floating sum_n rose by 0.5 V after 190 ns and took vbleed 0.6 mV above avdd,
  en_h fell 0.35 mV below gnd under xpu_bp, and gfol fell 0.2 mV below gnd once vdrv_rz had
  reached it. The wake bench at slow found no operating point here as well.
- The same with park_off at the former widths: the wake bench at slow converged by dynamic gmin
  stepping and read 0.616 us, but 3.3829 V. At wake-up the summing nodes rest near gnd under the
  parked first cascode, and the string's return at 286 ns took vcas1 down 0.9 V and sum_p 0.41 V
  below gnd with it, so the vcas park needs the summing-node parks. The power-down bench at fast
  read 7.79 uA and 3.6307 V (vbleed and en_h as above), and the guesses tool found no operating
  point of the running core at slow for code 0.

Sinks on both vbp and vbleed (0.5 to 1 um by 15 to 80 um on dvdd's gate) also broke the operating
point of the running core at slow, at one or more of the three codes, while a sink on vbp alone
converged. In operating-point decks of the wake bench's first point at slow (the bench's deck
with ``op`` for ``tran``), each piece was added to the bias of 94f84b2 on its own. The string
park alone, and with a single tie from gfol to vdrv_rz, converged by dynamic gmin stepping as
before. The summing-node parks or the park_on gates added to the string park, or the three gfol
ties alone, made it fail. These decks are only a guide, because a bias that converged there by
source stepping failed in the bench's transient.

The bias of 95f2b37 is therefore not merged, and both rows stay open. What is left is the
operating point of the power-down state at slow, from which the wake bench starts: every park
that held a node off gnd in power-down has so far put that point out of reach of gmin stepping.


Model from the output stage's own transients
--------------------------------------------

The model gave 67.26, 67.28 and 66.88 dBc at tt, slow and fast on the 4096-sample record, where
the ideal codes give 67.40 dBc, so the sfdr row read the quantisation and not the circuit. We
compared it with the transistors on the 64-sample sine of the CI run of b1e73df (tt, mismatch
samples 1 and 2, rz_core extracted), reading each record's period areas against its codes:

- The transistors' analog error was 0.083 and 0.103 LSB rms. The static part of it (the cell
  currents of the model's own .op, same seed) was 0.036 and 0.035 LSB, and correlated with the
  whole by only 0.27 and 0.11. The rest is the output stage's dynamics.
- The old model's analog error (0.078 and 0.143 LSB rms) was the static weights and its noise
  draw. It correlated with the transistors' by 0.05 and 0.42.
- Its step residual was one slope per volt of step on each side. In a coherent sine that is a
  first difference of the signal, which lands on the fundamental and makes no spur.
- Its error areas were C_out (R + Ron) v, with Ron from two typed transistor copies of their own
  mismatch draw and ideal gate sources, so the track and reset areas cancelled by construction.

The model now takes its error areas from the transistors.

- Ron. rz_core's track and reset devices are found in the netlist that the run simulates (its
  cells.spice, where rz_core is extracted): every device whose gate is gtp, gtn, grp or grn and
  whose channel joins out with x or y, in either order. The extracted core has eight 10 um
  fingers per switch. The stage transient saves each finger's gds, and Ron is 1 / sum(gds) over
  the middle half of the phase. The typed copy stays only for the 4kTR check by .noise, because
  that needs a switch held on at an operating point, which the clocked core never has.
- Track and reset error areas. A dac_core transient (the "stage" run) holds codes 0, 16, ...,
  240 and 255 for three samples each, with the gates driven by their own bootstrap drivers. On
  the middle sample of each, E_track(v) = v T_track less the area of out over the track window,
  and E_reset(v) is the area over the rest of the period, each side against its level v from
  the cells' .op currents. The area of a sample is v T_track - E_track(v) + E_reset(v) + E_x, and
  without reset E_reset is left out.
- Code residual E_x. A second transient (the "codes" run) steps through 48 pseudo-random codes
  (seed 2024). On each side, the residual of a sample is its area less the clean area of its
  level. The candidates are the step in and out, its size, the step times the level, the step
  before, the toggled cells' current in and out (R times the sum of the toggled cells' currents,
  whatever their direction), those two times the level, and the cells toggled one sample back.
  A least-squares fit drops the least resolved candidate until every kept one stands above
  three standard errors. The run's log prints the kept terms, their values and errors, the
  dropped ones, and the residual spread before and after the fit, and the tables of Ron and
  error areas at every level.

Both transients run side by side, one ngspice thread each, after the cell .op and .noise. C_out
is no longer fitted. It enters no area, and the track error area holds more than
C_out (R + Ron) v (the summing node's dip as out joins it), so a fit to it gave 0.94 to
1.02 pF against 0.47 to 0.52 pF from the reset areas of the old model. c_out_pf is no longer
printed.

Three things in the first runs changed the fit (model bench, tt, mismatch samples 1 and 2).

- One fit for both sides. Fitted on each side alone, the two sides kept different terms within
  their own spread (p: step_in, step_out and step_level; n: step_in, step_level and
  toggled_in_level at sample 1). The difference alone made even harmonics (bins 894 and 1788 of
  the 4096-sample record) and gave error_sfdr_dbc of 58.4 dBc at sample 1, and 59.2 dBc on the
  64-sample sine where the transistors give 68.0 dBc. The two sides are the same cells, so they
  now share one set of coefficients, fitted over the rows of both. Separate asymmetric
  candidates (each term with opposite signs on the two sides) were tried on the same rows, and
  none stood above three standard errors but step_back at 3.3 at sample 1.
- Start-up. The area of each sample after the operating point still halves its distance from the
  settled one from sample to sample (11, 5 and 2 V ps on p at tt), which had reached the code 0
  entry of both sides' tables and the first rows of the fit. Both runs now begin with five
  samples at code 0.
- A further candidate, the cells toggled one sample back times the level, was not resolved and
  was left out.

The model is that of commit 11191ca, on the cells of b1e73df. Model bench, ``signoff sim ...
model --samples 2 -j 1`` at each corner, schematic blocks with rz_core extracted, 4096-sample
record:

======================== ====== ====== ====== ====== ====== ======
Figure                   tt 1   tt 2   slow 1 slow 2 fast 1 fast 2
======================== ====== ====== ====== ====== ====== ======
sfdr_dbc                 66.53  67.42  64.11  63.14  67.26  67.40
sfdr_no_reset_dbc        64.05  67.40  58.07  60.98  67.26  67.39
error_sfdr_dbc           65.44  70.58  64.82  63.91  73.26  76.79
error_sfdr_no_reset_dbc  63.15  68.90  57.58  60.38  68.59  72.75
ron_track_ohm            26.02  26.09  28.72  28.81  25.38  25.45
ron_reset_ohm            25.01  25.20  26.25  26.44  24.78  24.97
run time (s), about      246    296    295    245    243    172
======================== ====== ====== ====== ====== ====== ======

The run times were taken with about eight other ngspice runs on the eight cores. The reset now
buys 1.7 to 7.2 dB of analog-error SFDR. At fast both samples sit at the quantisation
(67.3 and 67.4 dBc) with the analog error 6 and 9 dB below it. The kept terms differ from
sample to sample and corner to corner. step_in and step_level are kept in every run and
step_out in five of the six, and each of toggled_in_level, toggled_out_level, step_back,
step_size, toggled_in, toggled_out and toggled_back in one to three of them.

Against the transistors, on the 64-sample sine of the CI run of b1e73df (its sine post with
``--model`` run again on copies of those folders, so the block runs are those of 11191ca):

============================== ========= =========
Figure                         sample 1  sample 2
============================== ========= =========
error_sfdr_dbc (transistors)   68.01     66.94
model_error_sfdr_dbc           65.99     71.12
error_sfdr_gap_db              2.01      4.18
sfdr_dbc (transistors)         59.78     59.84
model_sfdr_dbc                 58.12     59.52
sfdr_gap_db                    1.66      0.32
============================== ========= =========

model_error_sfdr_dbc has no noise draw, because the transistor transient has none. The gap is
met at sample 1 and not at sample 2, and at sample 1 it is met by a different harmonic. The
analog error's harmonics on the 64-sample record, in dBc:

============== ====== ====== ====== ======
Record         H2     H3     H4     H5
============== ====== ====== ====== ======
transistors 1  -68.0  -77.3  -75.6  -69.5
model 1        -84.2  -66.0  -87.6  -80.4
transistors 2  -67.8  -79.2  -69.7  -66.9
model 2        -91.8  -75.8  -71.1  -74.5
============== ====== ====== ====== ======

The transistors show H2 near -68 dBc in both samples, and the model, whose residual is the same
on both sides, carries none of it. No subset of the candidates moved sample 2 from 71.1 dBc, so
what sets it is not in the candidates. On a 512-sample record (205 cycles) the model's H3 is
-65.4 dBc at sample 1 and -80.7 dBc at sample 2.

The random codes also move further from the clean levels than the sine does: their analog error
is 0.28 LSB rms at tt sample 1, against 0.08 LSB on the sine. Over the rows of both sides the
fit leaves 1.0 and 0.75 V ps rms of residual areas of 2.5 and 2.6 V ps rms (samples 1 and 2,
where 1 LSB on one side is 3.6 V ps).

The b3 weight slip (b3 built with 7 units) still fails the sfdr row. With the fault's patch on a
copy of the tree, the model bench at tt sample 1 (the header and netlist of the run above) reads
sfdr_dbc 54.17 dBc and error_sfdr_dbc 54.57 dBc, against 55 dBc.

Flat references for settle and wake, and rz_ron from its own driver
-------------------------------------------------------------------

The settle bench read each hold against the mean of its own last three tracks, and the nine-track
holds of its code file were too short for that. After a full-scale step up the error rises past
zero to an overshoot of 0.026 LSB at tt and 0.036 LSB at fast near the seventh track, falls
through zero after about 16 tracks, undershoots by 0.004 LSB (tt) and 0.008 LSB (fast), and is
flat only after about 30 tracks. The nine-track hold ended on the overshoot, so the old level sat
0.022 LSB (tt) and 0.033 LSB (fast) over the flat one, and the tail figure carried that offset.
At slow there is no overshoot, but the zero-scale hold still crept by 0.012 LSB over its last
five tracks.

The deck now runs on past the code file in the same transient, so no second operating point is
needed. A PWL source added to every pin's bridge output holds zero scale to clock edge 36 and full
scale from edge 37 to edge 71. The post takes each level as the mean of the last five tracks of
the 24-track zero-scale hold and of the 35-track full-scale hold, and fails when those five spread
over more than 0.03 LSB or their mean moved by more than 0.01 LSB from the five before. It prints
the larger move as reference_drift_lsb.

Each code reaches the pins 0.3 ns after its clk edge, which falls 0.4 ns before mid-track of the
track of the previous code (tracks run from 4.6 to 6.8 ns after their launching edge). The last
sample of a hold therefore moves towards the next code, by 0.006 to 0.010 LSB at slow. The post
leaves out the zero-scale hold's last track, which comes before the step up. This feedthrough is
part of every sample of the steps and sine benches, and we have not measured its share there.

``signoff sim`` of the settle bench (schematic blocks, rz_core extracted), in the run folders
build/runs/settle_slow and settle_fast, and crossings_settle/spec/settle/tt for tt (the
crossings' tt is the locked tt):

================== ================ ================ ================
Figure             tt               slow             fast
================== ================ ================ ================
error_lsb          0.092 (0.114)    0.183 (0.172)    0.137 (0.170)
tail_lsb           0.028 (0.048)    0.030 (0.012)    0.055 (0.087)
reference drift    0.0016           0.0020           0.0028
time points        11067 (3328)     9973 (2999)      11921 (3592)
================== ================ ================ ================

The figures in parentheses are the CI run of b1e73df with the old reference. The settle row stays
met. The tail row is now met at tt and slow and missed at fast, where the second sample after
the step up reads 0.055 LSB under the flat full-scale level. At ss, 2.97 V and 85 C the bench
now gives a figure, and it misses the settle row (Crossings of the ranges). At slow the honest reference raises
the tail from 0.012 to 0.030 LSB. The deck runs 72 clock periods instead of 21, so a run costs
about 3.3 times the time points, and took 334 s at slow and at fast on the shared machine here
(the old deck took about 90 s in CI).

The wake bench read its settled level from the last 20 tracks of a 752 ns run, inside the 1 us
window that its figure is judged in. The run now ends at 1115 ns, and the level is the mean of
the 21 tracks later than release plus 1 us, which must spread over at most 0.1 LSB. At slow the
old level sat 0.026 LSB under the new one. The figures do not move: 0.616 us at tt
(build/runs/wake_tt), 0.616 us at slow (wake_slow) and 0.615 us at fast (wake_fast), with device
voltages of 3.3081, 3.0234 and 3.6401 V. The run has about twice the time points (20655 against
10558 at tt) and took 517 to 568 s here, against about 250 s in CI.

The rz_ron bench drove the switch gates through ideal vdrv and vboot at 0.9 V under avdd. It now
holds the bias cell as well, and the track switch runs from its own bootstrap driver with vdrv_rz
and vboot from the cell's followers, wired as in dac_core. The followers sit 1.02 V (tt), 1.08 to 1.09 V
(slow) and 0.96 to 0.97 V (fast) under avdd, so the gate is lower than with the estimate at every
corner:

================== ================ ================ ================
Figure             tt               slow             fast
================== ================ ================ ================
ron_ohm            26.27 (24.7)     27.95 (24.1)     25.84 (25.3)
gate_v             2.426 V          2.100 V          2.739 V
vdrv_rz_v          2.279 V          1.887 V          2.663 V
vboot_v            2.277 V          1.879 V          2.671 V
================== ================ ================ ================

These come from ``signoff sim`` of signoff/rz_core.toml (rz_core extracted, bias from its
schematic), run folders build/runs/rz_ron_tt, rz_ron_slow and rz_ron_fast. The figures in
parentheses are the ideal-source bench. At the crossings (Crossings of the ranges) the bench now
runs at ss with bcs passives, where it had stopped on a time step too small, and reads 43.2 ohm at
ss, 2.97 V and 85 C, past the 40 ohm bound of the block's own row. There the followers sit 1.01 to
1.03 V under avdd and the gate reaches only 2.13 V.

Second harmonic of the analog error, model against transistors
--------------------------------------------------------------

On the 64-sample sine the transistors' analog error has its second harmonic near -68 dBc at tt,
mismatch samples 1 and 2, and the model has almost none of it (section above), so the
error_sfdr_gap row is met at sample 1 only by another harmonic and missed at sample 2. We read
the harmonic on each output to find what the model lacks.

The sine post now also prints the second harmonic of the analog error of the difference
(error_h2_dbc) and of each output (error_h2_p_dbc, error_h2_n_dbc), all against the
differential fundamental. An output's analog error is its area over each period, in the windows
of the differential areas, less its straight line through the codes. With ``--model`` it prints
the same three for the model (model_error_h2_dbc and so on), without the noise draw. The figures
below are from the sine bench of the CI run of b1e73df (tt, rz_core extracted), with the post
run again with ``--model`` on copies of those folders, so the model is that of 11191ca:

============================== ========= =========
Figure (dBc)                   sample 1  sample 2
============================== ========= =========
error_h2_dbc (transistors)     -68.01    -67.84
error_h2_p_dbc                 -61.05    -61.86
error_h2_n_dbc                 -66.21    -65.41
model_error_h2_dbc             -84.23    -91.75
model_error_h2_p_dbc           -66.41    -66.84
model_error_h2_n_dbc           -67.60    -66.67
============================== ========= =========

What we found:

- The second harmonic is mostly common mode. Each output carries -61 to -66 dBc of it, and the
  two outputs' phasors lie within 2 degrees of each other at sample 1 and 27 degrees at
  sample 2. The difference keeps what outp has beyond outn, 1.8 and 1.5 times in
  amplitude. The model gives both outputs the same harmonic, within 1.2 dB and 3 degrees, so
  its difference keeps none.
- Only a difference between the two halves makes an even harmonic in the difference. A mechanism
  that acts alike on both halves does to outn at code 255 - c what it does to outp at code c, so
  its part of the difference is odd in the code. That holds for a dependence on the other
  output's level, for a longer code history, for a term in the cells toggling in one direction,
  for bias rails that move with the code and for a track window that moves with the code. With
  a coefficient shared by both sides, none of them can give the model the harmonic. The model's
  halves differ in R, bleed, cell currents and their E_track and E_reset curves, which alone
  give -84.8 and -91.4 dBc. Its step residual is shared.
- The halves differ without mismatch too. The sample-1 sine deck run at tt without mismatch (the
  corner libraries' sections without _mismatch) gives error_h2_dbc of -71.6 dBc with rz_core
  extracted and -76.7 dBc with its schematic. The schematic is not an exact mirror (for one,
  the level shifter of current_cell takes q on one branch and qb, one inverter earlier, on the
  other), and the extracted core adds its layout's differences, for example 13.6 fF from grp
  to gnd against 8.3 fF on grn, and 7.8 fF from grn to phi_r against 3.3 fF on grp. Mismatch
  then brings it to -68 dBc. We did not separate these causes further.
- The block runs carry it. The model's own transient (the codes run's deck with the sample-1
  header and cells) through the 67 sine codes, after its five start-up samples, gives an analog
  error whose second harmonic is -68.3 dBc, against -68.0 dBc from the sine bench. Its common
  mode differs (outp -65.4, outn -75.9 dBc), and so do its code sources (PWL) and its start-up.
  It is the fit that loses the harmonic, not the transients.
- The fit cannot resolve it. On the sine, the halves' residuals would need step_level
  coefficients 8.4 and 10.8 ps/V apart (the shared fit keeps 44.6 and 18.0 ps/V). At sample 1
  that candidate's harmonic has the transistors' phase within 1 degree, against 18 degrees or
  more for the others, and at sample 2 it and toggled_out are both about 30 degrees off.
  toggled_in or toggled_out alone would need 2.0 to 2.5 ps. We added each candidate with
  opposite signs on the two halves to the shared fit of the codes run:

======================== ================= ============= ============= ============= =============
Halves' difference in    sine needs (1, 2) 48 codes, 1   48 codes, 2   192 codes, 1  192 codes, 2
======================== ================= ============= ============= ============= =============
step_level (ps/V)        8.4, 10.8         -5.0 +- 4.2   4.1 +- 3.3    1.2 +- 1.9    0.5 +- 1.6
toggled_in (ps)          2.0, 2.5          0.3 +- 1.2    0.3 +- 0.9    1.0 +- 0.5    -0.2 +- 0.4
toggled_out (ps)         2.0, 2.5          0.1 +- 1.2    0.0 +- 0.9    0.7 +- 0.5    -0.4 +- 0.4
toggled_in_level (ps/V)  7.8, 10.0         0.3 +- 4.0    1.7 +- 3.2    4.0 +- 1.8    -1.4 +- 1.5
======================== ================= ============= ============= ============= =============

The 192 codes are the codes run's 48 and 144 more (seed 2025) from a second transient with the
same header, three times the codes run's length. Of the ten candidates only step_back stood
above three standard errors (3.3 on the 48 codes at sample 1, and 3.4 with the other sign on
the 192 codes at sample 2), and step_back is linear, so it adds nothing to an even harmonic.
The other differences stayed below 2.3 standard errors, and step_level's lies 3.8 and 6.4
standard errors short of what the sine needs.

Per-cell toggle terms (each cell turning toward and away from the side, 38 columns) were fitted
to what the shared fit leaves on each side's 47 rows, so with 9 rows to spare. Of their 152
coefficients 5 stood above three standard errors, all on outn at sample 2.

So what sets the second harmonic is a difference between the halves in the code-dependent part
of the areas, and not a term that the pseudo-random run can resolve, even with four times its
codes. No candidate was added and the model is unchanged, so its figures in the section above
stand, and error_sfdr_gap_db stays at 2.01 and 4.18 dB. The two posts with ``--model`` took 198
and 194 s, block runs included, with other runs on the cores. We did not try a fit on codes of
another kind, such as a sine of another frequency.

Without mismatch the sine's analog-error SFDR is 68.5 dBc with rz_core extracted and 69.7 dBc
with its schematic, so the error_sfdr row is not met by the nominal circuit either.

Model against the long sine record
----------------------------------

``make sine-long`` runs the whole circuit (schematic blocks, rz_core extracted) on a 512-sample
sine of 205 cycles, and the model on the same codes at the same corner and seed. The transistor
runs are those of 62625f1 (tt) and c73085c (slow), the model runs those of fbfe361. The model's
SFDR is within 1 dB of the transistors' in all five runs (tt with no mismatch and samples 1 and
2, slow with no mismatch and sample 1). Its analog-error SFDR is within 3 dB in four of them and
4.8 dB pessimistic at slow with no mismatch (61.0 against 65.8 dBc).

There the model's largest spur is the fifth harmonic at -61.0 dBc, where the transistors have
-72.2 dBc, and its third is -64.5 dBc against -66.7 dBc. At tt sample 1 the model's third is
-65.3 dBc against -79.9 dBc, while the transistors' largest is the fifth (-67.3 dBc). The odd
harmonics of the model come from its step residual. The residual is fitted on pseudo-random
codes whose steps, and whose analog error, are several times those of the sine, and its kept
terms differ from run to run, so their extrapolation to the sine's small steps is loose by
several dB. The transistors show no such spread. What the model lacks is a residual that holds
from the random steps down to the sine's, for example one fitted on a record of sine-like steps
or with the level dependence of each term resolved. It was not built, and the row that would hold
the model to the 64-sample analog error (error_sfdr_gap) stays out of the configuration and in
signoff/pending.

Sign-off runs after the model and reference changes
---------------------------------------------------

The first clean-clone CI run with the new model and references (8c62603) ended in SIGNOFF FAIL
for both configurations. Both causes were in the project's own files.

- The sequencer script had been made to exit non-zero when the testbench reports a failure, so
  that ``make test`` fails with it. The sign-off runs the same script as the sequencer bench, so
  under the planted clock-gate fault the bench gave no value instead of a failed row, and the
  fault was not counted as caught. The sign-off now calls the script with ``--figures``, which
  exits 0 once both figures are printed, and ``make test`` keeps the strict exit
  (tests/test_run_sequencer.py covers both).
- rz_ron had taken the bias cell as a library cell of signoff/rz_core.toml with no layout, so the
  track_ron row held only on a schematic and the analog configuration failed its spec check.
  ``signoff sim`` had printed the row as met, which hid this. The bench now includes the bias
  schematic itself as a fixture, and the configuration holds the drawn core alone. The next CI
  run (6a021fe) passed rz_core.toml with the same 26.3, 27.9 and 25.8 ohm.

Two more failures of this change did not reach CI:

- ``make bench-tt`` with ``--samples 1`` stopped at once, because ``signoff sim`` takes 0 or at
  least 2 samples. It now takes 2.
- The long sine deck at slow first stopped 0.13 ns before the last period area ended, and then
  ran long enough for a track after the last code. Its stop time now lies between (datasheet,
  Long sine record).

Track start after a settled summing node
----------------------------------------

At ss, 2.97 V and 85 C, a crossing of the stated ranges, the output's third harmonic stood at
-45 dBc. The project's sign-off had not seen it: the sfdr row is judged on the model at tt, slow
and fast, the transistor sine ran only at tt, and the sine post read SFDR from period areas whose
windows start at each track, which drops where in the period the charge arrives.

The spectrum of the continuous output is now measured (measure/spectrum.py): each period is
averaged in 100 parts, the SFDR runs to Nyquist, and the analog error is what remains after a
fitted linear pulse response to the codes (the next and the current code) is taken out. The sine
benches run 24 start-up periods of their own record first, so the record is a steady periodic
run. The crossings configuration runs the sine at the four crossings and at the locked tt, slow
and fast corners, with the row output_sfdr (the analog error's SFDR at least 55 dBc), and CI
holds the same row at tt on two mismatch samples.

The cause, read from a trial deck (the sine bench with 89 codes and the cells' inner nodes
saved, schematic blocks with rz_core extracted, nominal, not kept): at ss, 2.97 V, 85 C the latches opened 2.29 ns after the clk edge,
the path from phi_l to the steering gates took another 1.9 to 2.3 ns (latch 0.42 ns, the level
shifter's slow side about 0.75 ns, the first buffer at a fanout near 8 about 0.95 ns), and the
track gates crossed mid-swing at 4.74 ns. The steering, and the kick that it gives vlow, the
summing nodes and x, ended too close to the start of the track, and x before the track was
-95 to +146 LSB off its settled level. On the same trial deck the analog error's SFDR was
45.4 dBc there, 58.3 dBc at slow, 66.95 dBc at tt and 68.2 dBc at fast.

Attempts, each on the trial deck:

1. The latches opened two long-channel inverters after the reset phase rises, in place of six
   stages, with the cells unchanged: 61.2 dBc at ss, 2.97 V, 85 C, 69.6 at tt and 73.7 at fast,
   but 56.7 dBc at slow. There the reset window's own error (about -61 dBc) was no longer
   partly cancelled by the unsettled track error that had masked it.
2. The level shifter as the retiming latch: a clocked cross-coupled shifter whose pull-downs
   conduct only while phi_l is high, edge buffers, and all-PMOS drivers that make before they
   break, with the pull-downs' wells on their sources: 61.85 dBc at slow and 63.4 dBc at ss,
   2.97 V, 85 C, but the settle bench's operating point at slow no longer converged.
3. As 2 with the pull-downs' wells on vdrv, three times the pull-up's width to keep their
   overdrive near vlow: 71.2 dBc at tt, 58.8 at slow, 74.5 at fast, 59.3 at ss, 2.97 V, 85 C,
   69.8 at ff, 2.97 V, 85 C, 61.6 at ss with bcs passives and 77.5 at ff with wcs passives, and
   x within 0.41 LSB of its settled level before every track at all seven. This is the circuit
   now built. A 3 um shifter PMOS did not flip at slow with vdrv at 2.0 V, and a clock device on
   top of the stack glitched the shifter as phi_l fell, so the clock device sits at the bottom
   and the PMOS at 1.5 um.

The steps bench prints steering_margin_ps, from both track switches off to the first steering
gate moving by 30 % of its swing, and the row steering_margin holds it above zero: 213, 260 and
172 ps at tt, slow and fast (``signoff sim``).

{CROSS}

What is left of the analog error is the reset window's: its area depends on the next step, at
about -60 dBc at the slow-type corners, and it sets error_sfdr (signoff/pending).

Device voltage with avdd on the pin
-----------------------------------

The steps, wake and power-down benches fed avdd and dvdd through 0.1 ohm, so at the fast corner
the pins sat 0.6 to 1 mV under 3.63 V and a kick of a fraction of a millivolt past a rail did not
show. The requirements allow 3.63 V at the pins, so the wake and power-down benches now drive the
pins straight from their sources. The steps bench did so too in the clean-clone CI run of
20db6d4, where gmin and source stepping failed at slow, the transient start that followed
converged, and the run then read -4.0 mA at code 255, the outputs swapped or dead. Its guesses, like those
of the settle, sine and linearity benches, are solved through 0.1 ohm, and tools/guesses.py
with the sources on the pins found no operating point at slow, so the steps bench keeps the 0.1 ohm
for its operating point and shorts it with an ideal switch (1 mohm) 0.3 ns into the run, before
the first clock edge; from then on the pins sit within 10 uV of the sources. A 1 uohm switch
had slowed the run more than fivefold at every corner, so the switch has 1 mohm. The steps bench at
fast reads 3.6303 V both ways (``signoff sim``): en_hb, the gate line of xbias.xda_sw,
xbias.xcsg_sw and xbias.xgd_p, which the enable level shifter holds at gnd in RUN, is kicked
0.31 mV below gnd at 17.35 ns as the codes step, while those PMOS have their sources and wells on
avdd. The wake bench read 3.6401 V and the power-down bench 3.6364 V, both
already listed, as before.

A change was kept only if it did not raise the wake row's excess (10.1 mV) or the power-down
row's (6.4 mV) by over a tenth. Each attempt gave those three PMOS a gate line of their own,
en_pb, that sits a little above gnd in RUN, and was run by ``signoff sim`` at fast (schematic
blocks, rz_core extracted), with the steps bench's sources straight on the pins:

1. en_pb from an inverter of en_h, with ensup's sink moved to gnd through 30 kohm: steps
   3.6300 V (met), power-down 3.6341 V at 8.82 uA, wake 3.6473 V.
2. en_pb from a copy of en_hb's side of the shifter, ensup's sink as in 1: steps 3.6300 V,
   power-down 3.6340 V at 9.05 uA, wake 3.6423 V.
3. The copy with a 0.3 um / 2 um pull-up, its pull-down on a node lifted off gnd by a diode-
   connected NMOS from vdrv: steps 3.6300 V, power-down 3.6340 V at 9.19 uA, wake 3.6419 V. The
   copy's contention loads ensup, so en_h rises sooner at wake-up and vbp stays above avdd for
   longer.
4. en_hb itself lifted off gnd by a long NMOS from vdrv: steps 3.6358 V, since vdrv's ripple
   couples through that NMOS and kicks en_hb 5.8 mV down; power-down 3.6375 V at 9.76 uA; and at
   slow the outputs no longer moved.
5. As 3, with a 4 um pull-up and 30 kohm and 36 pF filtering the lifted node: steps 3.6300 V,
   power-down 3.6339 V at 9.21 uA, wake 3.6418 V.

Attempts 1, 2, 3 and 5 met the steps row and eased the power-down row, but raised the wake row's
excess by 17 to 71 %; attempt 4 missed the steps row and broke slow. None was kept, and
device_voltage stands open at 3.6303 V (signoff/pending). A kick that is cut by capacitance is
still a kick: with avdd at the limit, a PMOS on avdd needs
its gate line held above gnd by some margin at every moment, and the lines tried so far take that
margin from the enable shifter, which also sets vbp at wake-up.

Wake-up operating point at slow with the retimed cells
------------------------------------------------------

The first clean-clone CI run with the retimed current cells (c99f209) failed: the wake bench at
slow had no operating point, since dynamic gmin stepping, true gmin stepping, source stepping
and the transient start all failed (``signoff sim`` of that commit failed the same way). The
bench starts in power-down, where vdrv is at 0 V, so each cell's shifter, edge buffers and
steering drivers have no device that conducts and their nodes are set by leakage alone. The
same deck with avdd and dvdd straight on the pins converged, with each of those nodes within
1 nV of gnd, which shows how little decides the solution. The wake bench now guesses each of
those eight nodes of every cell at 0 V beside its other power-down guesses, and converges at
slow by dynamic gmin stepping.

Sine bench driven through kit buffers
-------------------------------------

The sine bench drove clk from an ideal source through 50 ohm and each code pin from an ideal
bridge through 1 kohm, 0.3 ns after the clk edge, and the output_sfdr row ran on mismatch samples
only at tt. A whole-core run with kit buffers ahead of clk and of every code pin (codes launched
0.5 ns after the edge) read the continuous output's analog error
at 53.95 dBc at slow on sample 1, with the third harmonic as the largest spur.

The sine benches now drive clk through a kit sg13g2_buf_4 and each code pin through a kit
sg13g2_buf_1, launched 0.5 ns after the rising clk edge at the source, which is the latest launch
the datasheet allows. The top level wires clk and the code pins straight to dac_core, so the
buffers stand for the driver assumed ahead of those pins. The buffers sit on their own supply,
so the power figure is still the macro's, and they come after xdut in the deck. The kit draws
mismatch per instance in netlist order, so buffers placed ahead of xdut gave dac_core another
draw than the model's block runs (tests/test_model_runs.py caught it), and on that draw KLU found
no operating point at slow on sample 1. With the buffers after xdut, KLU converges at every corner on both samples and Sparse
fails at slow. At the bench's 50 ps step of then, output_sfdr held at tt, slow and fast on
samples 1 and 2; at the 10 ps step that the sine benches now take it missed at slow on sample 2 on those cells
(Time step of the sine benches).

``signoff sim`` of the sine on d6b4c3b (schematic blocks, rz_core extracted, 50 ps step):

================== ================== ================== ==================
Analog error SFDR  tt                 slow               fast
================== ================== ================== ==================
sample 1           66.56 dBc          55.13 dBc (H3)     65.97 dBc
sample 2           65.16 dBc          56.37 dBc (H3)     63.73 dBc
model, sample 1    67.05 dBc          68.14 dBc          71.11 dBc
model, sample 2    70.07 dBc          60.53 dBc          67.02 dBc
================== ================== ================== ==================

At that step the row was met at slow by 0.13 dB on sample 1, where the run named above read
53.95 dBc. That run also fed its reference from a PMOS mirror, loaded each output with 0.5 pF
and released clk_en and hold during the run, and what is left of the gap was not traced. The
model was 13 dB optimistic at slow on sample 1, so the model's sfdr row at slow was not a bound on
the transistors there until its block runs took 10 ps (Model block runs at the sine bench's
step).

Where the error sits, from a trial deck (the settle bench with rz_core's inner nodes saved, slow,
not kept): after a full-scale step the period's area is short by about 3 LSB, and most of it lies
between the reset gate's fall and the track gate's rise, where outp floats. The track switch's
Vgs then carries the previous periods' levels, keeping about 0.4 of its error from one period to
the next, which points to the bootstrap capacitor's precharge not settling within the other phase
at slow. vdrv also dips about 90 mV after a full-scale step and takes about 10 ns to recover.
Neither was traced further to the third harmonic.

Attempt, on the schematic rz_core with the buffers ahead of xdut (a draw that is neither of the
project's samples, compared on the same draw):

1. xcharge, xground and xground_arm at three times their width, for a precharge about three
   times faster: the first period's deficit after a step fell to between a half and a third, and the analog error went from
   57.56 to 60.09 dBc on the second draw, but the first draw found no operating point. Not kept,
   because rz_core's layout, the guesses and every bench would follow it.
2. The same three devices at three times their width on the project's samples, scaled in place
   in the extracted rz_core netlist of the slow runs (no wiring redrawn), sine deck at a 20 ps
   step: the analog error went from 56.36 to 55.21 dBc on sample 1 and from 54.91 to 53.56 dBc
   on sample 2, and the power rose by 0.7 mW. The precharge's memory is not what sets the third
   harmonic, and a faster precharge worsens it, so this was left out.

Time step of the sine benches
-----------------------------

The sine benches took a 50 ps print step, which ngspice also takes as its largest time step. At
the slow corner the continuous output's analog error (output_sfdr) moved with it by more than
output_sfdr's margin there. The same decks at four steps (slow corner, schematic blocks, rz_core
extracted; 50 ps from ``signoff sim`` on d6b4c3b, 20 and 10 ps from ``signoff sim`` of the bench
with only its step changed, 5 ps from the 20 ps run's deck with only its step changed, run by
ngspice alone; 50 ps on sample 1 was also rerun that way and read the same 55.13 dBc):

================== ========== ========== ========== ==========
Analog error SFDR  50 ps      20 ps      10 ps      5 ps
================== ========== ========== ========== ==========
sample 1           55.13 dBc  56.36 dBc  56.59 dBc  56.60 dBc
sample 2           56.37 dBc  54.91 dBc  54.87 dBc  54.88 dBc
================== ========== ========== ========== ==========

Halving 10 ps moves the figure by 0.01 dB on both samples, and halving 20 ps by 0.23 dB on sample
1, so both sine benches take 10 ps. The third harmonic (bin 11) is the largest spur in every
case. A slow run at 10 ps takes about 15 minutes on one thread, against 6 minutes at 50 ps.

``signoff sim`` of the sine on 4ddf468 at 10 ps, each corner on samples 1 and 2 (schematic
blocks, rz_core extracted, the record's codes from 3 to 252):

=============================== ==================== ==================== ====================
Figure                          tt                   slow                 fast
=============================== ==================== ==================== ====================
output_sfdr, analog error       67.30, 63.75 dBc     56.59, 54.87 dBc     66.31, 65.09 dBc
largest spur of that error      bin 14, H3           H3, H3               bin 14, bin 14
model's analog error            67.05, 70.07 dBc     68.14, 60.53 dBc     71.11, 67.02 dBc
error_sfdr, period areas        68.18, 63.98 dBc     57.49, 55.77 dBc     67.41, 66.16 dBc
model against transistor SFDR   0.10, 1.17 dB        0.39, 2.32 dB        0.87, 1.47 dB
=============================== ==================== ==================== ====================

output_sfdr missed 55 dBc at slow on sample 2 by 0.13 dB, until the clock_gen change of Shorter
float after track at slow. The model's figures do not depend on the bench's step and read as
before.

Where the third harmonic sits at slow, from the 10 ps run on sample 2 (a trial script on the
run's waveforms, not kept): split by tenths of the period from the start of track, the analog
error's third harmonic lies in the fifth and sixth tenths (-62.2 and -63.0 dBc, in phase, against
-78.6 dBc or less in every other tenth). That is the end of track and the start of reset. As the
track gate falls, outp drops from 0.493 to 0.284 V at code 252 and from 0.058 to -0.064 V at code
3, then floats for about 0.25 ns until the reset switch conducts. The drop is the track switch's
gate charge and overlap coupling onto the floating output. Its linear part is a gain, but its
curvature with the output level stays in the output for the time that outp floats and through
the reset discharge. Which of the switch's threshold (its bulk is on gnd) and the junctions on
outp gives most of that curvature was not separated. The nonoverlap gap, which is gate delays,
is longest at slow.

Attempt 3, on that kick (trial worktrees, not kept): a kit MIM from each output to gnd in
rz_load, so that the kick moves the output by less. Trial decks first, the slow runs' decks at
20 ps with a linear capacitor added on each output:

================== ========== ========== ==========
Added per output   none       0.5 pF     1.0 pF
================== ========== ========== ==========
sample 1           56.36 dBc  62.68 dBc  68.34 dBc
sample 2           54.91 dBc  58.18 dBc  62.06 dBc
================== ========== ========== ==========

With a 0.5 pF MIM (18.26 um square) in rz_load and the guesses solved again, ``signoff sim`` at
10 ps (transistor figures; the model's block runs were stopped):

- sine, analog error: 62.19 and 58.47 dBc at slow, 68.36 and 63.05 dBc at tt, 67.47 and
  66.05 dBc at fast; error_sfdr at tt 69.23 and 63.53 dBc, 0.45 dB worse on sample 2.
- steps: vgs_spread 52.7, 55.9 and 51.6 mV at tt, slow and fast, still over its 50 mV bound but
  lower than 59.0, 59.1 and 53.8 mV; function 0.382, 0.540 and 0.212 LSB, still met but higher
  than 0.259, 0.372 and 0.171 LSB.
- settle: tail 0.025, 0.0443 and 0.0392 LSB at tt, slow and fast. At slow it was 0.010 LSB and
  is now over its 0.04 LSB bound.

It mended the slow corner but broke the tail row at slow and worsened the listed error_sfdr miss
at tt, so it was left out. The larger output capacitance draws more charge through the track
switch at each track start; how that reaches the tail at slow was not traced. With 0.25 pF
(12.9 um square) the tail at slow read 0.0225 LSB and the analog error 59.21 and 56.59 dBc at
slow, but error_sfdr at tt read 68.77 and 63.64 dBc, 0.34 dB worse on sample 2, so that size was
left out as well.

Model block runs at the sine bench's step
-----------------------------------------

The model's block transients (the level run and the pseudo-random code run in model/blocks.py)
took a 50 ps step, the step at which the sine bench read its slow figure 1.5 dB off. A trial on
the slow runs of the sine at 10 ps (the sine post with the model on the same run folders, with
only that step in model/blocks.py set to 10 ps) gave the model's analog error as 58.15 and
56.25 dBc on samples 1 and 2, against 68.14 and 60.53 dBc at 50 ps. The transistors' period
areas read 57.49 and 55.77 dBc there, so the gap fell from 10.6 and 4.8 dB to 0.65 and 0.48 dB.
The model thus carries the slow third harmonic once its block runs resolve the end of track.

The step check on the model alone, at slow on the cells of 4ddf468 (50 and 10 ps from the sine
post on the slow runs of ``signoff sim`` on 4ddf468; 20 and 5 ps from a trial script, not kept,
that runs the model's block runs with only the step changed on the slow run folders of the
clean-clone CI run of a79fc00, whose cells are the same, and reads the model's analog error on
the sine's 64-sample record):

================== ========== ========== ========== ==========
Model's analog     50 ps      20 ps      10 ps      5 ps
error SFDR, slow
================== ========== ========== ========== ==========
sample 1           68.14 dBc  61.40 dBc  58.15 dBc
sample 2           60.53 dBc  58.36 dBc  56.25 dBc  56.27 dBc
================== ========== ========== ========== ==========

Halving 20 ps moves sample 2 by 2.1 dB and halving 10 ps by 0.02 dB, so the model's transients
take 10 ps. Each of the two transients takes about 17 minutes alone instead of about 5 (26
minutes at 5 ps beside other runs). The model bench and the sine bench, whose post runs the
model, allow 90 and 120 minutes, and the long record's model bench 90.

Shorter float after track at slow
---------------------------------

The slow third harmonic comes from the float between the track gate falling below threshold and
the reset gate rising above it (Time step of the sine benches). That gap at clk rise was two lv
inverters and the reset NOR after the track NOR, and the RZ drivers' own turn-on beyond their
turn-off. A timing script on the steps runs of the CI run of a79fc00 (schematic blocks, rz_core
extracted; the script not kept; edges read at half swing, the gates at 0.8 V over their
sources) split it: from t_pre falling to r_pre rising
114, 156 and 256 ps at fast, tt and slow, and the reset driver's turn-on 38, 64 and 84 ps longer
than the track driver's turn-off. phi_t and phi_r load their 2 um and 4 um buffers with an
estimated 0.2 pF each and lag t_pre and r_pre by 162 to 355 ps. The RZ driver's turn-on starts at xset_pull,
an hv NMOS with phi_r on its gate and a third of a volt of overdrive at slow (0.72 V threshold at
1.08 V), so reset's start follows phi_r's rise far more than track's end follows phi_t's fall.

Trial clock_gen cells (trial worktrees on 557e791 with only clock_gen changed and the guesses
solved again, ``signoff sim`` of the steps bench and of the sine without the model, schematic
blocks, rz_core extracted; nonoverlap_ps is the steps bench's smallest
gap, against 151, 261 and 64 ps at tt, slow and fast before):

- An rppd link (3.3 kohm) and a 20 fF MIM from t_pre straight into the reset NOR: 172, 240 and
  103 ps. t_pre's weak NOR drives the link, and the reset NOR trips only near the bottom of the
  link's slow ramp, so the gap grew at every corner.
- Both phase buffers twice as strong: 225 ps at slow and 66 ps at fast. The sine at slow read
  57.48 and 55.44 dBc on samples 1 and 2, against 56.59 and 54.87 dBc.
- The reset buffer alone twice as strong: 72 ps at slow and 15 ps at fast, with the function row
  at fast at 0.67 LSB. The sine at slow read 60.68 and 57.89 dBc, so the gap sets the harmonic,
  but this leaves fast nearly overlapping.
- The reset buffer twice as strong, with an rppd link between two 1 um by 2 um inverters in the
  track-to-reset path: the link's delay moved by 1.17 times from fast to slow, against about 2.1
  for gate delays. With both edges of phi_r faster, reset ended earlier and the reset phase fell
  to 2.04, 2.12 and 2.16 ns at slow, tt and fast. With only phi_r's rise faster (xrb1_n and
  xrb2_p doubled, xrb1_p 1.7 um so rb1 still rises as before) and a 24 um link, the gaps read 132,
  109 and 67 ps at slow, tt and fast, and the sine at slow read 60.54 and 63.31 dBc and at tt
  70.24 and 66.79 dBc (error_sfdr 73.10 and 68.07 dBc), but vgs_spread at tt rose from 59.0 to
  69.6 mV.
- Link lengths of 18, 20, 22 and 24 um gave vgs_spread at tt of 55.9, 56.8, 58.2 and 69.6 mV and
  nonoverlap at fast of 46, 52, 59 and 67 ps. vgs_spread moves by several mV with small timing
  changes, as before (A rail of its own for the RZ drivers, and shorter gaps).
- The reset NOR's clk_gb NMOS at 0.6, 0.7 and 1 um with links of 20 to 24 um, to end reset and
  start track sooner: track at slow 2.11 to 2.19 ns, but vgs_spread at slow 57.0 to 67.4 mV,
  above its 59.1 mV before in all but one of ten cases, and at 0.7 and 1 um the reset phase at
  fast 2.21 to 2.23 ns, below its 2.242 ns before. Not kept.

The cell keeps the 20 um link (10.5 kohm) between xtd1 and xtd2 at 1 um by 2 um, and the reset
buffer's rising edge twice as strong. In the trial steps runs it read nonoverlap 110, 94 and
52 ps at slow, tt and fast, track 2.075, 2.173 and 2.245 ns, reset 2.228, 2.245 and 2.264 ns,
and vgs_spread 58.9, 56.8 and 54.1 mV. The gap at fast is 12 ps shorter than before. Track at
slow and tt is 8 ps shorter than before, because both of its edges come later; a 0.5 um by 1 um
xtd1 did not restore it, and the cause was not separated.

The clean-clone CI run of 3bd0292 (``signoff run``, schematic blocks, rz_core extracted; the
model's block transients at 10 ps), against ``signoff sim`` on 4ddf468 before the change (the
same sine deck, drive and step; the model's figures then at 50 ps), samples 1 and 2:

=============================== ==================== ==================== ====================
Figure                          tt                   slow                 fast
=============================== ==================== ==================== ====================
output_sfdr, before             67.30, 63.75 dBc     56.59, 54.87 dBc     66.31, 65.09 dBc
output_sfdr, now                70.32, 66.52 dBc     61.01, 64.23 dBc     66.82, 63.39 dBc
largest spur of that error      H3, H3               H3, H3               H3, H3
error_sfdr, before              68.18, 63.98 dBc     57.49, 55.77 dBc     67.41, 66.16 dBc
error_sfdr, now                 73.09, 68.06 dBc     62.58, 66.57 dBc     69.73, 66.42 dBc
model's analog error, now       79.51, 69.22 dBc     64.22, 68.64 dBc     75.23, 67.74 dBc
model against transistor SFDR   0.84, 1.18 dB        0.38, 1.03 dB        1.22, 0.86 dB
=============================== ==================== ==================== ====================

The third harmonic of the analog error is under -55 dBc at every corner on both samples, at
-61.01 dBc at its highest (slow, sample 1). At fast sample 2 is 1.7 dB lower than before, still
8.4 dB over the row. At slow the model's analog error stands 1.65 and 2.07 dB above the
transistors' period areas (10.6 and 4.8 dB before), and 3.2 and 4.4 dB above the continuous
output's analog error, which keeps where in the period the error charge arrives. The model's
sfdr on the 4096-sample record reads 62.54 dBc at its lowest (slow, sample 1).

Long sine record on the earlier cells
-------------------------------------

These runs of ``make sine-long`` predate the clock_gen of Shorter float after track at slow, the
model's 10 ps step, the 10 ps step of the long deck and its drive through kit buffers. They are
kept here as they stood in the datasheet; the record has not been run on the current cells.


The sine bench's 64-sample record is too short to resolve the analog error's harmonics below the
quantisation, whose spurs there stand at 60.35 dBc. ``make sine-long`` runs the whole circuit
(schematic blocks, rz_core extracted) on a 512-sample coherent record of 205 cycles (fin = 0.400
fs, 80.08 MHz at 200 MS/s). The record is the model's own full-scale sine rounded to codes (0 to
255), with no search over amplitude or phase, so its ideal codes reach 62.64 dBc. The deck first runs 24
periods of the same record from code 19, so the 512 samples read are a steady periodic run, and
the sine bench's post reads it. The model runs on the same record at the same corner and seed
(``benches/model.py --record 512 --cycles 205``). The configuration, records/sine_long.toml, is
kept out of CI.

SFDR and the analog-error SFDR are read from the spectrum of the continuous differential output
to Nyquist, each period averaged in 100 parts; the analog error is that output less its fitted
linear pulse response to the codes. The period areas' figures stand beside them, since the model
is read from period areas and its gap is taken on those. The transistor runs were made on
3dca4fe and the model runs on c99f209, whose cells, model and long deck are the same, and the
table is printed by tools/sine_long.py from those run folders. Those runs drove clk through 50 ohm and
each code pin through 1 kohm from an ideal bridge, 0.3 ns after the clk edge, at a 50 ps time
step. The long deck now drives both through kit buffers at a 10 ps step, as the sine bench does,
and it has not been run since; the long
configuration now allows 600 minutes a run.

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - SFDR
     - Ideal codes
     - Analog-error SFDR
     - Period areas: SFDR, analog error
     - Analog-error SFDR without reset
     - Gap, model less transistors, period areas
   * - 3dca4fe, tt, no mismatch
     - schematic blocks, rz_core extracted
     - 62.68 dBc
     - 62.64 dBc
     - 69.59 dBc
     - 62.95, 74.91 dBc
     -
     -
   * - c99f209, tt, no mismatch
     - model
     -
     -
     -
     - 62.80, 66.84 dBc
     - 62.50
     - -0.15 dB SFDR, -8.07 dB analog error
   * - 3dca4fe, tt, sample 1
     - schematic blocks, rz_core extracted
     - 62.38 dBc
     - 62.64 dBc
     - 70.69 dBc
     - 62.76, 69.88 dBc
     -
     -
   * - c99f209, tt, sample 1
     - model
     -
     -
     -
     - 62.40, 66.51 dBc
     - 60.02
     - -0.36 dB SFDR, -3.37 dB analog error
   * - 3dca4fe, slow, no mismatch
     - schematic blocks, rz_core extracted
     - 56.08 dBc
     - 62.64 dBc
     - 57.72 dBc
     - 57.49, 59.45 dBc
     -
     -
   * - c99f209, slow, no mismatch
     - model
     -
     -
     -
     - 58.99, 61.33 dBc
     - 61.04
     - +1.49 dB SFDR, +1.88 dB analog error
   * - 3dca4fe, slow, sample 1
     - schematic blocks, rz_core extracted
     - 55.42 dBc
     - 62.64 dBc
     - 56.83 dBc
     - 57.14, 59.00 dBc
     -
     -
   * - c99f209, slow, sample 1
     - model
     -
     -
     -
     - 62.32, 68.44 dBc
     - 53.45
     - +5.18 dB SFDR, +9.44 dB analog error

What the long record shows:

- At slow the transistors' analog error has its largest spur at the folded third harmonic (bin
  103): -57.72 dBc with no mismatch and -56.83 dBc on sample 1, under -55 dBc. There the analog
  error comes above the quantisation, and the SFDR reads 56.08 and 55.42 dBc against the ideal
  codes' 62.64 dBc.
- At tt the analog error's largest spur is 69.59 dBc below the fundamental with no mismatch and
  70.69 dBc on sample 1, and the SFDR stays within 0.3 dB of the ideal codes'.
- The model's SFDR is within 1.5 dB of the transistors' period-area SFDR in three runs and
  5.2 dB optimistic at slow, sample 1. Its analog error is 8.1 and 3.4 dB pessimistic at tt and
  1.9 and 9.4 dB optimistic at slow. The model does not carry the third harmonic that the
  transistors show at slow. Its step residual is fitted on pseudo-random codes; what it most
  likely lacks there is the dependence of the reset window's error area on the next step, which
  the transistors show (design notes, Track start after a settled summing node). That was not
  built or tested.
- The cancellation shows in the model: leaving out the reset error area costs 4.3 and 6.5 dB of
  analog-error SFDR at tt (no mismatch and sample 1), 0.3 dB at slow with no mismatch and
  15.0 dB at slow, sample 1.
- The transistors' period-area analog error reaches the 70 dBc that the project holds on the
  64-sample record only at tt with no mismatch (74.91 dBc).

signoff runs mismatch samples at least two at a time, so sample 2 of each corner started once the
first pair had ended, and it was stopped before its end; it has no figure. A first set of these
runs, made beside ``make crossings`` and a CI run, passed the configuration's 75-minute limit and
was stopped. Wall time here, with the four runs side by side and a
CI run and other work sharing the 8 cores: 73 and 75 minutes for the tt runs and 63 and
65 minutes for the slow runs of 3dca4fe, and 8 to 29 minutes for each of the six model runs of
c99f209.
