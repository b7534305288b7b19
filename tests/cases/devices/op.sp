operating point of {{cell}} at {{vin}} V in and {{vout}} V out
{{header}}
.include "{{cell_file}}"

vsupply supply 0 {{vdd}}
vin in 0 {{vin}}
vout out 0 {{vout}}
xcell in out supply 0 {{cell}}

.control
set num_threads=1
echo num_threads=$num_threads
set numdgt=15
op
print i(vout)
.endc
.end
