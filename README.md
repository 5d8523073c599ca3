# assaysense

assaysense is one read column of the SRAM macro in a SKY130 microcontroller. It holds 32 custom 6T cells in 16 rows and two columns, precharges and equalizes both bitline pairs, and selects one pair through a PMOS 2:1 read mux onto the sense lines SL and SLB. A resistively loaded nfet_01v8_lvt differential pair amplifies the split ahead of a StrongARM latch, so the latch's own offset reaches the lines divided by the preamp's gain. An SR latch holds the result on DOUT until the next read. A write driver with an NMOS 2:1 write mux writes the selected cell.

```
 WL[15:0] ─────────────┐
                 ┌─────┴──────────────┐
                 │ 16 x 2 bitcell     │
 PRE_B ─────┐    │ array              │
            │    └─┬──┬────────┬──┬───┘
            │     BL0 BLB0    BL1 BLB1
 RSEL_B[1:0]┴─► precharge, equalize, PMOS read mux ──► SL, SLB
 WE, WSEL[1:0], DIN ─► write driver, NMOS write mux ──► BL0..BLB1
 PRE_B, SAE ──► sense_amp [ bias, strobe, sense_core ( preamp ──► StrongARM ) ] ──► SO, SOB ──► sr_latch ──► DOUT
```

## Blocks

Leaf cells are xschem schematics in `xschem/`. The sense core (`sense_core`, the preamp and the StrongARM latch) is also drawn in Magic by `layout/sense_core.tcl`, and every bench that holds it simulates its extraction (capacitance only). `sense_amp` is the level above the core, and the column (`netlist/column.spice`) is SPICE above the leaf cells, typed out by `scripts/gen_column.py` with the estimated wire loads of the array.

| Cell | Ports | Contents |
|---|---|---|
| `bitcell` | BL BLB WL VDD VSS | 6T cell at logic rules, storage nodes Q (BL side) and QB |
| `precharge` | BL0 BLB0 BL1 BLB1 SL SLB PRE_B RSEL_B0 RSEL_B1 VDD | PMOS precharge and equalize on both pairs and on SL, SLB, and the PMOS read mux |
| `write_driver` | DIN WE WSEL0 WSEL1 BL0 BLB0 BL1 BLB1 VDD VSS | NMOS pull-downs through the NMOS write mux |
| `sense_amp` | SL SLB PRE_B SAE SO SOB VDD VSS | bias, the latch strobe, `sense_core`, output buffers and the decision flag |
| `sense_core` (in `sense_amp`, drawn) | INP INN EN BIAS CLK OUTP OUTN VDD VSS | `preamp` and `strongarm`, joined by the inner nets PO and PN |
| `preamp` (in `sense_core`) | INP INN EN BIAS OUTP OUTN VDD VSS | nfet_01v8_lvt pair, res_high_po loads, tail source and switch |
| `strongarm` (in `sense_core`) | INP INN CLK OUTP OUTN VDD VSS | StrongARM latch, outputs reset high while CLK is low |
| `sr_latch` | SO SOB DOUT VDD VSS | DOUT set one stage after SOB falls and reset two stages after SO falls, with both DOUT and its complement driven, held by a keeper while SO and SOB are high. SO and SOB reach only gates. |
| `column` | WL0..WL15 PRE_B RSEL_B0 RSEL_B1 WE WSEL0 WSEL1 DIN SAE DOUT VDD VSS | the 16 x 2 array, the four periphery cells and the wire loads |
| `column_ctrl` (`rtl/`, SystemVerilog) | clk rst_n cs we addr[4:0] din wl_in sae_in dout, pre wl_b[15:0] rsel[1:0] we_b wsel_b[1:0] din_b sae_b q | the control logic, which drives the complement of each column pin into the inverters |
| `column_model` (`model/`, SystemVerilog) | as `column` | real-number model of the column, with its parameters from block runs at the corner |

A cell holds 1 when Q is high. Reading a 1 keeps BL and SL high, pulls BLB and SLB down, makes SOB fall and drives DOUT high.

