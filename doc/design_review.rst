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

Review of the signed-off column
-------------------------------

The column as signed off on commit ce2e41f was run on a clean clone with other sequences and seeds, its extraction was read net by net, and the sense path was driven as the column drives it. The figures in the failing cases come from the extracted core of that commit. The plan's own revision was reviewed at the same time (P1 to P6 below).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The offset bench held SL and SLB through 100 ohm sources, which refill them in about 10 ps, while in the column they float. With the sources opened before SAE the lines' common mode fell 190 mV at ss_cold as the pair's gate charge was drawn, and 0.54 of a 20 mV split reached the strobe. On the same 30 samples sigma was 4.10 mV floating against 3.23 mV stiff at tt.
     - Serious
     - The offset is the split at the SAE pin's rise on the floating lines, placed on the precharged lines with the word line off and nothing refilling them, with the selected bitline's 16 cells, its wire, the read mux, the SL wire and the preamp's input on the lines. The sense bench places its 50 mV the same way and prints the lines' common-mode drop and the share of the split kept at the strobe.
     - rows offset_sigma, offset_sigma_corners (and offset_sigma_stretch, printed)
   * - T2
     - EN ran 0.54 um from the INN gate line (0.235 fF against 0.058 fF to INP), and one cross-coupling jumper sat nearer CLK (0.431 fF to OUTP against 0.259 fF to OUTN), which gave a flip point with no mismatch of 2.05 to 3.69 mV on the extraction, and no row judged it.
     - Serious
     - The core is drawn again at the slice pitch with EN and CLK on the axis and mirrored routing. Every coupling of INP and INN, PO and PN, OUTP and OUTN, and X and Y to EN, to CLK and to each other matches within 1.6 % in the extraction (table below).
     - row offset_systematic (flip point with no mismatch, within 1 mV at every corner)
   * - T3
     - The preamp clips, so the model's WL-to-DOUT is t_WS plus three measured delays, and a quarter of the cell current moved it 0.1 %.
     - Serious
     - The model is also compared on the split at SAE with the word line ended at SAE, and on SAE to DOUT at a 10 mV split on floating lines. In the model a cell current of 0.75 times moves the split error by 25 %, a line capacitance of 0.75 times by 33 %, and a doubled latch time constant moves the small-split error by 9.9 % (tests of the model bench).
     - rows model_split and model_small_split (at most 10 % at every corner)
   * - T4
     - The read energy left out the charge that the column's input pins take, 0.166 pJ a read at tt.
     - Serious
     - A 0 V source between each driver and its pin measures the charge into the pin, which counts with the column's own supply. The word line ends 0.2 ns after SAE, and the strobe driver and the latch's cross pairs were made smaller. Ending the word line early saved only about 0.03 pJ, not the 0.2 pJ that the plan budgeted, because the PMOS read mux already stopped SL near the PMOS threshold.
     - row read_energy, on the new bench
   * - T5
     - With a seed other than CI's, one ss_cold sample stopped because the latch was still resolving 50 uV from its flip point.
     - Medium
     - A latch still resolving within 0.5 mV of the flip point is recorded as the sample's window. A decision that changes when repeated, a stuck output stage or DOUT losing the bit through the reset still fails.
     - pytest cases of each; offset rows at ss_cold with two seeds other than CI's
   * - T6
     - The drawn core, 11.2 by 62.8 um, fits no slice pitch.
     - Serious
     - The core is drawn again 8.2 um wide, the slice pitch, with SL and SLB entering from the top.
     - sense_core configuration (DRC, LVS, sense_delay on the extraction)
   * - T7
     - The CI checkerboard ran a 2.5 ns word-line gap against the datasheet's 2.7 ns, behind a 100 ps inertial filter on all of column_ctrl's outputs.
     - Minor
     - The gap is 2.7 ns and every output passes unfiltered. The late edge that the filter had been hiding came from d_cosim itself (Design failures, lost and late outputs in the cosimulation), and d_cosim's delay is now longer than the checkerboard's largest step.
     - checkerboard rows; the checkerboard prints t_WS at the pins, least and greatest
   * - T8
     - "WE and WSEL rise before WL" was not timed, and every order margin was taken at column_ctrl's ports, not at the column pins behind the inverters.
     - Minor
     - The flow bench times WE and WSEL against the strobed word line, and adds each pin inverter's delay from the kit's Liberty at the corner, with the port's slew and the pin's load and the 5 % derate. On the routed logic this showed WSEL 28 ps after WL at the slow corner, so the write window now opens with the access phase.
     - row flow_hold (order margins counted in hold_slack_ns); pytest cases of the inverter delays
   * - T9
     - The access row and the model skipped the first read after power-up, the slowest read.
     - Minor
     - The access deck starts DOUT opposite to the first read, and the access row and the model both count it.
     - rows access_typical, access and model_access
   * - T10
     - The offset bench's SAE pulse (1.45 ns) and drivers (inv_2 and inv_8) were not the column's, and three documents disagreed with the schematic.
     - Minor
     - The offset bench takes its pulse, drivers and timing from the column's stimulus, and the documents were corrected.
     - offset bench; README and datasheet

