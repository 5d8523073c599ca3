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

Run them with ``make crossings``, which runs ``signoff sim crossings/crossings.toml bitcell offset sense capture access checkerboard --out build/crossings`` and prints the table. The configuration lives in ``crossings/`` so that CI, which runs every configuration in ``signoff/``, leaves it out. On floating lines the offset bench makes it much longer than the other benches (see Results).

Results
-------

The figures below come from one run of ``signoff sim crossings/crossings.toml bitcell offset sense capture access checkerboard -j 2 --out build/crossings`` on the sources of commit 468e5ee, with the sense core extracted from its layout and every other cell from its schematic, and the checkerboard driven by ``column_ctrl`` through d_cosim. The mismatch rows use signoff's default seed. Every row was met and no sample failed. The offset bench takes 23 to 38 s of CPU a sample, so the run took about 35 minutes on two jobs while other runs shared the machine.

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
   * - Offset sigma on floating lines, 20 samples (offset)
     - at most 6 mV
     - 4.48 mV
     - 3.91 mV
     - 4.97 mV
     - 3.37 mV
   * - SAE to DOUT, 50 mV split at SAE on floating lines (sense)
     - at most 0.8 ns
     - 0.606 ns
     - 0.449 ns
     - 0.586 ns
     - 0.377 ns
   * - Reads wrong (sense)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Bias gate after the decision (sense)
     - at most 50 mV
     - 2.3 mV
     - 1.3 mV
     - 0.5 mV
     - 2.1 mV
   * - Shortest SO or SOB pulse kept (capture)
     - at most 200 ps
     - 103 ps
     - 55 ps
     - 123 ps
     - 22 ps
   * - WL to DOUT, whole column, first read included (access)
     - at most 2.0 ns
     - 0.799 ns
     - 0.642 ns
     - 0.785 ns
     - 0.572 ns
   * - Checkerboard bit errors, ``column_ctrl`` in the loop (checkerboard)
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
     - 3.62
     - 4.23
     - 3.57
     - 6.43
   * - A_eff at the strobe, first read after power-up
     - 2.52
     - 3.15
     - 2.83
     - 6.00
   * - Share of the split at SAE kept at the strobe
     - 0.60
     - 0.57
     - 0.56
     - 0.46
   * - Lines' common-mode drop from SAE to the strobe (mV)
     - 262
     - 283
     - 192
     - 352
   * - SAE to strobe (ns)
     - 0.245
     - 0.186
     - 0.229
     - 0.179
   * - t_WS at the pins in the checkerboard, least (ns)
     - 0.204
     - 0.202
     - 0.207
     - 0.200

The first read after power-up gets less preamp gain at the strobe than the plan's 3.3 at three of the crossings, because the pair's common source idles high and the tail first discharges it together with the drawn core's wiring on that node. signoff/pending keeps that figure with the attempts made. The offset bench starts every sample from that idle state, so its figures above include it, and they stay under the 6 mV limit but above the plan's 4.5 mV design target at ss_hot_high and ss_cold_low.
