drv_x1 table model against its transistors at one bias and along one input ramp
{{header}}
.include "{{cell}}"
.include "{{model}}"

vdd vdd 0 {{vdd}}

* static bias off the grid
vin_dc in_dc 0 {{vin}}
vout_dc drive_dc 0 {{vout}}
vsense_transistor_dc drive_dc out_transistor_dc 0
vsense_model_dc drive_dc out_model_dc 0
xtransistor_dc in_dc out_transistor_dc vdd 0 drv_x1
xdrv_x1_model_dc in_dc out_model_dc vdd 0 drv_x1_table

* input ramp below the nfet threshold, output held at vdd
vin_ramp drive_in 0 pwl(0 0 400p {{ramp_top}})
vsense_transistor_in drive_in in_transistor 0
vsense_model_in drive_in in_model 0
vsense_transistor_out vdd out_transistor 0
vsense_model_out vdd out_model 0
xtransistor in_transistor out_transistor vdd 0 drv_x1
xdrv_x1_model in_model out_model vdd 0 drv_x1_table

.options method=gear
.control
set num_threads=1
echo num_threads=$num_threads
tran 1p 400p 0 1p
meas tran transistor_dc find i(vsense_transistor_dc) at=200p
meas tran model_dc find i(vsense_model_dc) at=200p
meas tran transistor_in find i(vsense_transistor_in) at=200p
meas tran model_in find i(vsense_model_in) at=200p
meas tran transistor_out find i(vsense_transistor_out) at=200p
meas tran model_out find i(vsense_model_out) at=200p
.endc
.end
