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

Review of the first landing
---------------------------

The first landed column was run on the schematic with mismatch at every corner and with seeds other than CI's, and its netlists and benches were read. The cases below came out of that, and each is now covered.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - In the old output latch a path from SO to VSS ran through M5 (gate DOUT) and M4 (gate QB). At ss_cold, offset bench, 40 samples with seed 99, two samples decided a 1, DOUT rose, that path pulled SO down to 0.30 V against its 0.84 um PMOS, QB never fell, and DOUT fell to 0.57 V when SOB reset. The same stuck state followed a slow decision at tt (1 of 200, seed 777), ff_hot and fs_cold (1 of 40, seed 99).
     - Serious
     - The output latch takes SO and SOB on gates only, and sets or resets both DOUT and its complement, with a keeper that holds DOUT through the reset.
     - row sense_mismatch (40 samples at each corner); the offset bench lets SAE fall after each decision and fails a sample whose DOUT loses the bit or whose output stage does not follow the latch. On the old latch the new offset bench failed 9 of 40 samples at ss_cold with seed 99 (`signoff sim signoff/assaysense.toml offset --corner ss_cold --samples 40 --seed 99`, schematic).
   * - D2
     - Offset sigma was judged at tt alone. With 40 samples and seed 99 it was 3.70 mV at ss_cold, 4.31 at ff_hot, 3.78 at fs_cold and 4.50 at sf_hot.
     - Serious
     - The same limit of 6 mV is held at the four other corners.
     - row offset_sigma_corners (40 samples)
   * - D3
     - A sample whose latch was still resolving at the end of the window stopped the offset search ("SO and SOB both low" at -0.38 mV), so the row was not measured under that seed.
     - Medium
     - A latch whose outputs are away from both rails closes the bracket. A latch output at a rail whose buffered output does not follow fails the sample.
     - pytest cases of both, and of the reread just outside the bracket
   * - D4
     - The sense bench computed reads_wrong but no row judged it, and its last read repeated the value before it, so a read that never decided hid behind DOUT.
     - Medium
     - The bench reads 1, 0, 1 and 0, so every read after the first moves DOUT, and the first read after power-up counts in the delay.
     - row sense_reads at every corner
   * - D5
     - With the gates of the bias head switch and pull-down tied to VSS the bias never turned off, read energy rose from 0.83 to 0.95 pJ, and every row still passed.
     - Medium
     - The sense bench prints the bias gate voltage from SAE falling to the next precharge.
     - row bias_off (at most 50 mV) at every corner; planted fault tests/faults/dead_flag.patch, which fails it

Review of the new output latch
------------------------------

