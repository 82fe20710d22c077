Second review of the architecture
=================================

These cases came from a second reading of the architecture and its specification. Each was tried with the shortest run that shows it, and each held for the architecture as it was written. The table gives where the case stands now.

.. list-table::
   :header-rows: 1

   * - case
     - what was run
     - status
   * - 1. Waveform trends are fitted without VDD as an axis
     - ``kit.test`` review-case1-vdd-delay: sg13g2_IOPadTriOut16mA at fs, 25 C, VDDIO 3.3 V, rising edge into 50 ohm to ground, with VDD at 1.2 V and at 1.1 V. The 50% point moved from 1300 ps to 1373 ps after the stimulus crossing.
     - Built, and measured to miss. The transient set of each process varies VDD on its own axis with VDDIO and temperature, the delay and edge-time trends are fitted against all three, and the held-out half fraction gives the S10 residual (``lib/surrogate.tcl``). The trends miss those transients by 40% to 102% of swing, so ``sovita predict`` takes a corner's waveforms from runs of its own; the row ``sovita:surrogate/waveform-trends`` gives the figures.
   * - 2. Two calls in one tree share run folders
     - ``pool.test`` pool-two-calls runs two pools at once in one build folder, each with its own resistor value, and reads back only its own currents.
     - Fixed. A run folder is named by process and worker (``build/run/<pid>-<worker>/``). A checked run is moved into the cache with one rename, and where another call filed the same key in the meantime, its entry is used and the new run is dropped (``pool.test`` cache-filed-meanwhile). A second ``sovita ibis`` call in the same build folder is refused while the first runs (``command.test`` command-two-calls).
   * - 3. A pad dropped from the predictions passes its presence figure
     - Read from the architecture. There is nothing to simulate until the unseen bench exists.
     - Fixed. The unseen bench prints ``present`` for every expected pad at every unseen corner from the output of ``sovita predict`` (``tests/bench/test_unseen_command.py``). A pad that the surrogate leaves out fails that row (``test_no_surrogate``).
   * - 4. Anchor sweeps stop short of the ends of tables at lower VDDIO
     - ``kit.test`` review-case4-clamp-end: the Z sweep of sg13g2_IOPadTriOut16mA at typ, read at 6.66 V and 7.2 V. Holding the 6.66 V current (85.5 mA) for 7.2 V (105.7 mA) is 19% low. The same reading of the max sweep of ``make ibis`` gives 21%.
     - Fixed in another way. The surrogate fits each table against its own table voltage (V for [Pulldown] and [GND Clamp], VDDIO - V for [Pullup] and [POWER Clamp]) instead of V / VDDIO, so every table at every VDDIO spans the same -3.6 V to 7.2 V, which the flow's sweep of -4.2 V to 7.2 V covers at every anchor. The sparse points include both ends, and the unseen bench compares the state sums over the range of the tables. With V / VDDIO the 3.6 V corners reached the PMOS drain's breakdown near 7.9 V, and the held-out ratio went to 4.35 (``reports/surrogate.md``).
   * - 5. Correcting the Z state alone can make HIGH or LOW fall
     - The three-point example of the case, computed from its own numbers: the written HIGH sum becomes 0.5, 1.6, 1.2.
     - Fixed. Z is fitted first, and the pullup and pulldown are then set to the fitted HIGH and LOW sums less the corrected Z (``lib/checks.tcl``). ``checks.test`` monotonic-case5 puts the case's currents at pad 3.9 V, 4.2 V and 4.5 V: Z becomes 4.5, 4.5, 6 and the written HIGH sum stays 1.0, 1.1, 1.2.
   * - 6. Documents promised more than playback holds
     - Read from the playback bench, no run.
     - Fixed in README and guide: ``delay`` assumes the tables' 100 ps ramp, the model holds into 50 ohm and 10 pF, release pin 7 fails.
