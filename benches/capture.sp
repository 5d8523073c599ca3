assaysense output latch capture bench, shortest SO and SOB pulse that DOUT keeps

.include build/xschem/sr_latch.spice

* Supplies
Vvdd vdd 0 {vdd}
Vvdrv vdrv 0 {vdd}

* Pulse widths at the sources, set by the search below
.param width_set=400p width_clear=400p

* Copy A: SO low for 0.4 ns clears DOUT, then SOB low for width_set sets it.
* Copy B: SOB low sets DOUT, then SO low for width_clear clears it. Each
* input comes through an inv_2 from a 1 kohm source, as SO and SOB come
* from inverters in the sense amplifier.
Vsrc_so_a src_so_a 0 PWL(0 0 0.5n 0 0.6n {vdd} 0.9n {vdd} 1.0n 0)
Vsrc_sob_a src_sob_a 0 PWL(0 0 2.0n 0 2.1n {vdd} {2.0n+width_set} {vdd} {2.1n+width_set} 0)
Vsrc_sob_b src_sob_b 0 PWL(0 0 0.5n 0 0.6n {vdd} 0.9n {vdd} 1.0n 0)
Vsrc_so_b src_so_b 0 PWL(0 0 2.0n 0 2.1n {vdd} {2.0n+width_clear} {vdd} {2.1n+width_clear} 0)
Rsrc_so_a src_so_a in_so_a 1000
Rsrc_sob_a src_sob_a in_sob_a 1000
Rsrc_so_b src_so_b in_so_b 1000
Rsrc_sob_b src_sob_b in_sob_b 1000
Xdrv_so_a in_so_a 0 0 vdrv vdrv so_a sky130_fd_sc_hd__inv_2
Xdrv_sob_a in_sob_a 0 0 vdrv vdrv sob_a sky130_fd_sc_hd__inv_2
Xdrv_so_b in_so_b 0 0 vdrv vdrv so_b sky130_fd_sc_hd__inv_2
Xdrv_sob_b in_sob_b 0 0 vdrv vdrv sob_b sky130_fd_sc_hd__inv_2
Cso_a so_a 0 2f
Csob_a sob_a 0 2f
Cso_b so_b 0 2f
Csob_b sob_b 0 2f

* Output latches, each with the DOUT load
Xsr_a so_a sob_a dout_a vdd 0 sr_latch
Xsr_b so_b sob_b dout_b vdd 0 sr_latch
Xload_a dout_a 0 0 vdrv vdrv load_a sky130_fd_sc_hd__inv_4
Xload_b dout_b 0 0 vdrv vdrv load_b sky130_fd_sc_hd__inv_4
Cdout_a dout_a 0 5f
Cdout_b dout_b 0 5f

.save v(vdd) v(so_a) v(sob_a) v(dout_a) v(so_b) v(sob_b) v(dout_b)

.control
set num_threads=1

* Bisect each width between one that DOUT drops and one that it keeps
let set_low = 0
let set_high = 400e-12
let clear_low = 0
let clear_high = 400e-12
let step = 0
while step < 10
  let set_middle = (set_low + set_high) / 2
  let clear_middle = (clear_low + clear_high) / 2
  alterparam width_set = $&set_middle
  alterparam width_clear = $&clear_middle
  reset
  tran 2p 5n
  let half = v(vdd)[0] / 2
  meas tran set_end find v(dout_a) at=4.9n
  meas tran clear_end find v(dout_b) at=4.9n
  if set_end > half
    let set_high = set_middle
  else
    let set_low = set_middle
  end
  if clear_end < half
    let clear_high = clear_middle
  else
    let clear_low = clear_middle
  end
  destroy all
  let step = step + 1
end

* Measure the delays and each source-to-pin width change with long pulses,
* because near the thresholds the keeper takes long to resolve
alterparam width_set = 400p
alterparam width_clear = 400p
reset
tran 2p 5n
let half = v(vdd)[0] / 2
meas tran sob_fall when v(sob_a)=half fall=1 td=1.5n
meas tran sob_rise when v(sob_a)=half rise=1 td=1.5n
meas tran so_fall when v(so_b)=half fall=1 td=1.5n
meas tran so_rise when v(so_b)=half rise=1 td=1.5n
meas tran set_delay trig v(sob_a) val=half fall=1 td=1.5n targ v(dout_a) val=half rise=1 td=1.5n
meas tran clear_delay trig v(so_b) val=half fall=1 td=1.5n targ v(dout_b) val=half fall=1 td=1.5n

* Figures, the widths at the SOB and SO pins
let capture_read1_ps = (set_high + sob_rise - sob_fall - 400e-12) * 1e12
let capture_read0_ps = (clear_high + so_rise - so_fall - 400e-12) * 1e12
let capture_ps = max(capture_read1_ps, capture_read0_ps)
let t_so_dout_read1_ps = set_delay * 1e12
let t_so_dout_read0_ps = clear_delay * 1e12
print capture_ps capture_read1_ps capture_read0_ps
print t_so_dout_read1_ps t_so_dout_read0_ps
.endc
.end
