Crossings of the ranges
=======================

The locked corners pair the slow process with low supply and cold, and the fast process with
high supply and heat. We also ran the shortest benches where the specification's ranges cross:
both processes hot at low supply, and each process with the passives (rppd, MIM) at the other
extreme. ``make crossings`` runs them from crossings/crossings.toml, outside CI. The figures below are
from that run on commit 246e7e0, with schematic blocks and rz_core extracted from its layout.

.. list-table::
   :header-rows: 1

   * - Case
     - Process, avdd, temperature, passives
     - settle (limit 1 LSB)
     - track_ron (20 to 40 ohm)
   * - tt
     - tt, 3.3 V, 27 C, typical
     - 0.38 LSB
     - 24.6 ohm
   * - ss_hot_low
     - ss, 2.97 V, 85 C, typical
     - 0.29 LSB
     - 38.9 ohm
   * - ff_hot_low
     - ff, 2.97 V, 85 C, typical
     - 0.51 LSB
     - 32.7 ohm
   * - ss_passives_bcs
     - ss, 2.97 V, -40 C, rppd and MIM at bcs
     - 0.97 LSB
     - 24.6 ohm
   * - ff_passives_wcs
     - ff, 3.63 V, 85 C, rppd and MIM at wcs
     - 0.32 LSB
     - 24.7 ohm

- ss_passives_bcs missed the settle row on 9cf0629 (1.03 LSB). The vlow replica takes the
  sources' drop from an rppd resistor, so low rppd left the sources closer to their Vdsat, and the
  charge that the steering gates dump into vlow then moved the full-scale current more. The
  resistor is now 18.7 kohm in place of 15.5 kohm (design notes, Settle at ss with bcs passives),
  and the case reads 0.97 LSB. It is asked for as a locked row; nothing fails under it now, so it
  is not on the pending list.
- An earlier run on commit 8577426, before rshunt was set, gave no settle figure at ff_hot_low:
  its operating point failed from the slow corner's guesses, which the bench picks by vdd. With
  rshunt it converges from them with no stepping.
- The track switch's on-resistance rises to 38.9 ohm at ss, 2.97 V and 85 C, where the
  bootstrapped Vgs is lowest, close to the 40 ohm bound of the block's own row.
