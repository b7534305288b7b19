project cell drive resistance and input capacitance at tt
* ngspice expands PDK_ROOT in the paths below, so it must be set
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/drv_x1.sp
.include ../cells/drv_x4.sp
.include ../cells/rx_lvt.sp
.temp 25
.param vdd=1.8
.param c1=10f c2=50f cload=7f

* 100 ps 20-80% input, so 166.7 ps end to end
vdd vpwr 0 {vdd}
vin in 0 pwl(0 0 100p 0 266.7p {vdd} 3n {vdd} 3.1667n 0)

* drivers at both loads
x1 in out1 vpwr 0 drv_x1
x1b in out1b vpwr 0 drv_x1
x4 in out4 vpwr 0 drv_x4
x4b in out4b vpwr 0 drv_x4
cl1 out1 0 {c1}
cl1b out1b 0 {c2}
cl4 out4 0 {c1}
cl4b out4b 0 {c2}

* receiver input through an ammeter, at its glitch load
vrx in inrx 0
xrx inrx outrx vpwr 0 rx_lvt
clrx outrx 0 {cload}

.tran 1p 6n 0 1p

* 50% delays at both loads, output edges named
.meas tran t1_fall trig v(in) val={vdd/2} rise=1 targ v(out1) val={vdd/2} fall=1
.meas tran t1b_fall trig v(in) val={vdd/2} rise=1 targ v(out1b) val={vdd/2} fall=1
.meas tran t1_rise trig v(in) val={vdd/2} fall=1 targ v(out1) val={vdd/2} rise=1
.meas tran t1b_rise trig v(in) val={vdd/2} fall=1 targ v(out1b) val={vdd/2} rise=1
.meas tran t4_fall trig v(in) val={vdd/2} rise=1 targ v(out4) val={vdd/2} fall=1
.meas tran t4b_fall trig v(in) val={vdd/2} rise=1 targ v(out4b) val={vdd/2} fall=1
.meas tran t4_rise trig v(in) val={vdd/2} fall=1 targ v(out4) val={vdd/2} rise=1
.meas tran t4b_rise trig v(in) val={vdd/2} fall=1 targ v(out4b) val={vdd/2} rise=1

* drive resistance from the delay slope
.meas tran r_drv_x1_rise param='(t1b_rise-t1_rise)/(ln(2)*(c2-c1))'
.meas tran r_drv_x1_fall param='(t1b_fall-t1_fall)/(ln(2)*(c2-c1))'
.meas tran r_drv_x4_rise param='(t4b_rise-t4_rise)/(ln(2)*(c2-c1))'
.meas tran r_drv_x4_fall param='(t4b_fall-t4_fall)/(ln(2)*(c2-c1))'

* input charge over the swing
.meas tran q_rx_rise integ i(vrx) from=50p to=2.5n
.meas tran q_rx_fall integ i(vrx) from=2.95n to=5.5n
.meas tran cin_rx_lvt_rise param='q_rx_rise/vdd'
.meas tran cin_rx_lvt_fall param='-q_rx_fall/vdd'

.control
set num_threads=1
.endc
.end
