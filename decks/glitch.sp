glitch {{net}} victim held {{state}}, {{slew}} ps aggressor slew, corner {{corner}}
.param vdd={{vdd}}
.include "{{line}}"

vsupply vdd 0 {vdd}

* driver inputs
{{inputs}}

* drivers, line and receivers
{{drivers}}
{{line_instance}}
{{receivers}}
.end
