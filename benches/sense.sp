assaysense sense bench, 50 mV split through the read mux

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

* Split: the read line falls 50 mV from WL time to SAE, through 1 kohm.
* Cycles 0 to 3 read 1, 0, 1 and 0, so each read after the first follows a
* read of the opposite value and moves DOUT.
Vsrc_bl0 src_bl0 0 PWL(0 {vdd} 15.2n {vdd} 15.5n {vdd-0.05} 19.5n {vdd-0.05} 19.7n {vdd}
+ 35.2n {vdd} 35.5n {vdd-0.05} 39.5n {vdd-0.05} 39.7n {vdd})
Vsrc_blb0 src_blb0 0 PWL(0 {vdd} 5.2n {vdd} 5.5n {vdd-0.05} 9.5n {vdd-0.05} 9.7n {vdd}
+ 25.2n {vdd} 25.5n {vdd-0.05} 29.5n {vdd-0.05} 29.7n {vdd})
Rsrc_bl0 src_bl0 bl0 1000
Rsrc_blb0 src_blb0 blb0 1000

* Controls through inverters from 1 kohm sources that are the pins' complements
* PRE_B: inv_8, and SAE: inv_2, where the column benches use inv_4 for both (the
* sense bench times SAE to DOUT from the SAE pin). Cycle 3 raises PRE_B 4.55 ns before
* SAE, so that its tail current at the strobe is the settled reference for the
* first read after power-up in cycle 0.
Vsrc_pre_b src_pre_b 0 PWL(0 {vdd} 4.95n {vdd} 5.05n 0 9.95n 0 10.05n {vdd}
+ 14.95n {vdd} 15.05n 0 19.95n 0 20.05n {vdd} 24.95n {vdd} 25.05n 0 29.95n 0 30.05n {vdd}
+ 30.95n {vdd} 31.05n 0)
Rsrc_pre_b src_pre_b in_pre_b 1000
Xdrv_pre_b in_pre_b 0 0 vdrv vdrv pre_b sky130_fd_sc_hd__inv_8
* SAE: inv_2, rising 0.35 ns after WL time
Vsrc_sae src_sae 0 PWL(0 {vdd} 5.5n {vdd} 5.6n 0 6.5n 0 6.6n {vdd}
+ 15.5n {vdd} 15.6n 0 16.5n 0 16.6n {vdd} 25.5n {vdd} 25.6n 0 26.5n 0 26.6n {vdd}
+ 35.5n {vdd} 35.6n 0 36.5n 0 36.6n {vdd})
Rsrc_sae src_sae in_sae 1000
Xdrv_sae in_sae 0 0 vdrv vdrv sae sky130_fd_sc_hd__inv_2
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

* Preamp gain at the strobe in each read
let preamp_split = v(xsa.xcore.po) - v(xsa.xcore.pn)
let line_split = v(sl) - v(slb)
meas tran out0 find preamp_split when v(xsa.clk)=half rise=1
meas tran in0 find line_split when v(xsa.clk)=half rise=1
meas tran out1 find preamp_split when v(xsa.clk)=half rise=2
meas tran in1 find line_split when v(xsa.clk)=half rise=2
meas tran out2 find preamp_split when v(xsa.clk)=half rise=3
meas tran in2 find line_split when v(xsa.clk)=half rise=3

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
print reads_wrong bias_off_v dout_over_mv dout_under_mv
print t_sae_dout_ns t_sae_dout_read0_ns t_sae_dout_read1_ns t_sae_dout_first_ns
print t_sae_strobe_ns t_strobe_so_read0_ns t_strobe_so_read1_ns
print t_so_dout_read0_ns t_so_dout_read1_ns
print load_fraction_first aeff_first aeff_read0 aeff_read1 split_read0_mv split_read1_mv
.endc
.end
