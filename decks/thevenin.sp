buffer drive resistance and input capacitance at tt
* ngspice expands PDK_ROOT in the paths below, so it must be set
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.param vdd=1.8
.param c1=10f c2=50f

* 100 ps 20-80% input, so 166.7 ps end to end
vdd vpwr 0 {vdd}
vin in 0 pwl(0 0 100p 0 266.7p {vdd} 3n {vdd} 3.1667n 0)

* each cell input through its own ammeter
va1 in in1 0
vb1 in in1b 0
va4 in in4 0
vb4 in in4b 0
va8 in in8 0
vb8 in in8b 0
x1 in1 0 0 vpwr vpwr out1 sky130_fd_sc_hd__buf_1
x1b in1b 0 0 vpwr vpwr out1b sky130_fd_sc_hd__buf_1
x4 in4 0 0 vpwr vpwr out4 sky130_fd_sc_hd__buf_4
x4b in4b 0 0 vpwr vpwr out4b sky130_fd_sc_hd__buf_4
x8 in8 0 0 vpwr vpwr out8 sky130_fd_sc_hd__buf_8
x8b in8b 0 0 vpwr vpwr out8b sky130_fd_sc_hd__buf_8
cl1 out1 0 {c1}
cl1b out1b 0 {c2}
cl4 out4 0 {c1}
cl4b out4b 0 {c2}
cl8 out8 0 {c1}
cl8b out8b 0 {c2}

.tran 1p 6n 0 1p

* 50% delays at both loads
.meas tran t1_rise trig v(in) val={vdd/2} rise=1 targ v(out1) val={vdd/2} rise=1
.meas tran t1b_rise trig v(in) val={vdd/2} rise=1 targ v(out1b) val={vdd/2} rise=1
.meas tran t1_fall trig v(in) val={vdd/2} fall=1 targ v(out1) val={vdd/2} fall=1
.meas tran t1b_fall trig v(in) val={vdd/2} fall=1 targ v(out1b) val={vdd/2} fall=1
.meas tran t4_rise trig v(in) val={vdd/2} rise=1 targ v(out4) val={vdd/2} rise=1
.meas tran t4b_rise trig v(in) val={vdd/2} rise=1 targ v(out4b) val={vdd/2} rise=1
.meas tran t4_fall trig v(in) val={vdd/2} fall=1 targ v(out4) val={vdd/2} fall=1
.meas tran t4b_fall trig v(in) val={vdd/2} fall=1 targ v(out4b) val={vdd/2} fall=1
.meas tran t8_rise trig v(in) val={vdd/2} rise=1 targ v(out8) val={vdd/2} rise=1
.meas tran t8b_rise trig v(in) val={vdd/2} rise=1 targ v(out8b) val={vdd/2} rise=1
.meas tran t8_fall trig v(in) val={vdd/2} fall=1 targ v(out8) val={vdd/2} fall=1
.meas tran t8b_fall trig v(in) val={vdd/2} fall=1 targ v(out8b) val={vdd/2} fall=1

* drive resistance from the delay slope
.meas tran r_buf_1_rise param='(t1b_rise-t1_rise)/(ln(2)*(c2-c1))'
.meas tran r_buf_1_fall param='(t1b_fall-t1_fall)/(ln(2)*(c2-c1))'
.meas tran r_buf_4_rise param='(t4b_rise-t4_rise)/(ln(2)*(c2-c1))'
.meas tran r_buf_4_fall param='(t4b_fall-t4_fall)/(ln(2)*(c2-c1))'
.meas tran r_buf_8_rise param='(t8b_rise-t8_rise)/(ln(2)*(c2-c1))'
.meas tran r_buf_8_fall param='(t8b_fall-t8_fall)/(ln(2)*(c2-c1))'

* input charge over the swing, at the 10 fF load
.meas tran q1_rise integ i(va1) from=50p to=2.5n
.meas tran q1_fall integ i(va1) from=2.95n to=5.5n
.meas tran q4_rise integ i(va4) from=50p to=2.5n
.meas tran q4_fall integ i(va4) from=2.95n to=5.5n
.meas tran q8_rise integ i(va8) from=50p to=2.5n
.meas tran q8_fall integ i(va8) from=2.95n to=5.5n
.meas tran cin_buf_1_rise param='q1_rise/vdd'
.meas tran cin_buf_1_fall param='-q1_fall/vdd'
.meas tran cin_buf_4_rise param='q4_rise/vdd'
.meas tran cin_buf_4_fall param='-q4_fall/vdd'
.meas tran cin_buf_8_rise param='q8_rise/vdd'
.meas tran cin_buf_8_fall param='-q8_fall/vdd'

.control
set num_threads=1
.endc
.end
