small-signal capacitances of {{cell}} at {{vin}} V in and {{vout}} V out
{{header}}
.include "{{cell_file}}"

vsupply supply 0 {{vdd}}

* input driven
vin_a in_a 0 dc {{vin}} ac 1
vout_a out_a 0 dc {{vout}}
xcell_a in_a out_a supply 0 {{cell}}

* output driven
vin_b in_b 0 dc {{vin}}
vout_b out_b 0 dc {{vout}} ac 1
xcell_b in_b out_b supply 0 {{cell}}

.control
set num_threads=1
echo num_threads=$num_threads
set numdgt=15
ac lin 1 1meg 1meg
let c_in_in = -imag(i(vin_a)) / (2 * pi * 1e6)
let c_out_in = -imag(i(vout_a)) / (2 * pi * 1e6)
let c_out_out = -imag(i(vout_b)) / (2 * pi * 1e6)
print c_in_in c_out_in c_out_out
.endc
.end
