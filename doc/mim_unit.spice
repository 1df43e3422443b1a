mim_unit : capacitance of one 4 x 4 um cap_mim_m3_1 unit at tt
* ---------------------------------------------------------------------------
* mim_unit.spice : one MiM unit's capacitance from the kit model
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.option num_threads=1

V1 top 0 dc 0 ac 1
X1 top 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

.control
set num_threads=1
ac lin 1 1meg 1meg
let c = -imag(i(V1)) / (2 * pi * 1e6)
print c
.endc
.end