The drawn core is 8.2 um wide, the slice pitch at which eight columns abut into the 16-column macro, and 63.0 um tall. From the top down it holds the two loads between dummy resistors, the lvt pair as a two-by-two common-centroid array of four-finger halves (3/0.3 um fingers) with a dummy at each row end, the tail section (enable inverter, reservoir, tail and switch) on the vertical axis, and the StrongARM latch mirrored about that axis. SL and SLB enter at the top on metal 3, and EN, CLK, OUTP, OUTN and BIAS leave at the bottom for the rest of `sense_amp`. EN and CLK run on the axis, and every coupling of a matched pair of nets (INP and INN, PO and PN, OUTP and OUTN, the latch's X and Y) to EN, to CLK and to each other agrees within 1.6 % in the extraction (`signoff extract signoff/sense_core.toml sense_core`). Every port and the inner nets PO and PN are labelled on metal.

![sense_core layout](doc/sense_core_layout.png)

## Operation

One access takes one 10 ns cycle of `column_ctrl`'s clock (100 MHz). The pin levels below are the column's own, which the benches reach through sky130_fd_sc_hd inverters. `column_ctrl` registers cs, we, addr and din on the rising clock, precharges while the clock is high and accesses while it is low. It drives the inverters' inputs, so each of its outputs is the complement of a column pin.

| Step | Time after the clock falls (ns) | Pins |
|---|---|---|
| Precharge | clock high, 5 ns | PRE_B low, RSEL_B of the column to be read low |
| Release | 0 | PRE_B rises and the sense bias turns on |
| Word line | set by wl_in, from 2.7 (the routed logic's timing at the slow corner) to 3.3, so that SAE ends before the clock rises | the selected WL rises, at least 100 ps after PRE_B at every corner |
| Sense (read) | WL + t_WS, t_WS = 0.2 ns, set by sae_in | SAE rises for 1.5 ns, and the bias and tail turn off once the latch has decided |
| Word line off (read) | WL + t_WS + 0.2 | WL falls with wl_in, 0.2 ns after SAE rises |
| Write | from the write window's opening, one delay tap after the clock falls, to one tap after the clock rises | WE and WSEL of the selected column rise before WL and fall after it, DIN changes only while every WL is off, and no SAE pulse reaches the column |

PRE_B falls only after the word line has fallen. A reset holds the column in precharge with every word line, write enable and sense enable off. Stop the clock high (precharge), which keeps the sense bias off. t_WS comes from the split that it must give: at least 50 mV at SAE on the floating lines for a cell 3 sigma below its mean read current at the slowest crossing (ss, 1.62 V, 105 C, high passives). There the nominal cell gives 182 mV at SAE with t_WS of 0.2 ns, and a cell at 55 uA (mean less 3 sigma) against the nominal 76.8 uA about 130 mV, scaled by the read current (access and bitcell benches at that crossing, `signoff sim crossings/crossings.toml`, sense core extracted). The access, energy, sense and offset benches drive the column pins from sources with the same order (WL 0.2 ns after PRE_B); the checkerboard bench runs `column_ctrl` itself. The datasheet, `doc/datasheet.rst`, gives the pins, their timing and every result for a macro designer.

## Results

The figures below were made by `.ci/run` on a clean clone of commit 078421e with an empty HOME, unless a table names another run. It took 29.5 minutes on 8 cores and ended SIGNOFF OPEN for `signoff/assaysense.toml`, with the read energy the only failing item (it stands in `signoff/pending`), and SIGNOFF PASS for `signoff/sense_core.toml`. In every run the sense core is its extracted layout and every other cell its schematic, with the column's estimated wire loads and the kit's models in ngspice. The model rows compare `column_model` with those transistors. The logic rows come from `column_ctrl`'s RTL and its synthesized netlist in Icarus, and the flow rows from its routed netlist. A second such run on commit e7aee4b, after the documents were written, took 25.9 minutes and gave the same verdicts and the same figures in every row. A third, on commit b4cc0bb, which changed documents and one row's description, took 38.2 minutes and gave the same again. A fourth, on commit 9e8e3a0, which took the wall-clock limits out of the project's own bench commands and tests, ran on two cores of this 8-core machine (`taskset -c 0,1`) and gave the same verdicts, the same figures in every row of `signoff/assaysense.toml`, and all three planted faults of `signoff/assaysense.toml` caught. It took 149.1 minutes and 294 CPU-minutes, which is over the 120 minutes that a CI run has on a two-core machine; by the times of their run folders, the 210 offset and 200 sense runs with mismatch took about 115 of those minutes. Those clones had no `../shared`, so their lock check was not applicable; `signoff lock` in the checkout passes.

| Row | Limit | Result | Where |
|---|---|---|---|
| Sense-path offset sigma, input-referred, untrimmed, on floating lines | at most 6 mV (stretch 4 mV) | 4.42 mV | tt, 50 mismatch samples |
| Sense enable to data out, 50 mV split at SAE on floating lines | at most 0.8 ns | 0.639 ns | worst of five corners (ss_cold) |
| Sense enable to data out, 50 mV split, `signoff/sense_core.toml` | at most 0.8 ns | met at five corners | SIGNOFF PASS |
| Word line to data out, whole column, first read after power-up included | at most 1.2 ns | 0.628 ns | tt |
| Word line to data out, whole column | at most 2.0 ns (stretch 1.5 ns) | 0.837 ns | worst of five corners (ss_cold) |
| Checkerboard and inverse, all 16 rows, 100 MHz | 0 bit errors | 0 | each of the five corners |
| Read energy per access, pins counted | at most 1.0 pJ | 1.026 pJ, missed | tt |
| Model's access time against the transistors | within 10 % | 1.84 % | worst of five corners (fs_cold) |
| Self-checking testbench of `column_ctrl` around the model | 0 failures | 0 | RTL, and the netlist with SDF at the slow and fast Liberty corners |
| Outputs unknown after reset | 0 | 0 | same |
| Worst setup slack of the routed logic | at least 0 ns | 0.517 ns | slow Liberty corner, 5 % derate |
| Worst hold slack, output order at the pins included | at least 0 ns | 0.079 ns | fast Liberty corner (write select off before precharge on) |
| Violations after detailed routing | 0 | 0 | |
| Offset sigma at the other corners | at most 6 mV | 5.92 mV | worst of four corners (fs_cold), 40 samples each, WL 0.2 ns after PRE_B |
| Flip point with no mismatch | within 1 mV | -0.22 to -0.25 mV | five corners |
| Model's split at SAE against the transistors | within 10 % | 6.63 % | worst of five corners (sf_hot) |
| Model's SAE to DOUT at a 10 mV split against the transistors | within 10 % | 2.88 % | worst of five corners (fs_cold) |
| Reads that end with the wrong DOUT | 0 | 0 | each of the five corners |
| Reads that end with the wrong DOUT, with mismatch | 0 | 0 | 40 samples at each of the five corners |
| Bias gate from SAE falling to the next precharge | at most 50 mV | 2.4 mV | worst of five corners (ss_cold) |
| Shortest SO or SOB pulse that DOUT keeps | at most 200 ps | 123 ps | worst of five corners (ss_cold) |
| Shortest SO or SOB pulse that DOUT keeps, with mismatch | at most 200 ps | 131 ps | 20 samples at ss_cold and fs_cold |
| Bitcell write margin, mean less 3 sigma | at least 100 mV | 187 mV | fs_cold, 50 samples |
| Bitcell read margin, mean less 3 sigma | at least 100 mV | 545 mV | worse of sf_hot and ss_cold, 50 samples |
| Bitcell read current, mean less 3 sigma | at least 40 uA | 68.4 uA | ss_cold, 50 samples |

The first thirteen rows are the specification's and the rest are the project's own. Four planted faults were caught: the dead decision flag (bias_off), the strobe resistors at twice their length (sense_delay), the read enable passed in a write (logic_bench) and the layout fault (LVS). `signoff run signoff/sense_core.toml` in the same run found zero DRC errors (the kit's KLayout deck and Magic's full rules), matched the layout to the schematic, met sense_delay at the five corners on the extracted core, and caught the planted layout fault. The drawn core is 8.2 by 63.0 um (516.6 um2), and its extraction carries 92 fF of wiring, 12.6 fF of it on PO and on PN and 14.8 fF on the pair's common source.

The sense, access, checkerboard, energy and model benches of the same run also print the figures below, per corner.

| Figure | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|
| SAE to DOUT, reading 0 / reading 1 (ns) | 0.423 / 0.434 | 0.621 / 0.639 | 0.331 / 0.339 | 0.500 / 0.510 | 0.383 / 0.396 |
| SAE to latch strobe (ns) | 0.188 | 0.278 | 0.144 | 0.209 | 0.177 |
| Strobe to SO or SOB, worse (ns) | 0.170 | 0.249 | 0.136 | 0.215 | 0.147 |
| SO or SOB to DOUT, worse (ns) | 0.071 | 0.106 | 0.057 | 0.079 | 0.068 |
| A_eff of the preamp at the strobe, a read that follows a read | 5.64 | 3.83 | 5.50 | 3.73 | 5.67 |
| A_eff at the strobe, first read after power-up | 4.87 | 3.24 | 4.90 | 2.61 | 5.32 |
| Preamp load current at the strobe, first read after power-up, over settled | 0.82 | 0.54 | 0.88 | 0.46 | 0.92 |
| Lines' common-mode drop from SAE to the strobe (mV) | 281 | 188 | 345 | 188 | 336 |
| Share of the split at SAE kept at the strobe | 0.49 | 0.55 | 0.50 | 0.54 | 0.49 |
| DOUT above VDD / below VSS as SO and SOB switch (mV) | 50 / 38 | 38 / 30 | 55 / 46 | 44 / 31 | 54 / 44 |
| Word line to data out (ns) | 0.628 | 0.837 | 0.534 | 0.710 | 0.589 |
| Word line to data out, model (ns) | 0.621 | 0.831 | 0.529 | 0.697 | 0.582 |
| Model's split at SAE, error (%) | 6.38 | 4.08 | 5.00 | 3.82 | 6.63 |
| Model's SAE to DOUT at 10 mV, error (%) | 2.17 | 2.38 | 0.42 | 2.88 | 0.50 |
| Least DOUT margin at the read sample, checkerboard (mV) | 900 | 810 | 990 | 810 | 990 |
| Least PRE_B to WL separation at the pins, checkerboard with `column_ctrl` (ns) | 0.841 | 1.679 | 0.463 | 1.680 | 0.582 |
| t_WS at the pins, checkerboard with `column_ctrl`, least / greatest (ns) | 0.202 / 0.203 | 0.207 / 0.209 | 0.200 / 0.202 | 0.203 / 0.204 | 0.201 / 0.203 |

Of the 1.026 pJ read at tt, the column's own VDD takes 0.839 pJ (0.229 of it in the preamp and its bias) and the input pins 0.187 pJ (PRE_B 0.061, SAE 0.059, RSEL_B 0.037, WL 0.027, WSEL 0.003). The read of 0 takes 0.974 pJ, because DOUT does not charge its load. The first read after power-up is the slowest read at every corner, because between reads the preamp pair's common source floats up and the tail first discharges it, so that read gets less gain at the strobe. The offset bench starts every sample from that state. One offset sample takes 22 to 34 s of CPU (median 25 s), a whole-column access or energy run about 5.5 s, a model run 79 to 101 s, a 128-cycle checkerboard with `column_ctrl` in d_cosim 143 to 159 s, and the flow 104 s.

`make checkerboard-gates` runs the checkerboard at tt with the flow's routed `column_ctrl` at transistor level in place of d_cosim. It last ran on the sources of commit 34f04b0, with that commit's timing (t_WS 0.35 ns, a 1.0 ns SAE pulse, the write window two taps after the clock fell): 0 bit errors of DOUT and q in 1049 s of CPU. It was not run again with the present timing.

### Mismatch with other seeds

The mismatch rows of the sense path were run again with seeds other than CI's, on the floating-line benches with the core extracted.

| Run | Figure | Result |
|---|---|---|
| `signoff sim signoff/assaysense.toml offset sense capture --seed 4242`, commit 468e5ee, stopped once its offset samples had run, with each sigma taken from the samples' printed offsets | offset sigma, 50 samples at tt | 3.85 mV |
| same | offset sigma, 40 samples at ff_hot, ss_cold, fs_cold and sf_hot | 3.83, 5.00, 5.59 and 3.88 mV |
| `signoff sim signoff/assaysense.toml sense capture --seed 4242`, commit 468e5ee | reads wrong, 40 samples at each of the five corners | 0 |
| same | shortest pulse kept, 20 samples at ss_cold and fs_cold | 129 ps at most |
| `signoff sim signoff/assaysense.toml offset --corner ss_cold --samples 40 --seed S`, seeds 4242 and 777, an earlier core and sense amplifier of this work | offset sigma at ss_cold | 4.99 and 4.44 mV, with 2 of 40 samples of seed 777 failing the 0.5 mV metastability window, which led to the 1.5 ns SAE pulse |
| `make offset300`, signoff's default seed, commit 468e5ee | offset sigma, 300 samples at tt | 4.29 mV (mean -0.63 mV) |

No sample of the runs on commit 468e5ee failed. A 50-sample estimate of sigma scatters by about 10 %. The stretch limit of 4 mV is met at tt with seed 4242 over 50 samples and missed over 300 samples with the default seed. The slow-NMOS corners fs_cold and ss_cold are the widest, 5.0 to 5.9 mV over the seeds run with WL 0.2 ns after PRE_B, inside the 6 mV row but over the plan's 4.5 mV design target: there the first read's preamp gain is lowest (A_eff 2.6 at fs_cold). A 10 um bias foot switch raised that gain to 3.7 at fs_cold (sense bench on a copy, extracted core) but added 0.046 pJ to the read, which already misses its limit, so it was not taken.

### Crossings

`make crossings` runs each block's shortest bench at four crossings of the specification's ranges that no corner holds: ss at 1.62 V and 105 C with high passives, ff at 1.62 V and 105 C, ss at 1.62 V and -40 C with low passives, and ff at 1.98 V and 105 C with high passives. Every row was met there on the sources of commit 468e5ee. The worst figures were 0.606 ns SAE to DOUT and 0.799 ns WL to DOUT (both ss at 105 C), 4.97 mV offset sigma over 20 samples (ss at -40 C with low passives), 55.1 uA cell read current (ss at 105 C), 123 ps for the shortest pulse kept, and no bit error in the checkerboard with `column_ctrl`. `doc/crossings.rst` gives every figure and the run that made it.

## Using it

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and Icarus's d_cosim bridge (ivlng), xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenSTA, the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which this project needs as a tool. `signoff` holds every figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, netlists every leaf cell with xschem into `build/xschem/`, draws the sense core, types out the column and its decks, runs the column benches at tt and prints the results table |
| `make test` | runs the pytest tests and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | draws the sense core into `build/layout/sense_core.gds` with Magic, which fails on any DRC error in Magic's full rules |
| `make layout-png` | plots the layout into `doc/sense_core_layout.png` |
| `make crossings` | runs each block's shortest bench at the four crossings, outside CI, into `build/crossings/` |
| `make logic` | synthesises `column_ctrl` with Yosys into `build/logic/` and writes its SDF at three Liberty corners with OpenSTA (part of the build) |
| `make cosim` | compiles the checkerboard's Icarus top around that netlist for d_cosim (part of the build) |
| `make flow` | takes `column_ctrl` through the stock ORFS flow on sky130hd into `build/flow/` and times it |
| `make checkerboard-gates` | runs the checkerboard at tt with the flow's routed `column_ctrl` as the kit's cells at transistor level, outside CI (about 18 minutes) |
| `make offset300` | runs the offset bench over 300 mismatch samples at tt, outside CI |
| `make datasheet-runs`, `make datasheet` | make the datasheet's records (operating point, noise, the model at the corners and over supply and temperature) and write its figures and plots |

While you work on one bench, run it at one corner with `signoff sim signoff/assaysense.toml BENCH --corner tt`.

## Benches

| Bench | Kind | What it measures |
|---|---|---|
| `offset` | command, `python3 -m assaysense.offset` | the signed split at SL, SLB at the SAE pin's rise at which the decision flips, by bisection to 0.1 mV inside one ngspice session per mismatch sample. The split is drawn from one precharged bitline by a current that stops before SAE, with every word line off, so both lines float on the selected pair's 16 cells, the wire, the read mux and the preamp's input, as in the column, and the pins are driven through the column's inverters with its timing. Each trial lets SAE fall and the next precharge start, and fails where DOUT loses the decided bit, an output stage does not follow its latch, or a decision changes when repeated. A latch still resolving within 0.5 mV of the flip point is recorded as the sample's metastable window. It also prints the lines' common-mode drop from SAE to the strobe and the share of the split kept at the strobe. |
| `sense` | deck | SAE to DOUT with a 50 mV split at SAE placed on the floating lines in the same way, reading 1, 0, 1 and 0, so every read after the first moves DOUT. It prints the reads that end wrong, the bias gate after the decision, DOUT beyond the rails, A_eff and the preamp load current at the strobe (first read and settled), the lines' common-mode drop and the share of the split kept at the strobe, and the SAE-to-strobe, strobe-to-SO and SO-to-DOUT delays |
| `capture` | deck | the shortest SOB and SO low pulse, at the pins, that the output latch keeps, by bisection inside one ngspice run, with SO and SOB driven through inv_2 and DOUT loaded as in the column |
| `access` | deck, whole column | WL to DOUT, the worse of reading 0 and reading 1 over three reads, the first after power-up included (DOUT starts opposite to it), each later read following a read of the opposite value |
| `energy` | deck, whole column | charge over one whole read cycle that follows a read, from the column's own VDD and into its input pins, measured by a 0 V source between each driver and its pin (only the current into the pin counts), with the pins by group and the preamp's share taken from the drop across its loads and a replica load on its own supply |
| `checkerboard` | deck, whole column and `column_ctrl` | checkerboard and its inverse written and read on all 32 cells at 100 MHz, with `column_ctrl`'s netlist and the SDF of the nearest Liberty corner in Icarus inside ngspice (d_cosim) driving the inverters; bit errors of DOUT and q, the least DOUT margin, t_WS and the least PRE_B-to-WL separation at the pins |
| `bitcell` | deck | write margin, read margin and read current of one cell with mismatch |
| `noise` | deck | the preamp's gain, time constant and integrated noise from `.noise`, an estimate for the clocked path |
| `model` | command, `python3 -m assaysense.model` | short block runs at the corner give the model's parameters (cell read current and turn-on delay, line capacitances, preamp gain, time constant and limit, SAE-to-strobe delay, latch delay and regeneration time constant, systematic offset, output delays, write current, trip level and flip time); the model replays the pin edges of three whole-column runs in Icarus and is compared with each: WL to DOUT (`access_error_pct`), the split at SAE with the word line ended at SAE (`split_error_pct`), and SAE to DOUT at a 10 mV split on floating lines (`small_split_error_pct`) |
| `logic` | command, `python3 -m assaysense.logic`, no corners | the self-checking testbench of `column_ctrl` around the model (checkerboard, inverse and random data on all 32 cells, sae_in in every cycle, writes and idle cycles), on the RTL and on the netlist with SDF at the slow and fast Liberty corners, and the reset test; `failures`, `unknown_outputs` |
| `flow` | command, `python3 -m assaysense.flow`, no corners | the ORFS flow; worst setup slack, worst hold slack including every output-order margin, route violations, and the delay cells kept. The order margins between outputs are taken at the column pins: each port's arrival plus its pin inverter's delay from the kit's Liberty, at the port's slew and the pin's load, with the 5 % derate |

Python with numpy and scipy reads the waveforms that the decks write and prints the figures (`assaysense/`). Its tests are in `tests/`.

## Status

The column is built as transistors and works at all five corners and the four crossings, with mismatch where it can fail, and with the sense core drawn at the slice pitch and extracted. The column model, the control logic with its testbench, reset test and flow, the checkerboard driven by that logic, and the datasheet are built. Four faults are planted as patches that `signoff run` applies to a copy: a dead decision flag in `sense_amp` (caught by the bias_off row), two input-pair fingers wired to the other half's output in the layout script (caught by LVS), the strobe replica resistors drawn at twice their length (the model's SAE-to-strobe delay moves, and sense_delay catches it), and a held read enable that passes sae_in in a write (caught by the logic bench). The bias is a resistor into a diode and is not self-biased, and the column has no feedback amplifier, so no start-up or stability row applies.

What is still open is a row of `signoff/pending`, which `make test` prints:

- the read energy, 1.026 pJ at tt against the 1.0 pJ limit, after three recorded attempts;
- the preamp's gain at the strobe on the first read after power-up, under the plan's 3.3 at fs_cold, ss_cold and three crossings (a project row, not the specification's);
- the self-timed mode with its replica column, and the 16-column macro;
- the drawings of every leaf but the sense core, and the column stacked and extracted by abutment, whose locked limits are copied but not yet included.

## Folders

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `layout/` | the Magic script of the sense core |
| `netlist/` | the column in SPICE |
| `benches/` | ngspice decks |
| `assaysense/` | measurement code |
| `scripts/` | netlisting, the generators of the column and its decks, the routed-netlist converter, the datasheet figures and the layout plot |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs, kept out of CI |
| `tests/` | pytest tests, their cases, and the planted faults in `tests/faults/` |
| `rtl/` | `column_ctrl` |
| `model/` | `column_model` and its replay testbench |
| `tb/` | the testbench and reset test of `column_ctrl`, and the checkerboard's cosimulation top |
| `flow/` | the ORFS configuration, constraints and timing scripts of `column_ctrl` |
| `datasheet/` | the configuration of the datasheet's records, kept out of CI |
| `doc/` | datasheet, design review, design failures, crossing results and plots |
