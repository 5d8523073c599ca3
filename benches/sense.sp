assaysense sense bench, 50 mV split on floating lines through the read mux

* Cells that are not drawn, and sense_amp, the level above the drawn core.
* signoff replaces the copies of listed cells with its own.
.include build/xschem/precharge.spice
.include build/xschem/sense_amp.spice
.include build/xschem/sr_latch.spice
.include build/xschem/bitcell.spice

* Supplies
Vvdd vdd 0 {vdd}
Vvdrv vdrv 0 {vdd}

* Precharge, read mux and sense path
Xpre bl0 blb0 bl1 blb1 sl slb pre_b rsel_b0 rsel_b1 vdd precharge
Xsa sl slb pre_b sae so sob vdd 0 sense_amp
Xsr so sob dout vdd 0 sr_latch

* DOUT load
Xload dout 0 0 vdrv vdrv dout_load sky130_fd_sc_hd__inv_4
Cdout dout 0 5f

* Column 0 bitline load: 16 cells holding 0 with their word lines low, and wire
Xr0 bl0 blb0 wl vdd 0 bitcell
Xr1 bl0 blb0 wl vdd 0 bitcell
Xr2 bl0 blb0 wl vdd 0 bitcell
Xr3 bl0 blb0 wl vdd 0 bitcell
Xr4 bl0 blb0 wl vdd 0 bitcell
Xr5 bl0 blb0 wl vdd 0 bitcell
Xr6 bl0 blb0 wl vdd 0 bitcell
Xr7 bl0 blb0 wl vdd 0 bitcell
Xr8 bl0 blb0 wl vdd 0 bitcell
Xr9 bl0 blb0 wl vdd 0 bitcell
Xr10 bl0 blb0 wl vdd 0 bitcell
Xr11 bl0 blb0 wl vdd 0 bitcell
Xr12 bl0 blb0 wl vdd 0 bitcell
Xr13 bl0 blb0 wl vdd 0 bitcell
Xr14 bl0 blb0 wl vdd 0 bitcell
Xr15 bl0 blb0 wl vdd 0 bitcell
.ic v(xr0.q)=0 v(xr1.q)=0 v(xr2.q)=0 v(xr3.q)=0 v(xr4.q)=0 v(xr5.q)=0 v(xr6.q)=0 v(xr7.q)=0
.ic v(xr8.q)=0 v(xr9.q)=0 v(xr10.q)=0 v(xr11.q)=0 v(xr12.q)=0 v(xr13.q)=0 v(xr14.q)=0 v(xr15.q)=0
Cbl0 bl0 0 8.9f
Cblb0 blb0 0 8.9f

* Column 1 is not selected and carries its wire only
Cbl1 bl1 0 8.9f
Cblb1 blb1 0 8.9f

* Split: a current drawn from the read bitline from the word-line time (5.2 ns
* into each cycle) until SAE's source starts to rise, with every word line
* low. Nothing drives either line from then until the next precharge. Cycles 0
* to 3 read 1, 0, 1 and 0, so each read after the first follows a read of the
* opposite value and moves DOUT. The control section scales each current for a
* 50 mV split at SAE.
Iread0 blb0 0 PULSE(0 24u 5.175n 50p 50p 72p 1u)
Iread1 bl0 0 PULSE(0 24u 15.175n 50p 50p 72p 1u)
Iread2 blb0 0 PULSE(0 24u 25.175n 50p 50p 72p 1u)
Iread3 bl0 0 PULSE(0 24u 35.175n 50p 50p 72p 1u)

