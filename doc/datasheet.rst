assaysense read column
======================

assaysense is one read column of an SRAM macro in SKY130. It holds 32 6T cells in 16 rows and two columns, precharges and equalizes both bitline pairs while PRE_B is low, and connects one pair through a PMOS 2:1 read mux to the sense lines SL and SLB. A resistively loaded nfet_01v8_lvt differential pair amplifies the split ahead of a StrongARM latch, so the latch's own offset reaches the bitlines divided by the preamp's gain. An SR latch holds the result on DOUT until the next read. A write driver with an NMOS 2:1 write mux writes the selected cell. The control logic ``column_ctrl`` registers a command on the rising clock, precharges while the clock is high and accesses while it is low.

The column works from 1.62 to 1.98 V and from -40 to 105 C at a 100 MHz cycle. The offset has no trim.

Every figure below names the run that made it and says where it comes from: the schematic (every cell from its xschem schematic), the extracted core (the drawn ``sense_core`` extracted for capacitance, every other cell from its schematic), or the model (``column_model`` in Icarus, with parameters from block runs at the same corner). The column's benches all hold the extracted core unless a row says schematic.

Pins
----

The column's own pins are below. A macro drives them through sky130_fd_sc_hd inverters, as the benches do, so ``column_ctrl`` drives the complement of each.

.. list-table::
   :header-rows: 1
   :widths: 16 8 44 32

   * - Pin
     - Dir
     - Function
     - Bench driver and load
   * - WL0 to WL15
     - in
     - Word line of a row, active high
     - inv_2 from 1 kohm
   * - PRE_B
     - in
     - Precharge and equalize both pairs and SL, SLB while low. Its rise turns the sense bias on.
     - inv_4 from 1 kohm
   * - RSEL_B0, RSEL_B1
     - in
     - Read mux select of each column, active low
     - inv_2 from 1 kohm
   * - WE
     - in
     - Write enable, active high
     - inv_1 from 1 kohm
   * - WSEL0, WSEL1
     - in
     - Write mux select of each column, active high
     - inv_2 from 1 kohm
   * - DIN
     - in
     - Write data, high writes 1 (Q high)
     - inv_1 from 1 kohm
   * - SAE
     - in
     - Sense enable, a pulse of 1.5 ns. It turns the preamp tail on and strobes the latch after a replica of the preamp's RC.
     - inv_4 from 1 kohm
   * - DOUT
     - out
     - Read data, held until the next read
     - sky130_fd_sc_hd__inv_4 input and 5 fF
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     -

``column_ctrl`` has these ports.

.. list-table::
   :header-rows: 1
   :widths: 16 8 76

   * - Port
     - Dir
     - Function
   * - clk
     - in
     - 100 MHz. High is the precharge phase and low the access phase.
   * - rst_n
     - in
     - Asynchronous reset, active low. While it is low the column is held in precharge with every word line, write enable and sense enable off.
   * - cs, we, addr[4:0], din
     - in
     - Command, registered on the rising clock. addr[4:1] is the row and addr[0] the column. A cycle with cs low is idle.
   * - wl_in
     - in
     - Word-line timing strobe from outside, once in every access phase
   * - sae_in
     - in
     - Sense timing strobe from outside, once in every access phase. It reaches SAE only in a registered read.
   * - dout
     - in
     - The column's DOUT
   * - pre, wl_b[15:0], rsel[1:0], we_b, wsel_b[1:0], din_b, sae_b
     - out
     - Complements of PRE_B, WL, RSEL_B, WE, WSEL, DIN and SAE, into the inverters
   * - q
     - out
     - DOUT registered on the rising clock that ends a read. It holds through write and idle cycles.

Timing
------

One access takes one 10 ns clock cycle. The first half precharges, and the second accesses.

