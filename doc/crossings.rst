Crossings of the ranges
=======================

The locked corners pair the slow process with low supply and cold, and the fast process with
high supply and heat. We also ran the shortest benches where the specification's ranges cross:
both processes hot at low supply, and each process with the passives (rppd, MIM) at the other
extreme. ``make crossings`` runs them from crossings/crossings.toml, outside CI. The figures below
are from its two commands (``signoff sim`` of the settle and rz_ron benches, on two cores) with the
benches of commit f2567d4, schematic blocks and rz_core extracted from its layout. The settle
bench reads its levels from long holds after its code file, and the rz_ron bench drives the
switch from its own bootstrap driver on the bias cell's followers (design notes, Flat references
for settle and wake, and rz_ron from its own driver). The run folders are build/runs/crossings_settle
and build/runs/crossings_rz_ron.

.. list-table::
   :header-rows: 1

   * - Case
     - Process, avdd, temperature, passives
     - settle (limit 1 LSB)
     - tail (bound 0.04 LSB)
     - track_ron (20 to 40 ohm)
   * - tt
     - tt, 3.3 V, 27 C, typical
     - 0.092 LSB
     - 0.028 LSB
     - 26.3 ohm
   * - ss_hot_low
     - ss, 2.97 V, 85 C, typical
     - 1.028 LSB, missed
     - 0.049 LSB, missed
     - 43.2 ohm, missed
   * - ff_hot_low
     - ff, 2.97 V, 85 C, typical
     - 0.179 LSB
     - 0.026 LSB
     - 33.2 ohm
   * - ss_passives_bcs
     - ss, 2.97 V, -40 C, rppd and MIM at bcs
     - 0.080 LSB
     - 0.039 LSB
     - 28.6 ohm
   * - ff_passives_wcs
     - ff, 3.63 V, 85 C, rppd and MIM at wcs
     - 0.115 LSB
     - 0.041 LSB, missed
     - 25.4 ohm

- At ss_hot_low the first full-scale sample after zero scale sits 1.03 LSB above the flat
  full-scale level, past the settle row's limit, and the first zero-scale sample after full scale
  sits 2.56 LSB under the flat zero level. The full-scale reference hold's own step reads 1.00 LSB
  on its first sample, so the level is not the cause. From the second sample on the error is
  within 0.05 LSB. On 815065d this case gave no figure, because its nine-track hold had not
  flattened. This case is open.
- At ss_hot_low the track switch reads 43.2 ohm, past the 40 ohm bound of the block's own row. The
  followers sit 1.01 to 1.03 V under avdd there, against the 0.9 V that the ideal-source bench
  assumed, and the bootstrapped gate reaches 2.13 V. This case is open.
- At ss_passives_bcs the rz_ron bench now runs to its end and reads 28.6 ohm. With ideal sources
  on the gate it had stopped with a time step too small.

The run on 815065d, with each hold read against its own last three tracks and the switch driven
from ideal sources at 0.9 V under avdd, read 0.11, no figure, 0.20, 0.10 and 0.14 LSB for settle,
0.048, no figure, 0.042, 0.018 and 0.063 LSB for tail, and 24.7, 39.2, 33.2, no figure and
24.8 ohm for track_ron, in the order of the table.

An earlier run on commit 246e7e0, before the cell cascode, the new bootstrap plate and the RZ
drivers' own rail, read 0.38, 0.29, 0.51, 0.97 and 0.32 LSB for settle in the same order. Its
ss_passives_bcs case had missed on 9cf0629 (1.03 LSB) until the vlow replica's resistor went from
15.5 to 18.7 kohm (design notes, Settle at ss with bcs passives).
