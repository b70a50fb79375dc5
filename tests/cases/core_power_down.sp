* Core power-down with the output high
* Run from the project's root after make netlist: ngspice -b tests/cases/core_power_down.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/shifter/shifter.spice
.include build/shifter/operating_point.spice
.temp 27

Xdut A Y VDDL VDDH VBB 0 shifter
Cload Y 0 20f
Vhigh VDDH 0 1.8
Vbias VBB 0 {vbb}

* Raise A at 0.2 us, then switch the core off at 1 us
Vlow VDDL 0 pwl(0 0.5 1u 0.5 1.01u 0)
Vin A 0 pwl(0 0 0.2u 0 0.201u 0.5 1u 0.5 1.01u 0)

.control
set num_threads=1
tran 1n 3u
meas tran y_core_on find v(y) at=0.9u
meas tran y_core_off find v(y) at=2.9u
.endc
.end
