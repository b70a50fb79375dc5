* timing: one extracted one-bit convert transient at ss, 0 C, VDDL 0.45 V, VDDH 1.98 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
.param vdd=1.98 vddl=0.45 vbb=0.4 cload=20f
.include extracted/shifter.spice

* Cell and load
Xdut A Y VDDL VDDH VBB VSS shifter
Cload Y VSS {cload}

* Supplies, ramped as in the convert bench
Vvddh VDDH 0 PWL(0 0 10n {vdd})
Vvddl VDDL 0 PWL(0 0 10n {vddl})
Vvbb VBB 0 PWL(0 0 10n {vbb})
Vvss VSS 0 0

* The convert bench's input pattern
Va A 0 PWL(0 0 400n 0 401n {vddl} 600n {vddl} 601n 0 1000n 0 1001n {vddl}
+ 1400n {vddl} 1401n 0 1600n 0 1601n {vddl})

.options method=gear

.control
set num_threads=1
save v(a) v(y)
tran 0.1n 1800n 0 1n
rusage all
.endc
.end