Before the new output latch was simulated in the column, its first cut was reviewed with the specification, the plan and the block alone, by working cases through it by hand and in small ngspice testbenches of the latch alone on its schematic. The review stopped at the findings below. The first cut drove DOUT alone, through a 2 um PMOS from SOB and a 1.5 um NMOS from an inverter of SO, against a keeper whose feedback devices were 0.42/0.5 um.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A read decided late leaves SO or SOB low only briefly, because the latch resets when CLK falls. At ss_cold the first cut needed SOB low for 246 ps (224 to 279 ps over 10 mismatch seeds) to keep a 1. A 238 ps SOB pulse took DOUT past VDD/2 in 130 ps, to 1.04 V, and back to 0 V, and the inv_4 load swung fully. Near the threshold DOUT hung between the rails for several ns, because the 0.5 um keeper devices have little gain at mid-rail at 1.62 V.
     - Serious
     - SOB also pulls DB down through an inverter and a 1 um NMOS, and SO pulls DB up through a 1 um PMOS, so both nodes are driven, and the keeper is at minimum length. The shortest pulse kept at ss_cold is now 123 ps, and 131 ps at most over 20 mismatch samples, in the CI run of commit a6802db with the sense core extracted.
     - capture bench; rows latch_capture (at most the 0.20 ns SO-to-DOUT budget, every corner) and latch_capture_mismatch (20 samples at ss_cold and fs_cold)
   * - L2
     - The schematic's notes gave the pull-up 50 ps at ss_cold (131 ps measured) and the keeper a tenth of the drivers (0.42 measured).
     - Minor
     - The notes give the reason for each size and no figure that a run did not make.
     - none (the schematic's text)
   * - L3
     - DOUT falls two stages after SO, through CLR, where the plan asks for one stage on either edge.
     - Minor
     - Kept. One stage would need SO to carry DOUT's current, which is the cause of D1. The two-stage edge is the faster one (91 ps against 99 ps at ss_cold in the capture bench of the same CI run) and both are inside the 0.20 ns budget.
     - capture bench prints both SO-to-DOUT delays; sense bench

Review of the model and logic plan
----------------------------------

Before the column model and the control logic were written, their plan was reviewed with the specification and the plan alone. The review worked sequences through small Icarus benches, timed small gate netlists in OpenSTA against the kit's Liberty at ff_100C_1v95, tt_025C_1v80 and ss_n40C_1v60, and ran ORFS's buffer removal on a netlist with delay cells. It stopped at five serious findings and three minor ones. The plan timed WL from the falling clock through a delay chain, took SAE from an outside strobe, built the write enables from the rising-edge registers, and meant to check the order of the column's controls with OpenSTA's set_data_check.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - set_data_check between two outputs paired each edge with the next cycle's (9.55 ns of slack that can never fail) or, with a hold multicycle of -1, timed the short path of an AND gate whose other input hides it (-0.45 ns that always fails), while the real separations were +0.41 and +0.08 ns.
     - Serious
     - Each ordered control is one gate of a phase clock and an enable held from the falling clock. OpenSTA inferred no clock-gating check on these gates, so the flow script takes each edge's arrival on the path that moves it, for every output order and for each held enable against its gate's opening, at the slow and fast corners with the 5 % derate, and counts the worst margin in hold_slack_ns.
     - flow bench (hold_slack_ns); its self-test on a copy with the chain shorted
   * - M2
     - ORFS's remove_buffers in global placement removed all four dlygate4sd3_1 instances of a test netlist, and the platform's footprint matching lets the resizer swap them for plain buffers. A keep attribute in the RTL does not reach OpenROAD.
     - Serious
     - set_dont_touch on the delay cells before floorplanning, and the flow script counts them in the final netlist.
     - flow bench (fails on a missing delay cell)
   * - M3
     - With WL timed by a chain from the falling clock and SAE by an outside strobe, t_WS moved with the corner. One dlygate4sd3_1 takes the clock to WL in 0.55, 0.78 and 1.47 ns at ff, tt and ss, and sae_in reaches SAE in 0.09, 0.13 and 0.22 ns, so a strobe set for 0.35 ns at tt gives 0.54 ns at ff and SAE with WL at ss.
     - Serious
     - WL and SAE are both timed by strobes from outside (wl_in and sae_in) through paths of the same depth. The delay chain only keeps WL at least 100 ps after PRE_B if wl_in comes early.
     - checkerboard bench prints t_WS at the pins and the least PRE_B-to-WL separation at every corner
   * - M4
     - The precharge output came from the clock alone, so it was unknown after reset with the clock unknown, and low (lines floating, bias on) with the clock held low.
     - Serious
     - Reset forces the precharge on, so the column rests precharged with every word line, write enable and sense enable off.
     - reset test with the clock unknown, low and high during reset (row logic_reset)
   * - M5
     - The write enables came from the rising-edge registers, so at the clock edge after a write the next cycle's WSEL reached the pins with the old DIN while WE was still on. Only a 0.08 ns race at ff kept the old row's WL off first.
     - Serious
     - Every access control comes from a second set of registers loaded on the falling clock. WE and WSEL are gated by a write window that opens after that set has settled and closes after WL has fallen, and DIN changes only while every WL is off.
     - logic bench on the netlist with its SDF at the slow and fast corners; flow bench (order margins in hold_slack_ns)
   * - m1
     - The offset sigma, referred to the sense lines, was added after the preamp, which divided it by A_eff.
     - Minor
     - The model adds a systematic offset at the sense lines, from a bisection of the nominal circuit at the same corner. The datasheet's yield takes the sigma of a named offset run as an input.
     - model bench prints the offset it takes
   * - m2
     - A single least overlap of WL, WE and WSEL cannot describe a write, because a bitline already low flips a cell much faster than a precharged one.
     - Minor
     - The model flips a cell once the write driver has pulled the bitline below the cell's trip level and the cell has had its own flip time, both from short runs.
     - model bench prints both write parameters
   * - m3
     - Icarus inside ngspice runs at the global time precision, and a file without a timescale rounds a 0.37 ns delay to zero with only a warning.
     - Minor
     - Every Verilog file of the logic, the model and the cosimulation sets a 1 ns / 1 ps timescale, and a timescale warning fails the build.
     - logic and cosimulation builds