::

   clk     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________________________/‾‾‾‾
   PRE_B   \_____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
   wl_in   ______________________________________/‾‾‾‾‾‾‾‾‾‾‾\_______________
   WL      _______________________________________/‾‾‾‾‾‾‾‾‾‾‾\______________
   SAE     ___________________________________________/‾‾‾‾‾‾‾\______________
   DOUT    ==========old data===============================X====new data====
   q       ==========previous read's data=========================X==========

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Value
     - Where it is set
   * - Cycle
     - 10 ns
     - clk
   * - PRE_B rise to WL rise, at the pins
     - at least 100 ps at every corner
     - ``column_ctrl`` guard chain, timed by the flow
   * - t_WS, WL to SAE at the pins
     - 0.2 ns
     - sae_in less wl_in, through gate paths matched within 30 ps
   * - SAE width
     - 1.5 ns
     - sae_in
   * - WL width, read
     - t_WS + 0.2 ns, so WL falls 0.2 ns after SAE rises
     - wl_in
   * - WE and WSEL around WL, write
     - open before WL rises, close after WL falls
     - ``column_ctrl`` write window
   * - DIN
     - changes only while every WL is off
     - ``column_ctrl`` held command
   * - WL to DOUT
     - 0.63 ns at tt, 0.84 ns worst (ss_cold)
     - see Results

Give wl_in 2.7 to 3.3 ns after the clock falls, and sae_in 0.2 ns after wl_in for 1.5 ns. The flow times the routed logic at the slow corner for a wl_in 2.7 ns after the clock falls. The rising clock that ends the access phase cuts SAE and registers q, so a wl_in later than 3.3 ns leaves sae_in's pulse unfinished when the clock rises. End a read's wl_in 0.2 ns after sae_in rises. The logic testbench and the CI checkerboard use these widths, with wl_in 2.7 ns after the clock falls. t_WS sets the split at SAE, the cell's read current over the capacitance of the bitline, the read mux and SL. It is chosen so that a cell 3 sigma below its mean read current gives at least 50 mV at SAE on the floating lines at the slowest crossing, ss at 1.62 V and 105 C with high passives. There a nominal cell (76.8 uA) gives 182 mV at SAE with t_WS of 0.2 ns, and the cell at mean less 3 sigma (55 uA) about 130 mV, scaled by its read current (access and bitcell benches at that crossing, `signoff sim crossings/crossings.toml`, extracted core), so the 50 mV that the sense row assumes is met 2.6 times over. The lines carry 72 to 74 fF from WL to SAE (model bench, extracted core): the preamp's input adds most of its capacitance only once the tail is on. Stop the clock high (precharge), which keeps the sense bias off. A read that follows the clock's restart is the slowest (see Results).

Results
-------

Every row of the specification and every row of the project's own is judged by ``signoff run`` in CI at the five corners below. The table after them gives each row's worst value at each corner, from the CI run on a clean clone of commit b4cc0bb, which gave the same figures as the run on commit 078421e and ended SIGNOFF OPEN with the read energy as its only failing row, listed in signoff/pending. Rows with mismatch give the statistic of their samples, and the bitcell rows the mean less 3 sigma. Rows at one corner are the specification's typical rows, the mismatch rows at their tightest corners, and the logic and flow rows, which no transistor corner bears on.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - Passives
   * - tt
     - tt
     - 1.80
     - 25
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_hot
     - ff
     - 1.98
     - 105
     - low
   * - fs_cold
     - fs (slow NMOS, fast PMOS)
     - 1.62
     - -40
     - typical
   * - sf_hot
     - sf (fast NMOS, slow PMOS)
     - 1.98
     - 105
     - typical

.. include:: datasheet_rows.rst

.. figure:: access_corners.png

   WL to DOUT at the five corners, transistors against the model (left), and the model over supply and temperature at the tt and ss processes (right). ``make datasheet-runs`` on the sources of commit 468e5ee, extracted core. The model is within 1.9 % of the transistors at every corner and 2.1 % over the sweeps.

.. figure:: read_tt.png

   One read of 1 that follows a read of 0 at tt: SL, SLB and the preamp outputs (top), WL, SAE, the latch strobe and DOUT (bottom). The access run inside the model bench of the same ``make datasheet-runs``, extracted core.

The model is also compared with the transistors on two figures that its read model moves: the split at SAE with the word line ended at SAE, which scales with the cell current over the line capacitance, and SAE to DOUT at a 10 mV split placed on the floating lines, where the preamp does not clip and its gain, time constant and offset and the latch's regeneration set the delay. The model bench in the same ``make datasheet-runs`` gave these errors, extracted core.

