Crossings of the ranges
=======================

The locked corners pair the slow process with low supply and cold, and the fast process with
high supply and heat. We also run the shortest benches where the specification's ranges cross:
both processes hot at low supply, and each process with the passives (rppd, MIM) at the other
extreme. ``make crossings`` runs them from crossings/crossings.toml, outside CI: the settle and
rz_ron benches at the four crossings and tt, and the 64-sample sine at the four crossings and the
locked tt, slow and fast corners. The figures below are from one ``make crossings`` on the cells
and benches of c99f209 (``signoff sim`` of each bench, schematic blocks and rz_core extracted from
its layout, no mismatch); its run folders are build/signoff/crossings.sim.settle,
build/signoff/crossings.sim.rz_ron and build/signoff/crossings.sim.sine. The settle bench reads
its levels from long holds after its code file, and the rz_ron bench drives the switch from its
own bootstrap driver on the bias cell's followers (design notes, Flat references for settle and
wake, and rz_ron from its own driver).

output_sfdr is the sine's continuous differential output, each period averaged in 100 parts,
less its fitted linear pulse response to the codes: the fundamental against the largest spur to
Nyquist (the analog error, with the record's quantisation taken out). H3 is that error's third
harmonic, which folds to bin 11. These runs drove clk through 50 ohm and each code pin through
1 kohm from an ideal bridge, 0.3 ns after the clk edge, at a 50 ps time step. The sine bench now
drives both through kit buffers that stand for the driver assumed ahead of the pins, at a 10 ps
step, and the crossings were not rerun with it. With the buffers at 10 ps the locked slow corner
reads 56.59 and 54.87 dBc on mismatch samples 1 and 2, under 55 dBc on sample 2 (``signoff sim``
of the sine on 4ddf468; design notes, Time step of the sine benches). The sine's record runs
from code 3 to 252.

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
     - 0.044 LSB
     - 0.024 LSB
     - 26.3 ohm
     - 68.00 dBc
     - -68.38 dBc
   * - slow
     - ss, 2.97 V, -40 C, wcs
     - in CI
     - in CI
     - in CI
     - 59.76 dBc
     - -59.76 dBc
   * - fast
     - ff, 3.63 V, 85 C, bcs
     - in CI
     - in CI
     - in CI
     - 68.46 dBc
     - -68.49 dBc
   * - ss_hot_low
     - ss, 2.97 V, 85 C, typical
     - 0.042 LSB
     - 0.023 LSB
     - 43.2 ohm, missed
     - 59.14 dBc
     - -59.14 dBc
   * - ff_hot_low
     - ff, 2.97 V, 85 C, typical
     - 0.045 LSB
     - 0.022 LSB
     - 33.2 ohm
     - 66.02 dBc
     - -67.97 dBc
   * - ss_passives_bcs
     - ss, 2.97 V, -40 C, rppd and MIM at bcs
     - 0.034 LSB
     - 0.017 LSB
     - 28.6 ohm
     - 61.69 dBc
     - -61.69 dBc
   * - ff_passives_wcs
     - ff, 3.63 V, 85 C, rppd and MIM at wcs
     - 0.051 LSB
     - 0.030 LSB
     - 25.4 ohm
     - 68.10 dBc
     - -68.10 dBc

- At ss_hot_low the track switch reads 43.2 ohm, past the 40 ohm bound of the block's own row.
  The followers sit 1.01 to 1.03 V under avdd there, and the bootstrapped gate reaches 2.13 V.
  This case is open (signoff/pending).
- The sine's largest analog-error spur is the third harmonic at four of the seven cases; at tt it
  lies in bin 8, at fast in bin 13 and at ff_hot_low in bin 3, each within 2 dB of the third.
- Before the current cells were retimed (the cells of 242e040 with the benches of c99f209,
  ``signoff sim`` of the same sine at ss_hot_low), output_sfdr read 45.04 dBc with H3 at
  -45.04 dBc. An earlier ``make crossings`` on the cells and benches of f2567d4 had read settle
  1.028 LSB and tail 0.049 LSB there (design notes, Track start after a settled summing node).
