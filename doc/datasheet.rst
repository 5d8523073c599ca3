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
     - 0.74 ns at tt, 0.94 ns worst (ss_cold)
     - see Results

Give wl_in at least 2.7 ns after the clock falls, the time for which the flow times the routed logic at the slow corner, and sae_in 0.2 ns after wl_in for 1.5 ns. End a read's wl_in 0.2 ns after sae_in rises. The logic testbench and the CI checkerboard use exactly these times. t_WS sets the split at SAE, the cell's read current over the capacitance of the bitline, the read mux and SL. It is chosen so that a cell 3 sigma below its mean read current gives at least 50 mV at SAE on the floating lines at the slowest crossing, ss at 1.62 V and 105 C with high passives. There a nominal cell (76.8 uA) gives 182 mV at SAE with t_WS of 0.2 ns, and the cell at mean less 3 sigma (55 uA) about 130 mV, scaled by its read current (access and bitcell benches at that crossing, `signoff sim crossings/crossings.toml`, extracted core), so the 50 mV that the sense row assumes is met 2.6 times over. The lines carry 72 to 74 fF from WL to SAE (model bench, extracted core): the preamp's input adds most of its capacitance only once the tail is on. Stop the clock high (precharge), which keeps the sense bias off. A read that follows the clock's restart is the slowest (see Results).

Results
-------

Every row of the specification and every row of the project's own is judged by ``signoff run`` in CI at the five corners below. The table after them gives each row's worst value at each corner, from the CI run on commit 34f04b0 (a clean clone, SIGNOFF PASS). Rows with mismatch give the statistic of their samples, and the bitcell rows the mean less 3 sigma. Rows at one corner are the specification's typical rows, the mismatch rows at their tightest corners, and the logic and flow rows, which no transistor corner bears on.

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

   WL to DOUT at the five corners, transistors against the model (left), and the model over supply and temperature at the tt and ss processes (right). ``make datasheet-runs`` on the sources of commit 1e3ab8b, extracted core. The model is within 1.2 % of the transistors at every corner and sweep point.

.. figure:: read_tt.png

   One read of 1 that follows a read of 0 at tt: SL, SLB and the preamp outputs (top), WL, SAE, the latch strobe and DOUT (bottom). The access run inside the model bench of the same ``make datasheet-runs``, extracted core.

Offset
------

