mim_unit : capacitance of cap_mim_m3_1 units at tt
* ---------------------------------------------------------------------------
* mim_unit.spice : MiM unit capacitance from the kit model
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.option num_threads=1

* the 4 x 4 um unit of mim_array and the 5.75 x 5.75 um lone capacitor
V1 top1 0 dc 0 ac 1
X1 top1 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
V2 top2 0 dc 0 ac 1
X2 top2 0 sky130_fd_pr__cap_mim_m3_1 W=5.75 L=5.75 MF=1

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_4x4 = -imag(i(V1)) / (2 * pi * 1e6)
let c_5p75 = -imag(i(V2)) / (2 * pi * 1e6)
print c_4x4 c_5p75
.endc
.end