.. list-table::
   :header-rows: 1

   * - Where
     - WL to DOUT (%)
     - Split at SAE (%)
     - SAE to DOUT at 10 mV (%)
   * - tt
     - 1.68
     - 6.38
     - 2.17
   * - ss_cold
     - 1.21
     - 4.08
     - 2.38
   * - ff_hot
     - 1.34
     - 5.00
     - 0.42
   * - fs_cold
     - 1.84
     - 3.82
     - 2.88
   * - sf_hot
     - 1.66
     - 6.63
     - 0.50
   * - worst over 1.62 to 1.98 V and -40 to 105 C at tt
     - 2.05
     - 7.03
     - 2.54
   * - worst over the same at ss
     - 1.81
     - 7.36
     - 2.38

The model's split sits 4 to 7 % below the transistors' on reads that follow a read, which is not explained. A quarter less cell current moves the split error by 25 % and a quarter less line capacitance by 33 %, where the WL-to-DOUT error does not move (model bench tests).

Offset
------

The sense-path offset is the split at SL, SLB at the SAE pin's rise at which the decision flips, with both lines floating as the column leaves them: the split is drawn from one precharged bitline, with every word line off, by a current that stops before SAE, and nothing holds either line while the preamp turns on. When the tail turns on, the pair's gate charge comes from the lines, so their common mode falls by 233 to 282 mV at tt and only 0.47 to 0.54 of the split at SAE is left at the strobe. A 300-sample run at tt (``make offset300``, signoff's default seed, sources of commit 468e5ee, extracted core) gave a sigma of 4.29 mV and a mean of -0.63 mV. With no mismatch the flip point is -0.24 mV. The budget below takes the kit's mismatch coefficients from its model files, the pair's operating point at tt from the schematic, and the gain from the sense bench at tt (``make datasheet-runs``).

V_OS = sqrt((V_OV/2 x dR/R)^2 + (V_OV/2 x d(W/L)/(W/L))^2 + dVt^2 + (sigma_latch / A)^2)

The offset is referred to the split at SAE, so A is the gain from that split to the preamp's output at the strobe: A_eff at the strobe times the share of the split kept there, taken on the first read after power-up, which every offset sample starts from.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Term
     - Kit numbers and design
     - Sigma (mV)
   * - dVt of the lvt pair
     - 5.456 mV um per device, W/L = 24/0.3 um, so 2.03 mV per device and sqrt(2) for the pair
     - 2.88
   * - V_OV/2 x dR/R of the loads
     - res_high_po 1.41 x 17.8 um: body 2.06 % um over sqrt(area), two-contact head 6.3 % over sqrt(width), 0.66 % for the pair. V_OV = 2 I_D / g_m = 103 mV in moderate inversion.
     - 0.34
   * - V_OV/2 x d(W/L)/(W/L)
     - the lvt model has no mismatch term for W/L
     - 0 in simulation
   * - Latch over A, budget
     - latch sigma at its 10 mV line, A = 4.87 x 0.486 = 2.37
     - 4.23
   * - Total, budget
     -
     - 5.12
   * - Latch over A, what the run leaves
     - sqrt(4.29^2 - 2.88^2 - 0.34^2), so the latch's own sigma is about 7.5 mV
     - 3.17
   * - Monte Carlo, 300 samples
     -
     - 4.29

The pair's threshold mismatch and the latch share the offset about equally, because the floating lines halve the split before the strobe. The run's sigma is 16 % under the budget, because the latch's sigma is under its 10 mV line. The offset meets the 6 mV row but not the 4 mV stretch row. The other corners are in the results table, run with WL 0.2 ns after PRE_B. With seed 4242 the sigma was 3.85 mV at tt over 50 samples and 3.83, 5.00, 5.59 and 3.88 mV at ff_hot, ss_cold, fs_cold and sf_hot over 40 (README names the run). The slow NMOS corners are the widest, because the first read's preamp gain is lowest there (A_eff 2.6 at fs_cold), so their margin to the 6 mV row is small, and both miss the plan's design target of 4.5 mV. At the least PRE_B-to-WL spacing of 100 ps the first read's gain is lower, and the sigma at fs_cold exceeds 6 mV: A_eff 2.42 against 2.61 at 0.2 ns, and 6.36 mV against 5.92 mV over CI's 40 samples (sense and offset benches at fs_cold on the sources of commit 30de69c with WL 0.1 ns after PRE_B, extracted core).

.. figure:: offset_histogram.png

   Offset of 300 mismatch samples at tt, floating lines, extracted core, with a Gaussian of the samples and one of the budget's sigma, both about the samples' mean.

The split that reaches the latch is far larger than the offset. The model reads a cell with an offset moved from the mean by k sigma against each value, and the plot gives the largest k that still reads right against t_WS at each corner and at ss, 1.62 V, 105 C. At t_WS = 0.2 ns the least margin is 74 sigma (ss, 1.62 V, 105 C), and even with SAE at WL it is 27 sigma. These figures come from the model, which has no term for the split lost as the tail turns on, and rest on the offset's Gaussian tail.

.. figure:: offset_margin.png

   Offset margin in sigma against t_WS, from the model (``make datasheet``, parameters from ``make datasheet-runs``).

Common-mode ceiling and gain
----------------------------

With SL and SLB at VDD the pair stays saturated while the drop across a load, (I/2) R_D, is under the pair's own threshold at its operating point, body effect included. The ``ceiling`` bench reads both from the schematic's operating point with the tail on (``make datasheet-runs``).

.. list-table::
   :header-rows: 1

   * - Corner
     - (I/2) R_D (mV)
     - Vt of the pair (mV)
     - Ratio
   * - tt
     - 233
     - 707
     - 0.33
   * - ss_cold
     - 176
     - 762
     - 0.23
   * - ff_hot
     - 347
     - 638
     - 0.54
   * - fs_cold
     - 186
     - 775
     - 0.24
   * - sf_hot
     - 281
     - 626
     - 0.45

The ratio is at most 0.54, at ff_hot, against the design's 0.8. The small-signal gain of the extracted core is 4.21 at tt with a 129 ps time constant into the latch's input (``noise`` bench). The gain at the strobe, A_eff, is 4.87 on the first read after power-up and 5.66 on a read that follows a read at tt, and falls to 2.6 and 3.7 at fs_cold (sense bench, extracted core).

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in transient. The sense path's input noise is therefore an estimate from ``.noise`` on the preamp, biased as it is before the strobe, with the latch's input pair as its load. At tt the extracted core's integrated output noise is 1.35 mV rms, or 0.32 mV rms at the input (``noise`` bench in ``make datasheet-runs``, which CI does not run because no row uses it). That is the settled preamp's noise, more than it has built up by the strobe, and under a tenth of the offset sigma. The latch's own noise reaches the input divided by the gain and is not estimated separately.

Read and write margins
----------------------

The bitcell bench measures, with 50 mismatch samples, the write margin (bitline trip voltage) at fs_cold, the read margin (trip point of the 1 side less the read bump on the 0 side) at sf_hot and ss_cold, and the read current at ss_cold, each as the mean less 3 sigma, on the schematic (results table). At the crossings the least are 247 mV of write margin, 535 mV of read margin and 55.1 uA of read current (crossings document). The model's write takes the write driver's current into a precharged bitline and the cell's trip level and flip time, from the model bench.

Energy
------

Read energy is the charge drawn over one whole read cycle that follows a read, precharge included, the worse of reading 0 and 1. It counts the column's own VDD and the charge that the column's input pins take from their drivers, measured by a 0 V source between each driver and its pin, so the drivers' own internal charge is left out and only the current into a pin counts. The energy bench at tt (``make datasheet-runs``, extracted core) gave the split below for the worse read, a read of 1.

.. list-table::
   :header-rows: 1

   * - Part, tt, read of 1
     - Energy (pJ)
   * - Column VDD: preamp and its bias
     - 0.229
   * - Column VDD: bitline and SL restore, strobe, latch, output buffers, flag, output latch and DOUT load, leakage
     - 0.610
   * - Pin PRE_B
     - 0.061
   * - Pin SAE
     - 0.059
   * - Pins RSEL_B0 and RSEL_B1
     - 0.038
   * - Pin WL
     - 0.027
   * - Pins WSEL, WE, DIN
     - 0.003
   * - Total (limit 1.0)
     - 1.026

The read of 0 takes 0.974 pJ, 0.05 pJ less, because DOUT does not charge its load. The total is over the 1.0 pJ limit, and the row stands in signoff/pending with the three attempts made. Before the last cuts to the strobe and the output drivers (1.047 pJ in all), a scratch copy of the energy bench with a 0 V source in each block's supply gave the sense amplifier about 0.64 pJ of the column's own supply at tt (core 0.40, strobe 0.10, bias 0.05, output buffers 0.05, flag 0.03), the precharge cell 0.15 and the output latch 0.07. The drawn core adds 0.12 pJ to its schematic's figure, most of it in the wiring of the nets that switch every read.

Crossings
---------

Each block's shortest bench also ran at four crossings of the specification's ranges that no corner holds (ss at 1.62 V and 105 C with high passives, ff at 1.62 V and 105 C, ss at 1.62 V and -40 C with low passives, ff at 1.98 V and 105 C with high passives), with every row met and no sample failed. The worst figures were 0.606 ns SAE to DOUT and 0.799 ns WL to DOUT (both ss at 105 C), 4.97 mV offset sigma over 20 samples (ss at -40 C with low passives), 55.1 uA cell read current at mean less 3 sigma (ss at 105 C) and 123 ps for the shortest SO or SOB pulse kept, and the checkerboard with ``column_ctrl`` read every bit right. These come from the crossing run on the sources of commit 468e5ee, with the core extracted, and the crossings document gives every figure.

Control logic
-------------

``column_ctrl`` is 89 cells after synthesis on sky130_fd_sc_hd and 114 after the stock ORFS flow, on an 80 x 80 um die, where the flow copies the write window's inverter three times. The order of the column's controls comes from two delay cells (clkdlybuf4s50_1 and dlygate4sd1_1) that the flow keeps untouched. The access phase and the write window open one tap after the clock falls, the access phase closes as the clock rises and the write window one tap after it, and the precharge starts two taps after the clock rises. WL and SAE are each one gate from the access phase, the outside strobe and a command held from the falling clock, so neither can change while its gate is open. The flow times every register path and each output order at the slow (ss_n40C_1v60) and fast (ff_100C_1v95) Liberty corners with a 5 % derate. The order between two outputs is taken at the column pins: each port's arrival plus the delay of its pin inverter from the kit's Liberty, at the port's slew and the pin's load, with the derate. In the CI run on commit 078421e its worst setup slack was 0.517 ns (slow), its worst hold slack 0.079 ns (the write select closing before the precharge starts, at fast, at the pins), with register hold at least 0.330 ns, and the routed design had no violation. WE and WSEL lead WL by at least 0.73 ns at the pins at the slow corner. The testbench around the model had no failure on the RTL or on the netlist with SDF at the slow and fast corners, and the reset test no unknown output.

In CI the checkerboard rows run with ``column_ctrl`` in the loop: its synthesized netlist runs in Icarus inside ngspice (d_cosim), with the SDF of the kit's Liberty corner nearest the run's supply, and drives the column's inverters through bridges with 100 ps edges. fs_cold and sf_hot take the ss and ff Liberty, the nearest that the kit has. Every output of the logic reaches the column unfiltered, 200 ps after Icarus makes it. d_cosim posts an output on time only while ngspice's step is shorter than that delay, and with a 100 ps delay one word-line edge at ss_cold came 142 ps late. ``make checkerboard-gates`` runs the same sequence with the routed netlist as the kit's cells at transistor level, where every edge is the circuit's own. At tt, on the sources of commit 34f04b0, with the timing of that commit (t_WS 0.35 ns, a 1.0 ns SAE pulse, the write window two taps after the clock fell), it gave 0 bit errors of DOUT and q, with t_WS 0.340 to 0.344 ns and PRE_B to WL at least 0.651 ns at the pins, in 1049 s of CPU. It was not run again with the present timing.

Layout
------

.. figure:: sense_core_layout.png

   The drawn sense core, 8.2 x 63.0 um, the slice pitch: from the top, the two loads between dummy resistors, the lvt pair as a two-by-two common-centroid array with dummies, the tail section on the axis, and the latch mirrored about the axis. SL and SLB enter at the top and EN, CLK, OUTP, OUTN and BIAS leave at the bottom.

Generating the figures
----------------------

``make offset300`` runs the 300-sample offset, ``make datasheet-runs`` the operating point, noise, model and sweep runs into ``build/datasheet/``, and ``make datasheet`` prints the budget and ceiling figures and writes the plots into ``doc/``.
