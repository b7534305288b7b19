synthetic table model read back at one bias
.include "{{model}}"

vdd vdd 0 1
vin drive_in 0 {{vin}}
vsense_in drive_in in 0
vout drive_out 0 {{vout}}
vsense_out drive_out out 0
x{{cell}}_model in out vdd 0 {{cell}}_table

.control
set num_threads=1
echo num_threads=$num_threads
set numdgt=15
op
print i(vsense_out)
.endc
.end
