device tables of {{cells}} at corner {{corner}}
{{header}}
{{includes}}

* sweep sources in units of each cell's vdd
vramp ramp 0 pwl(
{{ramp}})
vhold hold 0 0

{{benches}}

.options method=gear
.control
set num_threads=1
echo num_threads=$num_threads
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=15

* static current, output inner, converged tighter than the ramps need
option reltol=1e-6
dc vhold {{start}} {{end}} {{step}} vramp {{start}} {{end}} {{step}}
wrdata dc.txt v(ramp) v(hold) {{dc_vectors}}
destroy all
option reltol=1e-3

* charges, one held row per ramp up and down
let row = 0
while row < {{count}}
  alter vhold dc = {{start}} + row * {{step}}
  tran {{print_step}} {{stop}} 0 {{max_step}}
  wrdata ramps.txt v(ramp) v(hold) {{ramp_vectors}}
  destroy all
  let row = row + 1
end
.endc
.end
