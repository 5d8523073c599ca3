# assaysense

assaysense is one read column of the SRAM macro in a SKY130 microcontroller. It holds 32 custom 6T cells in 16 rows and two columns, precharges and equalizes both bitline pairs, and selects one pair through a PMOS 2:1 read mux onto the sense lines SL and SLB. A resistively loaded nfet_01v8_lvt differential pair amplifies the split about five times ahead of a StrongARM latch, so the latch's own offset is divided by that gain and a small bitline split is enough. An SR latch holds the result on DOUT until the next read. A write driver with an NMOS 2:1 write mux writes the selected cell.

```
 WL[15:0] ─────────────┐
                 ┌─────┴──────────────┐
                 │ 16 x 2 bitcell     │
 PRE_B ─────┐    │ array              │
            │    └─┬──┬────────┬──┬───┘
            │     BL0 BLB0    BL1 BLB1
 RSEL_B[1:0]┴─► precharge, equalize, PMOS read mux ──► SL, SLB
 WE, WSEL[1:0], DIN ─► write driver, NMOS write mux ──► BL0..BLB1
 PRE_B, SAE ──► sense_amp [ bias, preamp ──► strobe ──► StrongARM ] ──► SO, SOB ──► sr_latch ──► DOUT
```

## Blocks

Leaf cells are xschem schematics in `xschem/`. The column (`netlist/column.spice`) is SPICE above them, typed out by `scripts/gen_column.py` with the estimated wire loads of the array.

| Cell | Ports | Contents |
|---|---|---|
| `bitcell` | BL BLB WL VDD VSS | 6T cell at logic rules, storage nodes Q (BL side) and QB |
| `precharge` | BL0 BLB0 BL1 BLB1 SL SLB PRE_B RSEL_B0 RSEL_B1 VDD | PMOS precharge and equalize on both pairs and on SL, SLB, and the PMOS read mux |
| `write_driver` | DIN WE WSEL0 WSEL1 BL0 BLB0 BL1 BLB1 VDD VSS | NMOS pull-downs through the NMOS write mux |
| `sense_amp` | SL SLB PRE_B SAE SO SOB VDD VSS | bias, `preamp`, the latch strobe, `strongarm`, output buffers and the decision flag |
| `preamp` (in `sense_amp`) | INP INN EN BIAS OUTP OUTN VDD VSS | nfet_01v8_lvt pair, res_high_po loads, tail source and switch |
| `strongarm` (in `sense_amp`) | INP INN CLK OUTP OUTN VDD VSS | StrongARM latch, outputs reset high while CLK is low |
| `sr_latch` | SO SOB DOUT VDD VSS | DOUT one stage after SO or SOB falls, held by a NAND latch |
| `column` | WL0..WL15 PRE_B RSEL_B0 RSEL_B1 WE WSEL0 WSEL1 DIN SAE DOUT VDD VSS | the 16 x 2 array, the four periphery cells and the wire loads |

A cell holds 1 when Q is high. Reading a 1 keeps BL and SL high, pulls BLB and SLB down, makes SOB fall and drives DOUT high.

## Operation

One access takes 10 ns (100 MHz). The pin levels below are the column's own, which the benches reach through sky130_fd_sc_hd inverters.

| Step | Time in the cycle (ns) | Pins |
|---|---|---|
| Precharge | 0 to 5.0 | PRE_B low, RSEL_B of the column to be read low |
| Release | 5.0 | PRE_B rises and the sense bias turns on |
| Word line | 5.2 | the selected WL rises at least 100 ps after PRE_B |
| Sense (read) | WL + t_WS, t_WS = 0.35 ns | SAE rises for 1.0 ns, and the bias and tail turn off once the latch has decided |
| Word line off (read) | WL + 1.5 | WL falls |
| Write | 5.2 to 8.8 | WE and WSEL of the selected column rise with WL and fall 0.3 ns after it, DIN is set at the cycle start, and no SAE pulse is sent |

PRE_B falls only after the word line has fallen. Stop the clock with PRE_B low (precharge), which keeps the sense bias off.

## Results