* Controls through the column's drivers from 1 kohm sources that are the pins'
* complements: PRE_B and SAE through inv_4, SAE 0.197 ns after the word-line time
* at the source (0.2 ns at the pins) for 1.5 ns. Cycle 3 raises PRE_B 4.4 ns before
* SAE, so that its tail current at the strobe is the settled reference for the
* first read after power-up in cycle 0.
Vsrc_pre_b src_pre_b 0 PWL(0 {vdd} 4.95n {vdd} 5.05n 0 9.95n 0 10.05n {vdd}
+ 14.95n {vdd} 15.05n 0 19.95n 0 20.05n {vdd} 24.95n {vdd} 25.05n 0 29.95n 0 30.05n {vdd}
+ 30.95n {vdd} 31.05n 0)
Rsrc_pre_b src_pre_b in_pre_b 1000
Xdrv_pre_b in_pre_b 0 0 vdrv vdrv pre_b sky130_fd_sc_hd__inv_4
Vsrc_sae src_sae 0 PWL(0 {vdd} 5.347n {vdd} 5.447n 0 6.847n 0 6.947n {vdd}
+ 15.347n {vdd} 15.447n 0 16.847n 0 16.947n {vdd} 25.347n {vdd} 25.447n 0 26.847n 0 26.947n {vdd}
+ 35.347n {vdd} 35.447n 0 36.847n 0 36.947n {vdd})
Rsrc_sae src_sae in_sae 1000
Xdrv_sae in_sae 0 0 vdrv vdrv sae sky130_fd_sc_hd__inv_4
* RSEL_B0 low, RSEL_B1 high, word lines low
Vsrc_rsel_b0 src_rsel_b0 0 {vdd}
Rsrc_rsel_b0 src_rsel_b0 in_rsel_b0 1000
Xdrv_rsel_b0 in_rsel_b0 0 0 vdrv vdrv rsel_b0 sky130_fd_sc_hd__inv_2
Vsrc_rsel_b1 src_rsel_b1 0 0
Rsrc_rsel_b1 src_rsel_b1 in_rsel_b1 1000
Xdrv_rsel_b1 in_rsel_b1 0 0 vdrv vdrv rsel_b1 sky130_fd_sc_hd__inv_2
Vsrc_wl src_wl 0 {vdd}
Rsrc_wl src_wl in_wl 1000
Xdrv_wl in_wl 0 0 vdrv vdrv wl sky130_fd_sc_hd__inv_2

* DOUT starts low, so the first read moves it
.ic v(dout)=0

.save v(vdd) v(sae) v(sl) v(slb) v(so) v(sob) v(dout) v(xsa.clk) v(xsa.xcore.po) v(xsa.xcore.pn) v(xsa.bias)

.control
set num_threads=1
let target = 0.05
let drawn = 24u

* Size each read's current for the target split at SAE from a first run, in
* which the split is close to proportional to the charge drawn
tran 5p 40n
let half = v(vdd)[0] / 2
let line_split = v(sl) - v(slb)
meas tran trial0 find line_split when v(sae)=half rise=1
meas tran trial1 find line_split when v(sae)=half rise=2
meas tran trial2 find line_split when v(sae)=half rise=3
meas tran trial3 find line_split when v(sae)=half rise=4
let drawn0 = drawn * target / trial0
let drawn1 = -drawn * target / trial1
let drawn2 = drawn * target / trial2
let drawn3 = -drawn * target / trial3
alter @iread0[pulse] = [ 0 $&drawn0 5.175n 50p 50p 72p 1u ]
alter @iread1[pulse] = [ 0 $&drawn1 15.175n 50p 50p 72p 1u ]
alter @iread2[pulse] = [ 0 $&drawn2 25.175n 50p 50p 72p 1u ]
alter @iread3[pulse] = [ 0 $&drawn3 35.175n 50p 50p 72p 1u ]
tran 5p 40n
let half = v(vdd)[0] / 2

* Find the edges of each read: SOB falls and DOUT rises in the reads of 1
* (cycles 0 and 2), SO falls and DOUT falls in the reads of 0 (cycles 1 and 3)
meas tran sae0 when v(sae)=half rise=1
meas tran clk0 when v(xsa.clk)=half rise=1
meas tran sob0 when v(sob)=half fall=1
meas tran dout0 when v(dout)=half rise=1
meas tran sae1 when v(sae)=half rise=2
meas tran clk1 when v(xsa.clk)=half rise=2
meas tran so1 when v(so)=half fall=1
meas tran dout1 when v(dout)=half fall=1
meas tran sae2 when v(sae)=half rise=3
meas tran clk2 when v(xsa.clk)=half rise=3
meas tran sob2 when v(sob)=half fall=2
meas tran dout2 when v(dout)=half rise=2
meas tran sae3 when v(sae)=half rise=4
meas tran clk3 when v(xsa.clk)=half rise=4
meas tran so3 when v(so)=half fall=2
meas tran dout3 when v(dout)=half fall=2

* Check that DOUT holds each read's value at the end of its cycle
meas tran dout_end0 find v(dout) at=9.8n
meas tran dout_end1 find v(dout) at=19.8n
meas tran dout_end2 find v(dout) at=29.8n
meas tran dout_end3 find v(dout) at=39.8n
let reads_wrong = (dout_end0 lt half) + (dout_end1 gt half) + (dout_end2 lt half) + (dout_end3 gt half)

* Check that the bias stays off from SAE falling to the next precharge
meas tran bias_off1 max v(xsa.bias) from=17n to=19.9n
meas tran bias_off2 max v(xsa.bias) from=27n to=29.9n
let bias_off_v = max(bias_off1, bias_off2)

