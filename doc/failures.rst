Design failures
===============

Each entry is a failure met while the column was designed, with its cause and the fix that is now in the design. Each figure was measured on the schematic while the fix was made, by `signoff sim` of the bench that the entry names or by a scratch copy of that bench, at tt unless the entry names a corner. The layout entries name no figure.

Bitcell and array
-----------------

Read margin lowest at ss_cold
   The read-stability row first ran at sf_hot alone, where the read bump on the 0 node is largest. A 50-sample run at all five corners put the lowest margin at ss_cold instead, because the trip point of the other inverter falls with the supply faster than the bump grows. The row now runs at both corners.

Read mux at 2 um
   With a 2 um mux PMOS, SL lagged its bitline because SL carries about 65 fF (preamp input included) against a 16 fF bitline. The mux is 4 um, which gave 98 mV of SL split 150 ps after WL at ss_cold against 87 mV.

Read mux in 1 um fingers
   The pfet bin of a 1 um finger has a negative Vsat at ff and 105 C, which ngspice reports as a fatal model error when model checks are on. The mux is drawn in two 2 um fingers.

RSEL_B switched with PRE_B
   RSEL_B falling as PRE_B rose coupled an 84 mV common-mode dip onto the floating bitlines at tt, so a single-ended SL threshold fired early. RSEL_B of the selected column is now asserted while PRE_B is still low, and splits are measured differentially.

Sense path
----------

Output latch pulling on SO
   The first output latch let DOUT fall through M3 and M5 into SO itself, one stage after SO, and held DOUT with a NAND keeper. Once DOUT had risen on a read of 1, M5 (gate DOUT) and M4 (gate QB) pulled SO down against its 0.84 um PMOS, QB never fell, and DOUT fell when SOB reset: 2 of 40 samples at ss_cold lost the read. The output latch now takes SO and SOB on gates only.

Output latch that drove DOUT alone
   The first replacement drove DOUT from SOB and from an inverter of SO against a keeper of 0.42/0.5 um feedback devices. A short SOB pulse from a late decision took DOUT past VDD/2 and back, because the long keeper still carried 0.42 of the pull-up's current at mid-rail at ss_cold, and near the threshold DOUT hung between the rails for ns. SOB and SO now also reset and set the complement DB, and the keeper is at minimum length, so the shortest pulse kept at ss_cold fell from 246 ps, in the review's testbench of the latch alone, to 123 ps in the capture bench.

Tail current as the settling figure
   The sense bench printed the tail device's current at the strobe on the first read after power-up, 1.02 of a settled read at tt. The drawn core renames that device, and the figure taken instead from the drop across the loads showed 0.67: between reads the pair's common source floats up, to 1.59 V after a long idle against 1.30 V one cycle after a read, and the tail spends its first 40 ps discharging it. A_eff at the strobe of that first read is 4.1 against 5.1 at tt. The offset bench starts every sample from that idle state, so its rows judge the worst case, and the sense bench now counts the first read in its delay and prints its A_eff.

Preamp loads at an uncharacterised width
   R_D and the strobe replica were 1.2 um wide, which the kit's res_high_po generator refuses: it draws 0.35, 0.69, 1.41, 2.85 and 5.73 um, the widths its models are characterised at. They are now 1.41 um wide with the length scaled for the same resistance (17.8 um for R_D, 22.5 um for the replica). The wider replica has more self-capacitance, so the strobe is 12 ps later at tt.

Tail switch under the current source
   The SAE-gated switch at the foot of the tail kicked the mirror gate down through its gate-source capacitance, so the tail barely conducted at the strobe. The switch now sits above the current source.

Floating pair source
   Between reads the pair's common source floats up to about VDD - 0.2 V, and the tail needed about 0.2 ns to pull it down, so the preamp output did not move before the strobe. A MOS capacitor on the node between the switch and the source now takes that charge when EN rises, and a small NMOS empties it while EN is low. Without the reset, a read that followed a read started with a charged reservoir and an effective gain of 0.85.

Latch cross-coupled pair
   Cross-coupled nfet_01v8 at 2/0.15 gave a latch offset sigma of 12 mV because of the geometry factor on that device's mismatch, and a longer L was worse and slower. They are nfet_01v8_lvt 6/0.15.

