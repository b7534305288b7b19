{{cell}} at {{corner}}, timing, power and pin capacitance for its liberty
.include "{{header}}"
.include "{{netlist}}"

vsupply vpwr 0 {{vdd}}
{{sources}}

xcell {{ports}} {{cell}}
cload {{output}} 0 1e-15

.end
