Crossings
=========

The five corners of the sign-off take process, supply, temperature and passives together. Each block's shortest bench also runs at four crossings of the specification's ranges that no corner holds. The crossings are held to the same limits as the corners, and none of them is in CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temp (C)
     - Passives
     - What it stresses
   * - ss_hot_high
     - ss
     - 1.62
     - 105
     - high
     - slowest NMOS, lowest cell read current
   * - ff_hot_lowv
     - ff
     - 1.62
     - 105
     - typical
     - lowest lvt threshold against the least supply headroom
   * - ss_cold_low
     - ss
     - 1.62
     - -40
     - low
     - passives against transistors (fast RC strobe, slow gates)
   * - ff_hot_high
     - ff
     - 1.98
     - 105
     - high
     - passives against transistors (slow RC strobe, fast gates)

Run them with ``make crossings``, which runs ``signoff sim crossings/crossings.toml bitcell offset sense capture access checkerboard --out build/crossings`` and prints the table. The configuration lives in ``crossings/`` so that CI, which runs every configuration in ``signoff/``, leaves it out. It takes about 4 minutes on 8 cores.

Results
-------

The figures below come from one run of ``make crossings`` on the sources of commit 5b41480, with the sense core extracted from its layout and every other cell from its schematic. The mismatch rows use signoff's default seed. Every row was met and no sample failed.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - ss_hot_high
     - ff_hot_lowv
     - ss_cold_low
     - ff_hot_high
   * - Bitcell write margin, mean less 3 sigma, 50 samples (bitcell)
     - at least 100 mV
     - 247 mV
     - 361 mV
     - 280 mV
     - 540 mV
   * - Bitcell read margin, mean less 3 sigma, 50 samples (bitcell)
     - at least 100 mV
     - 546 mV
     - 535 mV
     - 545 mV
     - 639 mV
   * - Bitcell read current, mean less 3 sigma, 50 samples (bitcell)
     - at least 40 uA
     - 55.1 uA
     - 98.7 uA
     - 68.4 uA
     - 160 uA
   * - Offset sigma, 20 samples (offset)
     - at most 6 mV
     - 3.40 mV
     - 3.51 mV
     - 3.05 mV
     - 3.87 mV
   * - SAE to DOUT, 50 mV split (sense)
     - at most 0.8 ns
     - 0.564 ns
     - 0.411 ns
     - 0.543 ns
     - 0.348 ns
   * - Reads wrong (sense)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Bias gate after the decision (sense)
     - at most 50 mV
     - 4.1 mV
     - 1.2 mV
     - 0.9 mV
     - 1.9 mV
   * - Shortest SO or SOB pulse kept (capture)
     - at most 200 ps
     - 103 ps
     - 55 ps
     - 123 ps
     - 22 ps
   * - WL to DOUT, whole column (access)
     - at most 2.0 ns
     - 0.894 ns
     - 0.750 ns
     - 0.872 ns
     - 0.692 ns
   * - Checkerboard bit errors (checkerboard)
     - 0
     - 0
     - 0
     - 0
     - 0

The same run prints the figures below, which no row judges.

.. list-table::
   :header-rows: 1

   * - Figure (sense bench)
     - ss_hot_high
     - ff_hot_lowv
     - ss_cold_low
     - ff_hot_high
   * - A_eff at the strobe, a read that follows a read
     - 3.73
     - 3.44
     - 4.40
     - 5.09
   * - A_eff at the strobe, first read after power-up
     - 2.64
     - 2.35
     - 3.54
     - 4.54
   * - SAE to strobe (ns)
     - 0.232
     - 0.167
     - 0.214
     - 0.160

Note that the first read after a long idle gets less preamp gain at the strobe than the plan's 3.3 at the two hot, low-supply crossings, because the pair's common source idles high and the tail first discharges it. The offset bench starts every sample from that idle state, so its figures above include it, and they stay under 4 mV.
