assaysense preamp noise bench, .noise with the tail on and the latch in reset

* The preamp is biased as it is during a read before the strobe: SL and SLB at
* VDD, the tail on and the latch reset (its input pair loads PO and PN). The
* bias branch is a copy of the one in sense_amp with its switch on, so that
* the flag, which needs a decision, plays no part. ngspice's .noise is
* small-signal and stationary, so the figures are an estimate for a clocked
* sense path: the integrated output noise is that of the settled preamp, which
* is more than the preamp has built up by the strobe.

* Supplies
Vvdd vdd 0 {vdd}

* Sense lines at the precharge level, the input source carries the signal
Vinp inp vdd dc 0 ac 1
Vinn inn vdd dc 0
Ven en 0 {vdd}
Vclk clk 0 0

* Bias branch as in sense_amp: 8 x 0.35/15 um res_high_po into an lvt diode
XR1 rb1 vdd 0 sky130_fd_pr__res_high_po W=0.35 L=15 mult=1 m=1
XR2 rb2 rb1 0 sky130_fd_pr__res_high_po W=0.35 L=15 mult=1 m=1
XR3 rb3 rb2 0 sky130_fd_pr__res_high_po W=0.35 L=15 mult=1 m=1
XR4 rb4 rb3 0 sky130_fd_pr__res_high_po W=0.35 L=15 mult=1 m=1
XR5 rb5 rb4 0 sky130_fd_pr__res_high_po W=0.35 L=15 mult=1 m=1
XR6 rb6 rb5 0 sky130_fd_pr__res_high_po W=0.35 L=15 mult=1 m=1
XR7 rb7 rb6 0 sky130_fd_pr__res_high_po W=0.35 L=15 mult=1 m=1
XR8 bias rb7 0 sky130_fd_pr__res_high_po W=0.35 L=15 mult=1 m=1
XMdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* Drawn core
Xcore inp inn en bias clk outp outn vdd 0 sense_core

.control
set num_threads=1
op
let load_drop_mv = (v(vdd) - v(xcore.po)) * 1e3

* Measure the differential gain at low frequency
ac dec 10 1k 100g
let gain = abs(v(xcore.po, xcore.pn))
meas ac preamp_gain find gain at=1meg
let gain_3db = preamp_gain / sqrt(2)
meas ac preamp_bw_hz when gain=gain_3db fall=1

* Integrate the output noise and refer it to the input. ngspice gives
* onoise_total as an rms voltage.
noise v(xcore.po, xcore.pn) vinp dec 20 1k 100g
setplot noise2
let out_noise_uv = onoise_total * 1e6
let in_noise_uv = out_noise_uv / ac1.preamp_gain
let preamp_tau_ps = 1e12 / (2 * 3.14159265 * ac1.preamp_bw_hz)
let preamp_gain = ac1.preamp_gain
let load_drop_mv = op1.load_drop_mv
print preamp_gain preamp_tau_ps out_noise_uv in_noise_uv load_drop_mv
.endc
.end