Strobe through a gate chain
   A NAND chain took 0.3 ns from SAE to the strobe, and a NOR gave a slow clock edge. The strobe is now one inverter, a res_high_po unit into a MOS capacitor (a replica of R_D C_out), and one inverter to CLK.

Supply-dependent bias
   A resistor into a high-current-density diode moved the tail current with the supply, and the DC gain fell below 3.3 at the cold corners. The bias then took more current, a low-density diode and a 1:4 mirror, which later became the 1:8 mirror of a 1 um diode into an 8 um tail.

Slow bias start
   A bias started through a 35 kOhm string reached 65 % of its tail current at the strobe at ss_cold. A diode clamp on the bias node kept the tail on after the decision, and a one-shot kick reached only 93 %. The switch now sits at the foot of the string, so the string stays charged while it is off, and the tail current at the strobe is at least 99.5 % of its settled value at every corner.

Bias switch at ss_cold
   A 2/0.15 nfet_01v8 as the bias switch starved the bias at ss_cold (gain 2.7). It is an nfet_01v8_lvt 8/0.15.

lvt fingers at 1 um
   nfet_01v8_lvt fingers of 1 um at L = 0.25 um fall in a model bin with negative Dsub and u0, which is a fatal error in ngspice. The fingers are 2 um.

Sizing runs without the HSPICE compatibility mode
   Early preamp sizing runs loaded the kit without ngbehavior=hsa, which signoff's own decks set, and gave a mirror ratio of 5.5 instead of 4 for multi-finger devices. Every size was redone with hsa, and the offset command sets ngbehavior=hsa and ng_nomodcheck itself, because a libngspice session does not read signoff's start-up file.

Offset search at zero mismatch
   A latch with no mismatch stays balanced at exactly zero split, and at ss_cold a decision near the flip point takes up to 1 ns. Bisection midpoints never land on exactly zero, and a balanced latch closes the bracket at that point.

Offset found on held lines
   The offset bench held SL and SLB through 100 ohm sources, which refilled them in about 10 ps, while in the column they float once PRE_B rises. When the tail turns on, the pair's gate charge comes from the lines, so their common mode falls 170 to 345 mV by the strobe and only 0.49 to 0.59 of a split placed at SAE is left there. On held lines the review measured 3.23 mV of sigma against 4.10 mV floating, on the same 30 samples at tt. The bench now draws a current from one bitline after PRE_B rises, with every word line off, stops it before SAE and lets both lines float, and the offset is the split at the SAE pin's rise. With the column's own drive (inv_4 on PRE_B and SAE, its timing) the sigma on the extracted core was 3.97 mV at tt over 50 samples and 4.08 mV at sf_hot over 40 (`signoff sim signoff/assaysense.toml offset`, default seed, on the first core drawn at the slice pitch, before its latch was slimmed); the present design's figures are in the README.

Coupling asymmetry in the first drawn core
   EN ran 0.54 um from the INN gate line, 0.235 fF against 0.058 fF to INP, and one cross-coupling jumper of the latch sat nearer CLK, 0.431 fF to OUTP against 0.259 fF to OUTN. The flip point with no mismatch was 2.05 to 3.69 mV over the five corners on the extraction, against -0.08 mV on the schematic. In the core drawn again at the slice pitch, EN and CLK run on the axis, the cross-coupling jumpers swap tracks at the axis, and every coupling of the matched nets agrees within 1.6 %. The flip point with no mismatch is -0.04 to -0.06 mV at the five corners (offset bench, extracted core).

Model compared on a clipped figure
   The preamp's output clips, so the model's WL to DOUT was t_WS plus three measured delays, and a quarter of the cell current moved it 0.1 %. The model is now also compared on the split at SAE with the word line ended at SAE, and on SAE to DOUT at a 10 mV split. At first the split missed by 13.2 % at fs_cold: the cell draws less than its full current over the word line's 50 % width, and the lines are lighter before the first SAE after power-up. The model takes the cell's turn-on delay (17 to 37 ps) from a word-line pulse through the column's driver, and the first read's line capacitance apart. The split now agrees within 4.1 to 6.7 % at the five corners.

