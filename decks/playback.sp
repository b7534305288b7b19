table playback of {{cells}} against their transistors at corner {{corner}}
{{header}}
{{netlists}}
{{models}}

{{benches}}

.options method=gear
.control
set num_threads=1
echo num_threads=$num_threads
tran {{print_step}} {{stop}} 0 {{max_step}}

{{measures}}
.endc
.end
