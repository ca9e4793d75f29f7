Mismatch in the loop
====================

The receiver's loop depends on matching in three places: the pump's up and down currents, the two comparators'
offsets, and the steering of the VCO's sink between the two ramps. The kit's mismatch models move all of them at
once, so the whole receiver is run at 16 Mbit/s with five fixed-seed samples at the typical corner, with the VCO
extracted from its layout and the other blocks as schematics with estimated wire loads.

``make mismatch`` runs ``signoff sim benches/mismatch.toml cdr16 --corner tt_1v20_27C --samples 5``, which adds the
nominal run, and prints the rows of ``benches/mismatch.toml``. These rows hold every sample to the limits of ber_16m
and lock_16m and to the sampling-point limit of 0.5 +/- 0.15 UI at flag + 32. The run is kept out of CI for its
length (six whole-receiver transients, about 35 minutes on six cores).

.. list-table::
   :header-rows: 1

   * - Run
     - Bit errors
     - Lock (symbols)
     - Sampling point at flag + 32 (UI)
     - At the window's end (UI)
     - Period spread (% UI)
     - Power (uW)
   * - nominal
     - 0
     - 40.32
     - 0.605
     - 0.513
     - 0.349
     - 49.24
   * - sample 1
     - 0
     - 43.32
     - 0.607
     - 0.517
     - 0.337
     - 49.10
   * - sample 2
     - 0
     - 40.31
     - 0.597
     - 0.505
     - 0.313
     - 48.99
   * - sample 3
     - 0
     - 39.31
     - 0.608
     - 0.519
     - 0.320
     - 49.14
   * - sample 4
     - 0
     - 39.32
     - 0.605
     - 0.514
     - 0.347
     - 48.98
   * - sample 5
     - 0
     - 40.31
     - 0.607
     - 0.518
     - 0.350
     - 48.82

Every sample recovers all 127 bits, and the three rows are met. The lock time moves by whole symbols, because the
lock detector counts symbols, and the sampling point stays within 0.011 UI of the nominal at flag + 32 and within
0.009 UI at the window's end. Five samples show that nothing is close to a limit at tt. They are too few for a
statistic, and the slow corner, where the sampling point sits at 0.640 UI without mismatch, was not run with
mismatch.