Read energy without the pins
   The energy bench counted only the column's own VDD, while the pins take 0.166 pJ a read at tt from their drivers. With the pins counted a read cost 1.089 pJ. Ending the word line 0.2 ns after SAE saved only about 0.03 pJ, because the PMOS read mux already stopped SL near the PMOS threshold, so the plan's saving of 0.2 pJ on the selected line was not there. The latch's cross pairs went from 5 to 3 um (NMOS) and 2 to 1.26 um (PMOS), the CLK driver from 4 to 2 um, the RA and SO, SOB driver NMOS from 2 to 1 um, and the strobe replica from 1.41 x 22.5 um to 0.69 x 17.3 um units, which keep its delay with half the body capacitance. The read is 1.026 pJ at tt (extracted core), still over the limit, and signoff/pending gives the attempts.

Bias foot and tail switch against the read energy
   A 3 um bias foot switch saved 0.019 pJ a read, but the first read's tail current at the strobe fell from 0.73 to 0.53 of its settled value at fs_cold and the gain from 4.2 to 3.3 (schematic). A 2 um tail switch saved 0.016 pJ and cut the gain to 3.1 to 3.3 at the hot crossings. Both stay as they were.

Metastable latch past the offset bench's window
   With a seed other than CI's, one ss_cold sample of the earlier offset bench stopped because its latch was still resolving 50 uV from the flip point, and the bracket's reread called that a changed decision. The bench now bisects such a sample's metastable window, records its width, and fails only a read still resolving more than 0.5 mV from the window's middle, a decision that changes when repeated, a stuck output stage or DOUT losing the bit. With the column's 1.0 ns SAE pulse the latch at ss_cold regenerates at about 96 ps per e-fold near its flip point, so a latch 0.52 to 1.05 mV from the flip point was still resolving when SAE fell, and 3 of 120 samples at ss_cold failed the bench's 0.5 mV window (`signoff sim signoff/assaysense.toml offset --corner ss_cold --samples 40` with the default seed and seeds 4242 and 777, extracted core of that time). SAE is now 1.5 ns wide in every bench, the control logic's testbench and the datasheet, which gives the latch 0.5 ns more before its reset, and the window at ss_cold with no mismatch went from 0.76 mV to 0 (offset bench, samples 0, extracted core).

Decision read too strictly
   The offset bench first asked both latch outputs to be at their rails when it read the decision, but at ss_cold the high side recovers slowly (LP at 1.31 V while LN and both buffers had switched), and DOUT was still rising at the decision instant. The latch now counts as decided once one side is at the low rail, the other above VDD/2 and both buffers have switched, and a DOUT moving towards the bit is checked again at the end of the cycle.

First read after idle and the drawn common source
   On the first read after power-up the pair's common source starts from 1.61 V against 1.30 V between reads at tt, and the drawn core adds 14.8 fF of wiring to it. The gain at the strobe of that read fell from 3.5 on the schematic to 2.4 on the extraction at ss, 1.62 V, 105 C (sense bench at that crossing, `signoff sim` of a scratch configuration with the crossing corners). Raising PRE_B 0.3 or 0.6 ns earlier did not help. A 3 or 4 um reservoir gave 4.1 or 4.6 on the schematic, at 0.015 pJ a read for each um. The reservoir stays 2 um, and signoff/pending keeps the first read's gain.

Offset larger on the core's schematic
   On the core's schematic the offset sigma at tt was 5.96 mV over 20 samples with seed 11, against 3.30 mV on the extraction with the same seed and samples. The pair as one 8-finger device or as one device gave the same (5.06 and 5.09 mV over 12 samples), and identical instances draw different mismatch in signoff's runs. The cause was not found. The offset rows judge the extraction.

Column benches
--------------

t_WS at the pins
   With an inv_2 on SAE, WL pin to SAE pin was 0.373 ns at tt and 0.398 ns at ss_cold, because SAE carries about 11 um of gate against 1.7 um on a word line. SAE is driven by an inv_4 and its source fires 11 ps early, which gives 0.349 to 0.352 ns at every corner.

