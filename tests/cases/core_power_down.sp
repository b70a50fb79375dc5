* Core power-down with the output high
*
* Run it in a folder that holds the cell's netlist and operating point:
*   drainshift netlist targets/shifter.tcl -out DIR
*   cd DIR && ngspice -b PATH/tests/cases/core_power_down.sp
* ngspice reads the kit through $PDK_ROOT from the environment.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include shifter.spice
.include operating_point.spice
.temp 27

Xdut A Y VDDL VDDH VBB 0 shifter
Cload Y 0 20f

* Ramp the supplies over the first 10 ns, as the benches do
Vhigh VDDH 0 PWL(0 0 10n 1.8)
Vbias VBB 0 PWL(0 0 10n {vbb})

* Raise A at 0.2 us, then switch the core off at 1 us
Vlow VDDL 0 PWL(0 0 10n 0.5 1u 0.5 1.01u 0)
Vin A 0 PWL(0 0 0.2u 0 0.201u 0.5 1u 0.5 1.01u 0)

.control
set num_threads=1
tran 1n 3u
meas tran y_core_on find v(y) at=0.9u
meas tran y_core_off find v(y) at=2.9u
.endc
.end
