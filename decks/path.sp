timed path {{title}}
.include "{{header}}"
.include "{{cells}}"
.include "{{line}}"

vsupply path_vdd 0 {{vdd}}
vinput path_in 0 pwl(0 0 {{rise_start}} 0 {{rise_end}} {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0)

{{driver}}
{{line_instance}}
{{receiver}}
cload path_out 0 {{load}}

* aggressors held at ground
{{held}}

.tran {{max_step}} {{stop}} 0 {{max_step}}

.meas tran delay_rise trig v(path_in) val={{half}} rise=1 targ v(path_out) val={{half}} rise=1
.meas tran delay_fall trig v(path_in) val={{half}} fall=1 targ v(path_out) val={{half}} fall=1
.meas tran slew_rise trig v(path_out) val={{low}} rise=1 targ v(path_out) val={{high}} rise=1
.meas tran slew_fall trig v(path_out) val={{high}} fall=1 targ v(path_out) val={{low}} fall=1
.meas tran level_high find v(path_out) at={{fall_start}}
.meas tran level_low find v(path_out) at={{stop}}

.control
set num_threads=1
.endc
.end