Read energy over the limit
   The first complete column drew 1.056 pJ per read at tt against the 1.0 pJ limit, and 0.81 pJ of it was the sense amplifier (latch 122 fC, preamp 104 fC, strobe chain 67 fC, output buffers 54 fC, bias string 53 fC and flag logic 52 fC). The CLK inverter conducted through on the slow RC ramp of the strobe replica, the bias ran at 33 uA, and the output buffers and reset PMOS were larger than their loads need. The bias string then ran at about 9 uA with a 1:16 mirror (the present design mirrors 1:8), a PMOS head switch opened it at the decision, the flag is one set and clear node with a keeper, the strobe replica drives the CLK inverter gate directly with a narrow NMOS, and the buffers, reset devices and reservoir are smaller. The read is now 0.83 pJ at tt.

Two series foot switches in the bias
   Two series nfet_01v8_lvt switches at the foot of the bias string left about 0.1 V of gate overdrive at ss_cold, because of the source voltage and body effect, so the tail fell from 88 uA to 49 uA and A_eff to 4.5. The string now has a PMOS head switch gated by the flag and one 6 um lvt foot switch gated by PRE_B.

Flag keeper against the set device
   With the keeper's NMOS always enabled, the 0.42 um set PMOS lost at ss_cold, the flag stuck half way and the bias never came back on. The keeper's foot is gated by PRE_B, so setting the flag never fights it.

Narrow bias foot switch
   With a 2 um foot switch the string's stored charge gave too small a kick, and the tail current at the strobe on the first read was 0.90 of its settled value at fs_cold. The 6 um switch gives 0.99.

Skewed output buffers
   First-stage buffers with a high trip point read a latch still balanced at the end of the search window as a decision for both sides, and the offset bench failed on 11 of 20 samples. The first stage trips low (PMOS 1.26 um against NMOS 1.5 um).

Smaller latch cross-coupled pair
   Cross-coupled devices of 3 um and 4 um raised the offset sigma on 20 samples from 3.54 mV to 3.87 mV and 3.73 mV on the bench of that time, and the pair stayed 5 um. For the read energy the pair was tried again at 3 um against 5 um, both with seed 11 and 20 samples on the schematic: 4.07 mV against 4.02 mV. It is now 3 um, with a 1.26 um cross PMOS.

Layout
------

Core wider than the slice
   The first drawn core was 11.2 by 62.8 um, which no slice of 8.2 um holds. It is drawn again 8.2 um wide and 63.0 um tall, with the pair as a two-by-two array of four-finger halves of 3 um fingers, the loads between dummies at the top, the tail section on the axis and the latch at the bottom.

Generated devices off centre
   The kit's generator centres a device's whole cell, so a device with gate contacts at one end only landed 0.18 um (PMOS) or 0.155 um (NMOS) off the axis. The script moves each such device back.

Load heads above the pair
   The first placement put the load heads 2 um too high, and LVS found PO and PN open.

Couplings after the first redrawing
   With the tail switch's gate contact on one side only, EN coupled 35 % more to one input. ENB and TD routed on one side of the axis gave PO and PN 0.108 against 0.383 fF to ENB, and a drain track beside the gate crossing gave INP to PO 0.157 against INN to PN 0.225 fF. When the jumpers swapped tracks, one crossed the axis on metal 2 and the other on metal 1, and OUTP and OUTN differed by 6 to 21 % to CLK, EN, BIAS and T. Each was mirrored about the axis on the same metals.

Via pads against metal 1 spacing
   The via1 metal 1 pads are wider than the 0.26 um via box, and the crossing levels of the jumpers first broke Magic's met1.2 rule. The levels and the jumpers' verticals were spread apart.

RPM lost from the GDS
   A GDS that Magic wrote after `drc style drc(full)` had been loaded lacked the RPM layer over the res_high_po loads, so they extracted as generic poly resistors. The script writes the GDS before it loads the full DRC style.

Control logic and model
-----------------------

