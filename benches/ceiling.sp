assaysense preamp operating point, common-mode ceiling and overdrive

* The preamp is biased as in the noise bench: SL and SLB at VDD, the tail on
* and the latch reset. Device parameters are read by name, so run it on the
* schematic (signoff sim ... --schematic), where devices keep their names.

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

* Read the left pair device and one load drop
let vth_mv = @m.xcore.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] * 1e3
let vgs_mv = @m.xcore.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] * 1e3
let vds_mv = @m.xcore.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] * 1e3
let id_ua = @m.xcore.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let gm_ms = @m.xcore.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
let load_drop_mv = (v(vdd) - v(xcore.po)) * 1e3

* Ceiling margin: the load drop against the pair's own threshold, and the
* overdrive that the budget uses, 2 I_D / g_m in moderate inversion
let ceiling_ratio = load_drop_mv / vth_mv
let vov_mv = vgs_mv - vth_mv
let vov_gm_mv = 2 * id_ua / gm_ms
let gm_id = gm_ms * 1e3 / id_ua
print vth_mv vgs_mv vds_mv id_ua gm_ms load_drop_mv ceiling_ratio vov_mv vov_gm_mv gm_id
.endc
.end