Every figure below comes from the schematic (xschem netlists of the leaf cells, the column netlist with its estimated wire loads, and the kit's models in ngspice). They were made by `signoff run signoff/assaysense.toml` inside `.ci/run` on a clean clone of commit 5df2a2a. No layout has been extracted yet, so no figure is from an extracted layout.

| Row | Limit | Result | Where |
|---|---|---|---|
| Sense-path offset sigma, input-referred, untrimmed | at most 6 mV (stretch 4 mV) | 3.89 mV | tt, 50 mismatch samples |
| Sense enable to data out, 50 mV bitline split | at most 0.8 ns | 0.573 ns | worst of five corners (ss_cold) |
| Word line to data out, whole column | at most 1.2 ns | 0.713 ns | tt |
| Word line to data out, whole column | at most 2.0 ns (stretch 1.5 ns) | 0.900 ns | worst of five corners (ss_cold) |
| Checkerboard and inverse, all 16 rows, 100 MHz | 0 bit errors | 0 | each of the five corners |
| Read energy per access | at most 1.0 pJ | 0.831 pJ | tt |
| Bitcell write margin, mean less 3 sigma | at least 100 mV | 187 mV | fs_cold, 50 samples |
| Bitcell read margin, mean less 3 sigma | at least 100 mV | 545 mV | worse of sf_hot and ss_cold, 50 samples |
| Bitcell read current, mean less 3 sigma | at least 40 uA | 68.4 uA | ss_cold, 50 samples |

The last three rows are the project's own. The model, logic and flow rows are not measured yet and stand in `signoff/pending`.

The sense and checkerboard benches of the same run also print the figures below, per corner.

| Figure | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|
| SAE to DOUT, reading 0 / reading 1 (ns) | 0.373 / 0.357 | 0.573 / 0.531 | 0.285 / 0.278 | 0.459 / 0.419 | 0.332 / 0.328 |
| SAE to latch strobe (ns) | 0.144 | 0.224 | 0.103 | 0.166 | 0.132 |
| Strobe to SO or SOB, worse (ns) | 0.151 | 0.214 | 0.123 | 0.184 | 0.135 |
| SO or SOB to DOUT, worse (ns) | 0.084 | 0.140 | 0.064 | 0.114 | 0.071 |
| A_eff of the preamp at the strobe | 5.08 | 5.04 | 4.53 | 4.80 | 4.67 |
| Tail current at the strobe, first read after power-up, over settled | 1.016 | 1.010 | 1.007 | 0.992 | 1.025 |
| Word line to data out (ns) | 0.713 | 0.900 | 0.627 | 0.794 | 0.673 |
| Least DOUT margin at the read sample (mV) | 900 | 810 | 989 | 810 | 990 |
| Least PRE_B to WL separation at the pins (ps) | 183 | 176 | 186 | 181 | 184 |

Of the 0.831 pJ read at tt, the preamp and its bias take 0.195 pJ. The SL split at the strobe is about 35 mV for a 50 mV bitline split, because the preamp's input loads the sense lines. One offset sample takes about 6 s of CPU, a whole-column access or energy run about 4.5 s, and a 128-cycle checkerboard about 60 to 70 s.

## Using it

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45, xschem, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which this project needs as a tool. `signoff` holds every figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, netlists every leaf cell with xschem into `build/xschem/`, types out the column and its decks, runs the column benches at tt and prints the results table |
| `make test` | runs the pytest tests and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

While you work on one bench, run it at one corner with `signoff sim signoff/assaysense.toml BENCH --corner tt`.

## Benches

| Bench | Kind | What it measures |
|---|---|---|
| `offset` | command, `python3 -m assaysense.offset` | the signed SL, SLB split at which the decision flips, by bisection to 0.1 mV inside one ngspice session per mismatch sample |
| `sense` | deck | SAE to DOUT with a 50 mV bitline split through the read mux, both polarities, with the tail current at the strobe on the first read after power-up, A_eff at the strobe, and the SAE-to-strobe, strobe-to-SO and SO-to-DOUT delays |
| `access` | deck, whole column | WL to DOUT, the worse of reading 0 and reading 1, each read following a read of the opposite value |
| `energy` | deck, whole column | charge from the column's own VDD over one whole read cycle that follows a read |
| `checkerboard` | deck, whole column | checkerboard and its inverse written and read on all 32 cells at 100 MHz, bit errors, the least DOUT margin and the least PRE_B-to-WL separation |
| `bitcell` | deck | write margin, read margin and read current of one cell with mismatch |

Python with numpy and scipy reads the waveforms that the decks write and prints the figures (`assaysense/`). Its tests are in `tests/`.

## Status

The column is built as transistors on the schematic and works at all five corners. The layout of the sense core, the column model, the control logic and its flow, and the planted faults are not built yet. Each of them, and every limit not yet met, is a row of `signoff/pending`, which `make test` prints. The bias is a resistor into a diode and is not self-biased, and the column has no feedback amplifier, so no start-up or stability row applies.

## Folders

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `netlist/` | the column in SPICE |
| `benches/` | ngspice decks |
| `assaysense/` | measurement code |
| `scripts/` | netlisting and the generators of the column and its decks |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests and their cases |
| `doc/` | design review and design failures |
