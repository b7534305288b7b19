{{cell}} at {{corner}}, timing, power and pin capacitance for its liberty
.include "{{header}}"
.include "{{netlist}}"

vsupply vpwr 0 {{vdd}}
{{sources}}

xcell {{ports}} {{cell}}
cload {{output}} 0 1e-15

* breakpoints over each output edge; the pulses start at 1 s, so they stay quiet until a run sets them
vspan1 span1 0 pulse(0 0 1 1e-12 1e-12 1e-12 1 1)
vspan2 span2 0 pulse(0 0 1 1e-12 1e-12 1e-12 1 1)

.end