The couplings of the matched nets in the core drawn again at the slice pitch, from its extraction (`signoff extract signoff/sense_core.toml sense_core` on the drawing of commit 1e0d5c9, capacitance only, each coupling summed over the netlist's capacitors between the two nets), are below. The pair's two halves see their mirror partner's nets: INP's coupling to PN is set against INN's to PO, and X's to OUTN against Y's to OUTP.

.. list-table::
   :header-rows: 1
   :widths: 18 22 14 14 12

   * - Matched pair
     - Coupled to
     - First (fF)
     - Second (fF)
     - Difference
   * - INP / INN
     - EN
     - 0.0049
     - 0.0050
     - -0.6 %
   * - INP / INN
     - CS
     - 1.138
     - 1.157
     - -1.6 %
   * - INP / INN
     - PN / PO
     - 1.422
     - 1.424
     - -0.1 %
   * - INP / INN
     - each other
     - 1.111
     -
     -
   * - PO / PN
     - EN
     - 0.0643
     - 0.0643
     - 0.0 %
   * - PO / PN
     - CLK
     - 0.0084
     - 0.0084
     - 0.0 %
   * - PO / PN
     - X / Y
     - 0.2373
     - 0.2373
     - 0.0 %
   * - PO / PN
     - each other
     - 1.119
     -
     -
   * - OUTP / OUTN
     - EN
     - 0.0394
     - 0.0392
     - 0.6 %
   * - OUTP / OUTN
     - CLK
     - 0.4763
     - 0.4726
     - 0.8 %
   * - OUTP / OUTN
     - Y / X
     - 0.7203
     - 0.7173
     - 0.4 %
   * - OUTP / OUTN
     - each other
     - 1.404
     -
     -
   * - X / Y
     - EN
     - 0.0627
     - 0.0627
     - 0.0 %
   * - X / Y
     - CLK
     - 0.4549
     - 0.4547
     - 0.0 %
   * - X / Y
     - each other
     - 0.038
     -
     -

The only coupling of a matched net that differs by more than 5 % is BIAS to INP and INN, 0 against 1.1 aF. The flip point with no mismatch is within 0.25 mV of zero at tt and ss_cold on this drawing (offset bench, samples 0).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Holding the pair on between reads to avoid its kick would cost about 1.9 pJ a cycle at tt.
     - Serious
     - Struck. The tail stays gated by SAE and nothing draws current between reads.
     - rows offset_sigma and offset_sigma_corners on floating lines; read_energy
   * - P2
     - The plan's energy budgets left out the half-selected bitline and took the pins at 0.12 pJ against 0.166 pJ measured.
     - Serious
     - The budget is rebuilt from measured parts, and the energy bench prints the pins by group and the preamp and bias apart.
     - row read_energy
   * - P3
     - A bare replica bitline falls 107/18 times faster per cell than the read line, so the replica would time the RWL edge.
     - Serious
     - Open: the self-timed mode is not built (signoff/pending).
     - none yet
   * - P4
     - A self-timed write would end its word line on RDONE and fire the sense amplifier.
     - Serious
     - Open: the self-timed mode is not built (signoff/pending).
     - none yet
   * - P5
     - The least t_WS that reads right cannot test the model's read path.
     - Serious
     - The model is compared on the split at SAE and on SAE to DOUT at a 10 mV split (T3).
     - rows model_split and model_small_split
   * - P6
     - The self-timed mode input must be reset.
     - Minor
     - Open: the self-timed mode is not built (signoff/pending).
     - none yet

Review of the sense path on floating lines
------------------------------------------

Before the sense path was simulated on the new floating-line benches, it was reviewed with the specification, the plan and its schematics alone, by hand and in the review's own ngspice decks of the array, the precharge cell, the sense amplifier and the output latch on their schematics, at the five corners and four crossings (ss at 1.62 V and 105 C with high passives, ff at 1.62 V and 105 C, ss at 1.62 V and -40 C with low passives, ff at 1.98 V and 105 C with high passives), with eight mismatch seeds where the offset was judged. It found no serious fault: no case read wrong, broke the offset row or broke the sense-delay row. It found the four below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Before SAE the read line carries about 50 fF in the review's deck (4 fF of bitline wire), not the plan's 107 fF, which exists only once the tail is on. A 3 sigma slow cell (55 uA) at ss, 1.62 V, 105 C with high passives gave 190 mV at SAE with t_WS 0.2 ns, where the plan's arithmetic gives about 100 mV.
     - Medium
     - The model takes the read line's capacitance up to SAE from a block run (72 to 74 fF with the column's estimated wires) and the capacitance of the first read apart. t_WS stays 0.2 ns: with the column's wires the split at SAE of a cell 3 sigma below its mean at that crossing is about 130 mV, scaled from the nominal cell's 182 mV by the read current (bitcell and access benches at the crossing), against the 50 mV that the sense row assumes. The replica's load is to be set from the measured capacitance when the self-timed mode is built.
     - row model_split; the model bench prints the line capacitances
   * - V2
     - The first read after a long idle gets less gain, because the pair's common source floats up between reads (1.61 V after idle against 1.30 V between reads at tt). Gain at the latch gates fell to 3.40 at ff, 1.62 V, 105 C, and the offset sigma over eight seeds rose from 2.65 to 3.25 mV at tt.
     - Medium
     - The offset bench starts every sample from the idle state, so its rows judge the weaker read. The gain of the first read at the crossings is a project row of signoff/pending until it is mended.
     - offset rows; signoff/pending (preamp_gain_first_read)
   * - V3
     - The offset budget divides the latch's offset by the gain at the latch gates, but the offset is referred to the split at SAE, from which the gain to the strobe is 2.6 to 3.4 between reads and 2.0 to 2.9 on the first read after idle.
     - Minor
     - The datasheet's budget divides the latch term by the gain from the split at SAE to the strobe, which the sense bench prints.
     - datasheet's offset budget
   * - V4
     - At SAE the bias is 3 to 5.5 % above its settled value, so the tail current at the strobe depends on the 0.38 ns from PRE_B to SAE.
     - Minor
     - The model fits its preamp on the column's PRE_B-to-SAE timing, from the same pin stimulus as the column decks.
     - model bench
