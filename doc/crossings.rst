Crossings of the ranges
=======================

The locked corners pair the slow process with low supply and cold, and the fast process with
high supply and heat. We also ran the shortest benches where the specification's ranges cross:
both processes hot at low supply, and each process with the passives (rppd, MIM) at the other
extreme. ``make crossings`` runs them from crossings/crossings.toml, outside CI. The figures
below are from that run on the tree of the commit that added this note, schematic blocks with
rz_core extracted from its layout.

.. list-table::
   :header-rows: 1

   * - Case
     - Process, avdd, temperature, passives
     - settle (limit 1 LSB)
     - track_ron (20 to 40 ohm)
   * - tt
     - tt, 3.3 V, 27 C, typical
     - 0.41 LSB
     - 24.6 ohm
   * - ss_hot_low
     - ss, 2.97 V, 85 C, typical
     - 0.41 LSB
     - 38.9 ohm
   * - ff_hot_low
     - ff, 2.97 V, 85 C, typical
     - no figure: the operating point failed
     - 32.7 ohm
   * - ss_passives_bcs
     - ss, 2.97 V, -40 C, rppd and MIM at bcs
     - 0.996 LSB
     - 24.6 ohm
   * - ff_passives_wcs
     - ff, 3.63 V, 85 C, rppd and MIM at wcs
     - 0.34 LSB
     - 24.7 ohm

- ff_hot_low gave no settle figure. The bench's operating-point guesses are made at the locked
  corners and picked by vdd, so at 2.97 V this case starts from the slow corner's point, and
  Newton iteration, gmin and source stepping and the transient fallback all failed. The case is
  listed in signoff/pending.
- ss_passives_bcs meets the settle row by only 0.004 LSB. The vlow replica takes the sources'
  drop from an rppd resistor, so low rppd leaves the sources closer to their Vdsat, and the
  charge that the steering gates dump into vlow then moves the full-scale current more. The case
  is listed in signoff/pending so that it can become a locked row.
- The track switch's on-resistance rises to 38.9 ohm at ss, 2.97 V and 85 C, where the
  bootstrapped Vgs is lowest, close to the 40 ohm bound of the block's own row.
