* ramp: slow input edges and long holds, output crossings and input levels
.include $ROOT/build/shifter/operating_point.spice

* Cell and load
Xdut A Y VDDL VDDH VBB VSS shifter
Cload Y VSS {cload}

* Supplies and body bias, ramped from 0 V over the first 10 us
* The limiters' long channels cannot follow the 10 ns ramp of the other
* benches, and under it the model drove the node between two limiter stages
* to -13.8 V at fs, 0 C. Over 10 us that node stays at 0 V, so this power-up
* starts from a state that the chip can reach.
Vvddh VDDH 0 PWL(0 0 10u {vdd})
Vvddl VDDL 0 PWL(0 0 10u {vddl})
Vvbb VBB 0 PWL(0 0 10u {vbb})
Vvss VSS 0 0

* Input high from power-up, then 1 us ramps with 2 us holds
* The input rises with VDDL, so the cell powers up with its input high,
* which the other benches never do. It holds high to 12 us, falls to 13 us,
* holds low to 15 us, rises to 16 us and holds high to 18 us.
Va A 0 PWL(0 0 10u {vddl} 12u {vddl} 13u 0 15u 0 16u {vddl} 18u {vddl})

* Integrate with Gear's method
* Under the trapezoidal rule the floating source nodes of the limiters rang
* from point to point, and in one run of the bypassed cell at sf, 85 C a
* single step threw the p-well to -73 V, after which the latch settled in a
* false state.
.options method=gear

.control
set num_threads=1
save v(a) v(y) v(vddh) v(vddl) v(xdut.abar)

* Simulate the power-up, both ramps and both holds
* The 1 ns step ceiling keeps a chatter of a few nanoseconds from falling
* between two points.
tran 0.1n 18u 0 1n
write ramp.raw v(a) v(y) v(xdut.abar)

* Read the rails after the ramp
let n = length(time)
let last = time[n-1]
let vh = v(vddh)[n-1]
let vl = v(vddl)[n-1]

* Mark every crossing of half of each rail
let yhigh = v(y) gt vh/2
let ahigh = v(a) gt vl/2
let ycross = abs(yhigh[1,n-1] - yhigh[0,n-2])
let across = abs(ahigh[1,n-1] - ahigh[0,n-2])
let tcross = time[1,n-1]

* Judge the power-up hold, then each ramp with the hold after it
* Each segment holds one input edge, except the power-up, where the
* output may cross while the supplies rise. A level is read 1 ns before
* the segment ends and counts as right within 10 % of VDDH of its rail.
compose starts values 0 12u 15u
compose ends values 12u 15u 18u
compose wants values 1 0 1
compose calls values 0 1 1
let levels = 0
let extra = 0
let badinput = 0
let k = 0
while k lt 3
  let inside = (tcross gt starts[k]) * (tcross le ends[k])
  let ycount = floor(mean(ycross*inside)*length(inside) + 0.5)
  let acount = floor(mean(across*inside)*length(inside) + 0.5)

  * Read both levels 1 ns before the segment ends
  let tend = ends[k] - 1n
  let idx = mean(time le tend)*length(time) - 1
  let frac = (tend - time[idx])/(time[idx+1] - time[idx])
  let yend = v(y)[idx] + (v(y)[idx+1] - v(y)[idx])*frac
  let aend = v(a)[idx] + (v(a)[idx+1] - v(a)[idx])*frac
  let bend = v(xdut.abar)[idx] + (v(xdut.abar)[idx+1] - v(xdut.abar)[idx])*frac

  * Check the stimulus itself
  if calls[k] gt 0
    if acount ne calls[k]
      let badinput = badinput + 1
    end
  end
  if abs(aend - wants[k]*vl) gt 0.01*vl
    let badinput = badinput + 1
  end

  * Count a wrong level, and every crossing past the one the edge calls for
  * A missing crossing leaves the level wrong, so it counts there.
  if abs(yend - wants[k]*vh) gt 0.1*vh
    let levels = levels + 1
  end
  if calls[k] gt 0
    if ycount gt calls[k]
      let extra = extra + ycount - calls[k]
    end
  end

  * Keep the input stage's distance from its rail at the end of each hold
  if k eq 1
    let abar_high = abs(vl - bend)
  end
  if k eq 2
    let abar_low = abs(bend)
  end
  let k = k + 1
end

* Print the figures only from a whole and correct run
if last lt 18u - 1p
  echo "ramp: the transient stopped at $&last s; no figures"
else
  if badinput gt 0
    echo "ramp: the input is not as written ($&badinput faults); no figures"
  else
    let errors = levels + extra
    let abar_low_pct = 100*abar_low/vl
    let abar_high_pct = 100*abar_high/vl
    echo "errors = $&errors"
    echo "extra_crossings = $&extra"
    echo "abar_low_pct = $&abar_low_pct"
    echo "abar_high_pct = $&abar_high_pct"
  end
end
.endc
.end
