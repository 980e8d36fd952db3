* psrr_nodes.sp  VDDA ripple at every node of the extracted filter
* ----------------------------------------------------------------------

* ---- Supply with unit ripple, reference, input and load
Vdd    vdda 0     dc {vdd} ac 1
Iref   vdda ibias {ibias}
Vin    in 0       dc {vcm} ac 0
Cl     out 0      1p
XDUT   vdda 0 in out ibias  gmc_lpf4

.control
ac dec 20 10 2000

* ---- Gains from VDDA in dB
* feed and IBIAS hang from VDDA, so their ripple is taken against it
let g_x1    = db(v(xdut.x1))
let g_x2    = db(v(xdut.x2))
let g_x3    = db(v(xdut.x3))
let g_out   = db(v(out))
let g_s1    = db(v(xdut.s1))
let g_s2    = db(v(xdut.s2))
let g_s3    = db(v(xdut.s3))
let g_s4    = db(v(xdut.s4))
let g_feed  = db(v(xdut.feed) - v(vdda))
let g_ibias = db(v(ibias) - v(vdda))
meas ac x1_100_db    find g_x1    at=100
meas ac x1_1k_db     find g_x1    at=1000
meas ac x2_100_db    find g_x2    at=100
meas ac x2_1k_db     find g_x2    at=1000
meas ac x3_100_db    find g_x3    at=100
meas ac x3_1k_db     find g_x3    at=1000
meas ac out_100_db   find g_out   at=100
meas ac out_1k_db    find g_out   at=1000
meas ac s1_100_db    find g_s1    at=100
meas ac s1_1k_db     find g_s1    at=1000
meas ac s2_100_db    find g_s2    at=100
meas ac s2_1k_db     find g_s2    at=1000
meas ac s3_100_db    find g_s3    at=100
meas ac s3_1k_db     find g_s3    at=1000
meas ac s4_100_db    find g_s4    at=100
meas ac s4_1k_db     find g_s4    at=1000
meas ac feed_100_db  find g_feed  at=100
meas ac feed_1k_db   find g_feed  at=1000
meas ac ibias_100_db find g_ibias at=100
meas ac ibias_1k_db  find g_ibias at=1000
.endc
.end