* DOUT beyond the rails, as SO and SOB switch and reset
meas tran dout_max max v(dout) from=5n to=40n
meas tran dout_min min v(dout) from=5n to=40n
let dout_over_mv = (dout_max - v(vdd)[0]) * 1e3
let dout_under_mv = -dout_min * 1e3

* Preamp load current at the strobe, first read after power-up against a
* settled bias, from the drop across the two equal loads
let load_drop = 2 * v(vdd) - v(xsa.xcore.po) - v(xsa.xcore.pn)
meas tran load0 find load_drop when v(xsa.clk)=half rise=1
meas tran load3 find load_drop when v(xsa.clk)=half rise=4

* Lines at SAE and at the strobe in each read
let line_split = v(sl) - v(slb)
let line_common = (v(sl) + v(slb)) / 2
meas tran at_sae0 find line_split when v(sae)=half rise=1
meas tran at_sae1 find line_split when v(sae)=half rise=2
meas tran at_sae2 find line_split when v(sae)=half rise=3
meas tran at_sae3 find line_split when v(sae)=half rise=4
meas tran in0 find line_split when v(xsa.clk)=half rise=1
meas tran in1 find line_split when v(xsa.clk)=half rise=2
meas tran in2 find line_split when v(xsa.clk)=half rise=3
meas tran in3 find line_split when v(xsa.clk)=half rise=4
meas tran common_sae0 find line_common when v(sae)=half rise=1
meas tran common_sae1 find line_common when v(sae)=half rise=2
meas tran common_sae2 find line_common when v(sae)=half rise=3
meas tran common_sae3 find line_common when v(sae)=half rise=4
meas tran common_clk0 find line_common when v(xsa.clk)=half rise=1
meas tran common_clk1 find line_common when v(xsa.clk)=half rise=2
meas tran common_clk2 find line_common when v(xsa.clk)=half rise=3
meas tran common_clk3 find line_common when v(xsa.clk)=half rise=4

* Preamp gain at the strobe in each read
let preamp_split = v(xsa.xcore.po) - v(xsa.xcore.pn)
meas tran out0 find preamp_split when v(xsa.clk)=half rise=1
meas tran out1 find preamp_split when v(xsa.clk)=half rise=2
meas tran out2 find preamp_split when v(xsa.clk)=half rise=3

* Figures
let t_sae_dout_first_ns = (dout0 - sae0) * 1e9
let t_sae_dout_read0_ns = max((dout1 - sae1) * 1e9, (dout3 - sae3) * 1e9)
let t_sae_dout_read1_ns = max(t_sae_dout_first_ns, (dout2 - sae2) * 1e9)
let t_sae_dout_ns = max(t_sae_dout_read0_ns, t_sae_dout_read1_ns)
let t_sae_strobe_ns = (clk1 - sae1) * 1e9
let t_strobe_so_read0_ns = (so1 - clk1) * 1e9
let t_strobe_so_read1_ns = (sob2 - clk2) * 1e9
let t_so_dout_read0_ns = max((dout1 - so1) * 1e9, (dout3 - so3) * 1e9)
let t_so_dout_read1_ns = max((dout0 - sob0) * 1e9, (dout2 - sob2) * 1e9)
let load_fraction_first = load0 / load3
let aeff_first = out0 / in0
let aeff_read0 = out1 / in1
let aeff_read1 = out2 / in2
let split_read0_mv = -in1 * 1e3
let split_read1_mv = in2 * 1e3
let split_sae_read0_mv = min(-at_sae1, -at_sae3) * 1e3
let split_sae_read1_mv = min(at_sae0, at_sae2) * 1e3
let split_sae_max_mv = max(max(at_sae0, -at_sae1), max(at_sae2, -at_sae3)) * 1e3
let cm_drop_first_mv = (common_sae0 - common_clk0) * 1e3
let cm_drop_mv = max(max(common_sae0 - common_clk0, common_sae1 - common_clk1), max(common_sae2 - common_clk2, common_sae3 - common_clk3)) * 1e3
let split_kept_first = in0 / at_sae0
let split_kept = min(min(in0 / at_sae0, in1 / at_sae1), min(in2 / at_sae2, in3 / at_sae3))
print reads_wrong bias_off_v dout_over_mv dout_under_mv
print t_sae_dout_ns t_sae_dout_read0_ns t_sae_dout_read1_ns t_sae_dout_first_ns
print t_sae_strobe_ns t_strobe_so_read0_ns t_strobe_so_read1_ns
print t_so_dout_read0_ns t_so_dout_read1_ns
print load_fraction_first aeff_first aeff_read0 aeff_read1 split_read0_mv split_read1_mv
print split_sae_read0_mv split_sae_read1_mv split_sae_max_mv
print cm_drop_mv cm_drop_first_mv split_kept split_kept_first
.endc
.end