The sense-path offset is the split at SL, SLB at which the decision flips. A 300-sample run at tt (``make offset300``, signoff's default seed, sources of commit ed000fb, whose sense path this one keeps unchanged) gave a sigma of 3.34 mV and a mean of -1.87 mV, with the core extracted. The mean is the systematic offset of the drawn core and its bench. The budget below takes the kit's mismatch coefficients from its model files and the pair's operating point at tt from the schematic (``make datasheet-runs``).

V_OS = sqrt((V_OV/2 x dR/R)^2 + (V_OV/2 x d(W/L)/(W/L))^2 + dVt^2 + (sigma_latch / A_eff)^2)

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
     - res_high_po 1.41 x 17.8 um: body 2.06 % um over sqrt(area), two-contact head 6.3 % over sqrt(width), 0.46 % per load and 0.66 % for the pair. V_OV = 2 I_D / g_m = 102 mV in moderate inversion (g_m/I_D = 19.7 per V).
     - 0.33
   * - V_OV/2 x d(W/L)/(W/L)
     - the lvt model has no mismatch term for W/L
     - 0 in simulation
   * - Latch over A_eff, budget
     - latch sigma at its 10 mV line, A_eff = 3.99 at the strobe of the first read after idle, which the offset bench starts from
     - 2.50
   * - Total, budget
     -
     - 3.83
   * - Latch over A_eff, what the run leaves
     - sqrt(3.34^2 - 2.88^2 - 0.33^2), so the latch's own sigma is about 6.7 mV
     - 1.67
   * - Monte Carlo, 300 samples
     -
     - 3.34

The pair's threshold mismatch is most of the offset. The run's sigma is 13 % under the budget, because the latch's sigma is under its 10 mV line. At the other four corners the CI run on commit 34f04b0 gave 3.01 to 3.63 mV over 40 samples each (worst sf_hot). With seed 4242 the sigma was 4.12 mV at tt and 4.16 to 4.87 mV at the other corners, and 200 samples with seed 777 gave 3.48 mV at tt (runs named in the README).

.. figure:: offset_histogram.png

   Offset of 300 mismatch samples at tt, extracted core, with a Gaussian of the samples and one of the budget's sigma, both about the samples' mean.

The split that reaches the latch is far larger than the offset. The model reads a cell with an offset moved from the mean by k sigma against each value, and the plot gives the largest k that still reads right against t_WS at each corner and at ss, 1.62 V, 105 C. At t_WS = 0.35 ns the least margin is 101 sigma, and even with SAE at WL (t_WS = 0) it is 26 sigma, because the split keeps growing until the strobe. Offset failures are therefore far below one in 10^9 (6 sigma) of reads. These figures come from the model and rest on the offset's Gaussian tail.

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
     - 702
     - 0.33
   * - ss_cold
     - 176
     - 757
     - 0.23
   * - ff_hot
     - 348
     - 635
     - 0.55
   * - fs_cold
     - 186
     - 770
     - 0.24
   * - sf_hot
     - 281
     - 624
     - 0.45

The ratio is at most 0.55, at ff_hot, against the design's 0.8. The small-signal gain of the extracted core is 4.26 at tt with a 144 ps time constant into the latch's input (``noise`` bench). The gain at the strobe, A_eff, is 3.5 to 4.2 on the first read after idle and 4.3 to 4.9 on a read that follows a read, over the five corners (sense bench, CI run on commit 34f04b0).

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in transient. The sense path's input noise is therefore an estimate from ``.noise`` on the preamp, biased as it is before the strobe, with the latch's input pair as its load. At tt the extracted core's integrated output noise is 1.28 mV rms, or 0.30 mV rms at the input (``noise`` bench in ``make datasheet-runs``, which CI does not run because no row uses it). That is the settled preamp's noise, more than it has built up by the strobe, and a tenth of the offset sigma. The latch's own noise reaches the input divided by A_eff and is not estimated separately.

Read and write margins
----------------------

The bitcell bench measures, with 50 mismatch samples, the write margin (bitline trip voltage) at fs_cold, the read margin (trip point of the 1 side less the read bump on the 0 side) at sf_hot and ss_cold, and the read current at ss_cold, each as the mean less 3 sigma. In the CI run on commit 34f04b0 they are 187 mV, 545 mV and 68.4 uA, each over 50 samples at its corner, on the schematic. The model's write takes the write driver's current into a precharged bitline and the cell's trip level and flip time, from the model bench. At tt they are 290 uA, 0.61 V and 54 ps (model bench in ``make datasheet-runs``, schematic cells).

Energy
------

Read energy is the charge drawn from the column's own VDD over one whole read cycle that follows a read, precharge included, the worse of reading 0 and 1. The energy bench gives the total and the share of the preamp and its bias, taken from the drop across the preamp's loads and the bias string's current. The rest is the bitline and SL restore, the strobe, the latch, the output latch with its load, and leakage.

.. list-table::
   :header-rows: 1

   * - Part, tt, worse of reading 0 and 1
     - Energy (pJ)
   * - Preamp and its bias
     - 0.228
   * - Bitline and SL restore, strobe, latch, output latch and DOUT load, leakage
     - 0.695
   * - Total (limit 1.0)
     - 0.923

These are from the CI run on commit 34f04b0, with the core extracted. On the core's schematic the read takes 0.821 pJ, so the extracted wiring of the core costs about 0.10 pJ.

Crossings
---------

Each block's shortest bench also ran at four crossings of the specification's ranges that no corner holds (ss at 1.62 V and 105 C with high passives, ff at 1.62 V and 105 C, ss at 1.62 V and -40 C with low passives, ff at 1.98 V and 105 C with high passives), with every row met and no sample failed. The worst figures were 0.564 ns SAE to DOUT and 0.894 ns WL to DOUT (both ss at 105 C), 3.87 mV offset sigma over 20 samples (ff, 1.98 V, 105 C, high passives), 55.1 uA cell read current at mean less 3 sigma (ss at 105 C) and 123 ps for the shortest SO or SOB pulse kept. These come from ``make crossings`` on the sources of commit 5b41480, with the core extracted, and the crossings document gives every figure. That run's checkerboard was driven from sources, before ``column_ctrl`` existed, and the crossings were not run again with it.

Control logic
-------------

``column_ctrl`` is 89 cells after synthesis on sky130_fd_sc_hd and 104 after the stock ORFS flow, on an 80 x 80 um die. The order of the column's controls comes from two delay cells (clkdlybuf4s50_1 and dlygate4sd1_1) that the flow keeps untouched. The access phase and the write window open one tap after the clock falls, the access phase closes as the clock rises and the write window one tap after it, and the precharge starts two taps after the clock rises. WL and SAE are each one gate from the access phase, the outside strobe and a command held from the falling clock, so neither can change while its gate is open. The flow times every register path and each output order at the slow (ss_n40C_1v60) and fast (ff_100C_1v95) Liberty corners with a 5 % derate. In the CI run on commit 34f04b0 its worst setup slack was 0.526 ns (slow), its worst hold slack 0.071 ns (the write window closing before the precharge starts, at fast), with register hold at least 0.334 ns, and the routed design had no violation. The testbench around the model had no failure on the RTL or on the netlist with SDF at the slow and fast corners, and the reset test no unknown output.

In CI the checkerboard rows run with ``column_ctrl`` in the loop: its synthesized netlist runs in Icarus inside ngspice (d_cosim), with the SDF of the kit's Liberty corner nearest the run's supply, and drives the column's inverters through bridges with 100 ps edges. fs_cold and sf_hot take the ss and ff Liberty, the nearest that the kit has. Every output of the logic reaches the column unfiltered, 200 ps after Icarus makes it. d_cosim posts an output on time only while ngspice's step is shorter than that delay, and with a 100 ps delay one word-line edge at ss_cold came 142 ps late. ``make checkerboard-gates`` runs the same sequence with the routed netlist as the kit's cells at transistor level, where every edge is the circuit's own. At tt, on the sources of commit 34f04b0, with the timing of that commit (t_WS 0.35 ns, a 1.0 ns SAE pulse, the write window two taps after the clock fell), it gave 0 bit errors of DOUT and q, with t_WS 0.340 to 0.344 ns and PRE_B to WL at least 0.651 ns at the pins, in 1049 s of CPU. It was not run again with the present timing.

Layout
------

.. figure:: sense_core_layout.png

   The drawn sense core, 8.2 x 63.0 um, the slice pitch: from the top, the two loads between dummy resistors, the lvt pair as a two-by-two common-centroid array with dummies, the tail section on the axis, and the latch mirrored about the axis. SL and SLB enter at the top and EN, CLK, OUTP, OUTN and BIAS leave at the bottom.

Generating the figures
----------------------

``make offset300`` runs the 300-sample offset, ``make datasheet-runs`` the operating point, noise, model and sweep runs into ``build/datasheet/``, and ``make datasheet`` prints the budget and ceiling figures and writes the plots into ``doc/``.