These were met while ``column_ctrl`` and ``column_model`` were written, in the logic, flow and model benches and in the review's own small Icarus and OpenSTA benches. Timing figures of the logic come from OpenSTA or Icarus with the kit's Liberty. The checkerboard figures come from ``signoff sim`` of the checkerboard bench, with the sense core extracted and every other cell from its schematic.

Word line timed by the clock chain
   With WL a delay chain after the falling clock and SAE from the outside strobe, t_WS moved with the corner (0.54 ns at ff, about 0 at ss, for 0.35 ns at tt), because one delay cell slows 2.7 times from ff to ss and the strobe path barely moves. WL is now timed by the outside strobe wl_in through a gate path matched to SAE's, and the chain only guards the PRE_B-to-WL order.

Delay cells removed by the flow
   ORFS's buffer removal in global placement deleted every delay cell, and its clock tree builder rewired their inputs, because it follows the clock through the phase gates. The delay cells are set dont_touch before floorplanning, freed only while the tree is built, set again before timing repair, the phase nets are left out of the tree, and the flow bench counts the delay cells in the final netlist.

Word-line strobe against the slow access phase
   With wl_in 2.2 ns after the falling clock, the routed logic opened its access phase 0.56 ns after the strobe at the slow Liberty corner, so SAE would have come before WL. wl_in now comes 2.7 ns after the falling clock, and the flow times the access phase against it.

Write command changing at the clock edge
   With WE and WSEL built from the rising-edge registers, the next cycle's WSEL reached the pins with the old DIN while WE was still on, and only a 0.08 ns race at ff kept the old row's WL off first. The access controls now come from a copy of the command held from the falling clock.

Linear preamp in the model
   A linear preamp gave the model's latch about 3 V of input where the transistors' preamp outputs saturate near 0.6 V at the strobe of a full-split read. The model limits the preamp's output to a level fitted with its gain and time constant.

Model cells that toggled or were never written
   The first model flipped a cell whenever its 1-side bitline was below the trip level, so a cell that had emptied its 0 side before a write toggled every flip time, and it never wrote a cell whose value was unknown. A cell now flips towards the lower bitline, is lost when both bitlines are below its trip level, and is written from an unknown value when the write driver pulls one line.

Lost and late outputs in the cosimulation
   In one ss_cold checkerboard run d_cosim dropped one of two changes of column_ctrl's output vector 12 ps apart (a decode glitch of rsel), so neither column was selected and one read failed. The cosimulation top then handed its outputs over only after 100 ps without a change, which swallowed every glitch shorter than that, and with wl_in 2.7 ns after the clock falls it still moved one or two word-line edges at ss_cold. With a plain transport hand-off the WL15 edge of one read at ss_cold came 142 ps late (t_WS 0.062 ns at the pins, one read wrong), with no other output changing within 100 ps of it in the logic. The cause is in d_cosim: it posts an output exactly its delay after Icarus made it only while ngspice's step is shorter than that delay, and a longer step (the checkerboard allows 100 ps) truncates the step and posts the output up to a step late. d_cosim's delay is now 200 ps, twice the largest step, and the top hands every output over unfiltered. At ss_cold with wl_in 2.7 ns after the clock falls, t_WS at the pins is then 0.210 to 0.212 ns on every read, and no read is wrong (`signoff sim signoff/assaysense.toml checkerboard --corner ss_cold`, sense core extracted).

Write enable with the word line
   The order script timed "WE and WSEL rise before WL" against the access phase's own opening, which the outside strobe follows, and on the synthesized netlist it held by 0.84 ns. On the routed logic at the slow Liberty corner the write window opened two taps after the clock fell, 2.86 ns with the clock tree's latency, so WE reached the ports 4 ps before the strobed WL and WSEL 28 ps after it. The write window now opens with the access phase, one tap after the clock falls, and still shuts one tap after the clock rises. WE leads WL by 0.76 ns and WSEL by 0.73 ns at the pins at the slow corner, inverters included (the flow bench's timing of the routed logic).

Shared node names in the transistor-level logic run
   The first checkerboard with the routed column_ctrl at transistor level gave 64 bit errors, because the logic's inputs we and din shared node names with the column's pins WE and DIN. The logic's nodes now carry a prefix, and a test checks for the clash.
