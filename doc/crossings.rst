Crossings of the ranges
=======================

The locked corners pair the slow process with low supply and cold, and the fast process with
high supply and heat. We also run the shortest benches where the specification's ranges cross:
both processes hot at low supply, and each process with the passives (rppd, MIM) at the other
extreme. ``make crossings`` runs them from crossings/crossings.toml, outside CI: the settle and
rz_ron benches at the four crossings and tt, and the 64-sample sine at the four crossings and the
locked tt, slow and fast corners. The figures below are from one ``make crossings`` on the cells
and benches of 3360374 (``signoff sim`` of each bench, schematic blocks and rz_core extracted from
its layout, no mismatch); its run folders are build/signoff/crossings.sim.settle,
build/signoff/crossings.sim.rz_ron and build/signoff/crossings.sim.sine. The settle bench reads
its levels from long holds after its code file, and the rz_ron bench drives the switch from its
own bootstrap driver on the bias cell's followers (design notes, Flat references for settle and
wake, and rz_ron from its own driver). The make target exits non-zero because of the one missed
row below.

output_sfdr is the sine's continuous differential output, each period averaged in 100 parts,
less its fitted linear pulse response to the codes: the fundamental against the largest spur to
Nyquist (the analog error, with the record's quantisation taken out). H3 is that error's third
harmonic, which folds to bin 11. The sine bench drives clk through a kit sg13g2_buf_4 and each
code pin through a kit sg13g2_buf_1, launched 0.5 ns after the rising clk edge, as the driver
assumed ahead of the pins does, at a 10 ps step, on a record whose codes run from 3 to 252.

.. list-table::
   :header-rows: 1

   * - Case
     - Process, avdd, temperature, passives
     - settle (limit 1 LSB)
     - tail (bound 0.04 LSB)
     - track_ron (20 to 40 ohm)
     - output_sfdr (bound 55 dBc)
     - H3
   * - tt
     - tt, 3.3 V, 27 C, typical
     - 0.045 LSB
     - 0.026 LSB
     - 26.3 ohm
     - 70.75 dBc
     - -70.75 dBc
   * - slow
     - ss, 2.97 V, -40 C, wcs
     - in CI
     - in CI
     - in CI
     - 59.83 dBc
     - -59.83 dBc
   * - fast
     - ff, 3.63 V, 85 C, bcs
     - in CI
     - in CI
     - in CI
     - 68.79 dBc
     - -68.79 dBc
   * - ss_hot_low
     - ss, 2.97 V, 85 C, typical
     - 0.073 LSB
     - 0.029 LSB
     - 43.2 ohm, missed
     - 66.46 dBc
     - -66.46 dBc
   * - ff_hot_low
     - ff, 2.97 V, 85 C, typical
     - 0.049 LSB
     - 0.022 LSB
     - 33.2 ohm
     - 68.98 dBc
     - -68.98 dBc
   * - ss_passives_bcs
     - ss, 2.97 V, -40 C, rppd and MIM at bcs
     - 0.037 LSB
     - 0.017 LSB
     - 28.6 ohm
     - 65.31 dBc
     - -65.31 dBc
   * - ff_passives_wcs
     - ff, 3.63 V, 85 C, rppd and MIM at wcs
     - 0.050 LSB
     - 0.028 LSB
     - 25.4 ohm
     - 69.53 dBc
     - -69.53 dBc

- At ss_hot_low the track switch reads 43.2 ohm, past the 40 ohm bound of the block's own row.
  The followers sit 1.01 to 1.03 V under avdd there, and the bootstrapped gate reaches 2.13 V.
  This case is open (signoff/pending).
- The sine's largest analog-error spur is the third harmonic in all seven cases, at -59.83 dBc
  at its highest, at the locked slow corner.
- Before the current cells were retimed (the cells of 242e040 with the benches of c99f209,
  ``signoff sim`` of the same sine at ss_hot_low), output_sfdr read 45.04 dBc with H3 at
  -45.04 dBc. An earlier ``make crossings`` on the cells and benches of f2567d4 had read settle
  1.028 LSB and tail 0.049 LSB there (design notes, Track start after a settled summing node).
