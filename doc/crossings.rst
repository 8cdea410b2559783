Crossings of the ranges
=======================

The locked corners pair the slow process with low supply and cold, and the fast process with
high supply and heat. We also ran the shortest benches where the specification's ranges cross:
both processes hot at low supply, and each process with the passives (rppd, MIM) at the other
extreme. ``make crossings`` runs them from crossings/crossings.toml, outside CI. The figures below are
from that run on commit 815065d, with schematic blocks and rz_core extracted from its layout.

.. list-table::
   :header-rows: 1

   * - Case
     - Process, avdd, temperature, passives
     - settle (limit 1 LSB)
     - tail (bound 0.04 LSB)
     - track_ron (20 to 40 ohm)
   * - tt
     - tt, 3.3 V, 27 C, typical
     - 0.11 LSB
     - 0.048 LSB
     - 24.7 ohm
   * - ss_hot_low
     - ss, 2.97 V, 85 C, typical
     - no figure (hold not flat)
     - no figure
     - 39.2 ohm
   * - ff_hot_low
     - ff, 2.97 V, 85 C, typical
     - 0.20 LSB
     - 0.042 LSB
     - 33.2 ohm
   * - ss_passives_bcs
     - ss, 2.97 V, -40 C, rppd and MIM at bcs
     - 0.10 LSB
     - 0.018 LSB
     - no figure (run failed)
   * - ff_passives_wcs
     - ff, 3.63 V, 85 C, rppd and MIM at wcs
     - 0.14 LSB
     - 0.063 LSB
     - 24.8 ohm

- At ss_hot_low the settle bench gave no figure: the last three samples of a hold spread over
  0.052 LSB, past the bench's 0.03 LSB flatness gate, so the output had not settled within the
  hold. This case is open.
- At ss_passives_bcs the rz_ron bench stopped with a time step too small 66 ps into its run. That
  bench still drives the switch's gate from ideal sources, not from its own driver. This case is
  open.
- The track switch's on-resistance reaches 39.2 ohm at ss, 2.97 V and 85 C, where the
  bootstrapped Vgs is lowest, close to the 40 ohm bound of the block's own row.

An earlier run on commit 246e7e0, before the cell cascode, the new bootstrap plate and the RZ
drivers' own rail, read 0.38, 0.29, 0.51, 0.97 and 0.32 LSB for settle in the same order. Its
ss_passives_bcs case had missed on 9cf0629 (1.03 LSB) until the vlow replica's resistor went from
15.5 to 18.7 kohm (design notes, Settle at ss with bcs passives).
