Design review
=============

The plan of the read column was reviewed before any design work, by reading and hand calculation from the kit's model files and the sky130_fd_sc_hd Liberty, with no simulation. A second reading of the plan and the specification added cases S1 to S4. Each row gives the failing case, its severity, the fix now in the design, and the test or run that covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's sf section is fast NMOS with slow PMOS and fs the reverse, so corners named the other way round missed the hardest write (fs, 1.62 V, -40 C) and the hardest read (sf, 1.98 V, 105 C).
     - Serious
     - The corners are fs_cold and sf_hot, and the common-mode ceiling is checked at ff_hot and sf_hot.
     - checkerboard row at fs_cold and sf_hot; bitcell write margin at fs_cold
   * - R2
     - A bias enabled by SAE is still charging its mirror when the latch fires, so the tail carries a fraction of its current and the effective gain collapses.
     - Serious
     - The bias turns on when PRE_B rises, the tail is switched by SAE, and both turn off once the latch has decided.
     - sense bench prints the tail current at the strobe as a fraction of its settled value on the first read after power-up
   * - R3
     - A gate-delay strobe cannot serve both the offset row (needs about 2.3 tau of preamp settling) and the sense delay at ss_cold.
     - Serious
     - The pair is sized from g_m/I_D for tau of 70 to 90 ps, the budget uses A_eff at the strobe, the strobe delay tracks R_D C_out, and the design target for offset sigma is 4.5 mV.
     - sense bench prints A_eff at the strobe; offset_sigma at tt; sense_delay at every corner
   * - R4
     - A NAND SR latch plus buffer takes 0.37 to 0.42 ns at ss_cold for the worse polarity.
     - Serious
     - DOUT moves one stage after SO or SOB on either edge, and the NAND latch only keeps the value.
     - sense and access benches print both polarities and take the worse
   * - R5
     - A model without the SAE-to-strobe delay misses the access time at ss_cold.
     - Serious
     - The model takes the SAE-to-strobe, strobe-to-SO and SO-to-DOUT delays per corner from the sense bench.
     - sense bench prints the three delays apart; the model bench is not built yet (signoff/pending)
   * - R6
     - A preamp and bias left on for the whole access spend about 0.3 pJ of the read.
     - Serious
     - The bias runs from PRE_B rising to the decision, the tail from SAE to the decision.
     - energy bench prints the preamp and bias charge apart from the rest
   * - R7
     - The checkerboard with the control logic at transistor level takes about 21 min a corner.
     - Serious
     - CI drives the column from stimulus sources (later from the logic through d_cosim), the transistor-level logic run is a make target, and faults aim at short rows.
     - CPU time printed by every column bench
   * - R8
     - ss at 105 C is the slowest NMOS case, slower than ss_cold for the cell read current.
     - Minor
     - t_WS is set at the slower of the two.
     - bitcell bench read current at ss, 1.62 V, 105 C (crossing run)
   * - R9
     - PRE_B and WL on the same edge, and logic outputs of the column's polarity, open many rows through the bench's inverters.
     - Minor
     - PRE_B rises at least 100 ps before WL at every corner, and WL falls before WE, WSEL and PRE_B change.
     - checkerboard bench prints the least PRE_B-to-WL separation
   * - R10
     - DOUT might not move, and the energy window could miss the restore.
     - Minor
     - Each measured read follows a read of the opposite value, and energy is taken over a whole cycle that follows a read.
     - access, sense and energy benches
   * - R11
     - nfet_01v8 mismatch is multiplied by a geometry factor (4.15 at 0.42/0.15 um), so a StrongARM of small nfet_01v8 devices far exceeds its 10 mV line.
     - Minor
     - Stated in the offset budget and taken into the latch sizing.
     - offset_sigma
   * - R12
     - The offset bench cannot pay a model load per bisection step.
     - Minor
     - The bisection runs inside one ngspice session per sample.
     - offset bench prints its CPU time
   * - R13
     - High passives do not move the common-mode ceiling at ff, because R_D and the reference resistor move together.
     - Minor
     - The ceiling is judged at ff_hot and sf_hot. The passives crossing stays.
     - crossing runs outside CI
   * - R14
     - d(W/L) has no mismatch term in the lvt model.
     - Minor
     - The budget carries it as 0 in simulation, and the datasheet says so.
     - none (a statement)
   * - R15
     - With the preamp on, each SL sees about 60 fF, which shrinks a floating split.
     - Minor
     - The sense and access benches use the real bitlines through the mux.
     - sense and access benches
   * - S1
     - The order of WL, PRE_B, WE, WSEL and DIN rests on a gate delay in the control logic, which can be under 100 ps at the fast corner or be removed by synthesis, and DIN is in no order at all. Setup and hold slack do not compare one output with another.
     - Serious
     - Not built yet. The control logic must take the order from delay cells that synthesis keeps, and its flow must constrain the output-to-output order at the slow and fast corners and count its worst slack in hold_slack_ns.
     - signoff/pending (column_ctrl); the checkerboard bench prints the least PRE_B-to-WL separation at the pins
   * - S2
     - No bench applied mismatch to the bitcell, so a cell that writes and holds only at nominal devices would pass, and t_WS gave 50 mV only for a nominal cell.
     - Serious
     - The bitcell bench measures write margin at fs_cold, read margin at sf_hot and ss_cold, and read current at ss_cold over 50 mismatch samples, each held to mean less 3 sigma. t_WS was checked against the split of a 3-sigma weak cell.
     - rows bitcell_write_margin, bitcell_read_margin, bitcell_read_current
   * - S3
     - The bias turned on again when SAE fell and the latch reset, and stayed on while the clock was stopped with PRE_B high.
     - Serious
     - A flag is set when the latch decides and cleared only when PRE_B falls, and the bias stays off while it is set. Stop the clock with PRE_B low. In a write cycle no decision comes, so the bias runs from PRE_B rising to the next precharge.
     - sense bench prints bias_off_v, the bias voltage from SAE falling to the next precharge
   * - S4
     - A sense strobe sent in a write cycle makes the latch decide on its own offset with SL and SLB both at VDD, so DOUT can change after a write.
     - Serious
     - Not built yet. The control logic must pass sae_in to SAE only in a registered read, and its bench must pulse sae_in in every cycle and check that DOUT and q hold through write and idle cycles. The column benches send SAE only in reads.
     - signoff/pending (column_ctrl_sae)
