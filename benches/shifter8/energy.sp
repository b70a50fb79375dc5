* energy: eight-bit tile, one rise and fall of all inputs from every supply, per bit
.include $ROOT/build/shifter8/operating_point.spice

* Tile and loads
* All eight inputs share one source, so every bit switches together.
Xdut A A A A A A A A Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 VDDL VDDH VBB VSS shifter8
Cload0 Y0 VSS {cload}
Cload1 Y1 VSS {cload}
Cload2 Y2 VSS {cload}
Cload3 Y3 VSS {cload}
Cload4 Y4 VSS {cload}
Cload5 Y5 VSS {cload}
Cload6 Y6 VSS {cload}
Cload7 Y7 VSS {cload}

* Supplies and body bias, ramped from 0 V over the first 10 ns
* The transient then starts from an all-zero operating point. A DC solve at
* full supply can overflow inside the kit's xhigh_po resistor model on some
* mismatch samples, and ngspice logs that as an error.
Vvddh VDDH 0 PWL(0 0 10n {vdd})
Vvddl VDDL 0 PWL(0 0 10n {vddl})
Vvbb VBB 0 PWL(0 0 10n {vbb})
Vvss VSS 0 0

* Inputs with a 200 ns period, rise at 200 ns and fall at 300 ns, 1 ns edges
* The inputs stay low for a 200 ns start-up, while the supplies ramp. The
* first period then warms the tile up and the second is measured.
Va A 0 PWL(0 0 200n 0 201n {vddl} 300n {vddl} 301n 0 400n 0 401n {vddl}
+ 500n {vddl} 501n 0)

* Keep the trapezoidal rule, unlike the other benches
* The sum below telescopes to the charge drawn only when ngspice integrates
* by the same rule. Under Gear's method a stand-in's 100 fF charged through
* 1 kohm read 297 fJ against the 324 fJ that it draws.

* Solve with KLU
* On the extracted tile, ngspice's KLU solver ran each deck 12 to 17 % faster
* than its default sparse solver, and the figures agreed within 0.01 %.
.options klu

.control
set num_threads=1
save v(a) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(vddh) v(vddl) v(vbb) v(xdut.pwell) i(vvddh) i(vvddl) i(vvbb)

* Simulate the warm-up and the measured period
* A 1 ns step ceiling read the one-bit cell's energy 1.7 % high at 85 C,
* and 0.2 ns comes within 0.3 % of a 0.05 ns step.
tran 0.1n 600n 0 0.2n
write energy.raw v(a) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(vddh) v(vddl) v(vbb) v(xdut.pwell) i(vvddh) i(vvddl) i(vvbb)

* Add up the power drawn from the three supplies
let power = -(v(vddh)*i(vvddh) + v(vddl)*i(vvddl) + v(vbb)*i(vvbb))
let n = length(time)
let last = time[n-1]
let vh = v(vddh)[n-1]
let t0 = time[0,n-2]
let t1 = time[1,n-1]

* Integrate by the trapezoidal rule over the second period
* Breakpoints land a rounding error off their times, hence the 1 ps margin.
* The tile's energy is divided by eight, so the figure is per bit.
let window = (t0 ge 400n - 1p) * (t1 le 600n + 1p)
let slices = (power[0,n-2] + power[1,n-1])/2 * (t1 - t0) * window
let energy = mean(slices)*length(slices)/8
let span = mean((t1 - t0)*window)*length(window)

* Require every output on the right rail at the end of each half
let faults = 0
compose ends values 500n 600n
compose wants values 1 0
let k = 0
while k lt 2
  let tend = ends[k] - 1n
  let idx = mean(time le tend)*length(time) - 1
  foreach bit 0 1 2 3 4 5 6 7
    let yend = v(y$bit)[idx]
    if abs(yend - wants[k]*vh) gt 0.1*vh
      echo "energy: output $bit at $&yend V before $&tend s"
      let faults = faults + 1
    end
  end
  let k = k + 1
end

* Print the figure only from a whole and correct run
if abs(span - 200n) gt 1p
  echo "energy: the window covers $&span s, not 200 ns; no figure"
else
  if faults gt 0
    echo "energy: $&faults of the outputs ended a half off their rails; no figure"
  else
    let pair_fj = energy*1e15
    echo "pair_fj = $&pair_fj"
  end
end
.endc
.end
