* timing: one extracted eight-bit tile convert transient, every bit on the same pattern at ss, 0 C, VDDL 0.45 V, VDDH 1.98 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
.param vdd=1.98 vddl=0.45 vbb=0.4 cload=20f
.include extracted/shifter8.spice

* Cell and load
Xdut A A A A A A A A Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 VDDL VDDH VBB VSS shifter8
Cload0 Y0 VSS {cload}
Cload1 Y1 VSS {cload}
Cload2 Y2 VSS {cload}
Cload3 Y3 VSS {cload}
Cload4 Y4 VSS {cload}
Cload5 Y5 VSS {cload}
Cload6 Y6 VSS {cload}
Cload7 Y7 VSS {cload}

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
save v(a) v(y0) v(y7)
tran 0.1n 1800n 0 1n
rusage all
.endc
.end
