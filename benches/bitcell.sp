* bitcell write margin, read margin and read current
.include ../build/xschem/bitcell.spice

Vdd vdd 0 {vdd}

* Read: both bitlines clamped at VDD with WL on. One cell has Q forced,
* the other QB, so each side's bump and trip come from the same devices.
Vbla bla 0 {vdd}
Vblba blba 0 {vdd}
xra bla blba vdd vdd 0 bitcell
Vqa xra.q 0 0

Vblb blb 0 {vdd}
Vblbb blbb 0 {vdd}
xrb blb blbb vdd vdd 0 bitcell
Vqb xrb.qb 0 0

* Write: WL on, BL then BLB ramped slowly to below 0 V. A trip point
* below 0 V means that the cell does not write from a grounded bitline.
Vblw blw 0 pwl(0 {vdd} 1n {vdd} 41n -0.3 42n -0.3 43n {vdd})
Vblbw blbw 0 pwl(0 {vdd} 50n {vdd} 90n -0.3 91n -0.3 92n {vdd})
xw blw blbw vdd vdd 0 bitcell
.ic v(xw.q)={vdd} v(xw.qb)=0

.control
* sweep each forced 0 node past the highest supply
dc Vqa 0 2 2m
meas dc bump_a when i(Vqa)=0 cross=1
meas dc trip_a when v(xra.qb)=v(xra.q)
meas dc icell_a find i(Vbla) at=bump_a
dc Vqb 0 2 2m
meas dc bump_b when i(Vqb)=0 cross=1
meas dc trip_b when v(xrb.q)=v(xrb.qb)
meas dc icell_b find i(Vblbb) at=bump_b

* ramp each bitline through the write trip
tran 20p 95n
meas tran flip_0 when v(xw.q)=v(xw.qb) fall=1
meas tran flip_1 when v(xw.q)=v(xw.qb) rise=1
meas tran trip_0 find v(blw) at=flip_0
meas tran trip_1 find v(blbw) at=flip_1

* worse side of each figure
let margin_a = dc1.trip_a - dc1.bump_a
let margin_b = dc2.trip_b - dc2.bump_b
let read_margin = (margin_a + margin_b - abs(margin_a - margin_b)) / 2
let bump = (dc1.bump_a + dc2.bump_b + abs(dc1.bump_a - dc2.bump_b)) / 2
let current = (dc1.icell_a + dc2.icell_b + abs(dc1.icell_a - dc2.icell_b)) / 2
let write_margin = (trip_0 + trip_1 - abs(trip_0 - trip_1)) / 2
let read_margin_mv = 1000 * read_margin
let read_bump_mv = 1000 * bump
let i_read_ua = -1e6 * current
let write_margin_mv = 1000 * write_margin
echo "read_margin_mv = $&read_margin_mv"
echo "read_bump_mv = $&read_bump_mv"
echo "i_read_ua = $&i_read_ua"
echo "write_margin_mv = $&write_margin_mv"
.endc
.end
