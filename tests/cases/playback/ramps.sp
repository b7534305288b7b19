synthetic table model along an input ramp and an output ramp
.include "{{model}}"

vdd vdd 0 1

* input ramp, output held
vin_a drive_in_a 0 pwl(0 {{in_start}} 1n {{in_end}})
vsense_in_a drive_in_a in_a 0
vout_a drive_out_a 0 {{out_held}}
vsense_out_a drive_out_a out_a 0
x{{cell}}_a in_a out_a vdd 0 {{cell}}_table

* output ramp, input held
vin_b drive_in_b 0 {{in_held}}
vsense_in_b drive_in_b in_b 0
vout_b drive_out_b 0 pwl(0 {{out_start}} 1n {{out_end}})
vsense_out_b drive_out_b out_b 0
x{{cell}}_b in_b out_b vdd 0 {{cell}}_table

.control
set num_threads=1
echo num_threads=$num_threads
tran 1p 1n 0 1p
meas tran in_a find i(vsense_in_a) at=0.5n
meas tran out_a find i(vsense_out_a) at=0.5n
meas tran in_b find i(vsense_in_b) at=0.5n
meas tran out_b find i(vsense_out_b) at=0.5n
.endc
.end
