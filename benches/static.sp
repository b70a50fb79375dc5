* static: held-input VDDH and body-bias currents
.include $ROOT/build/shifter/operating_point.spice

* Cell and load
Xdut A Y VDDL VDDH VBB VSS shifter
Cload Y VSS {cload}

* Supplies and body bias, ramped from 0 V over the first 10 ns
* The transient then starts from an all-zero operating point. A DC solve at
* full supply can overflow inside the kit's xhigh_po resistor model on some
* mismatch samples, and ngspice logs that as an error.
Vvddh VDDH 0 PWL(0 0 10n {vdd})
Vvddl VDDL 0 PWL(0 0 10n {vddl})
Vvbb VBB 0 PWL(0 0 10n {vbb})
Vvss VSS 0 0

* Input held high from 200 ns and low from 2200 ns, 1 ns edges
* The first 200 ns are the start-up, in which the supplies ramp. Each state
* is held 2 us, because the plan's probe with the weakest limiter of the
* load study, two 0.42 x 20 um devices in series, still moved by 10 %
* between the last two windows of a 1 us hold.
Va A 0 PWL(0 0 200n 0 201n {vddl} 2200n {vddl} 2201n 0)

* Tighten the tolerance on node voltages
* At the default 1e-3 the p-well settles some 50 uV off its DC value, which at
* 0 C is a tenth of the body current.
.options reltol=1e-5

* Integrate with Gear's method
* Under the trapezoidal rule the floating source nodes of the limiters rang
* from point to point, and in one run of the bypassed cell at sf, 85 C a
* single step threw the p-well to -73 V, after which the latch settled in a
* false state.
.options method=gear

.control
set num_threads=1
save v(a) v(y) v(vddh) i(vvddh) i(vvbb) i(vvddl)

* Simulate both held states
tran 0.1n 4200n 0 2n
write static.raw v(a) v(y) i(vvddh) i(vvbb) i(vvddl)

* Set up the segments for charge sums
* Each current is taken as the charge over a window, so that a current
* which moves from one time point to the next still reads as its mean.
let n = length(time)
let last = time[n-1]
let vh = v(vddh)[n-1]
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let dt = t1 - t0
let iddh = -(i(vvddh)[0,n-2] + i(vvddh)[1,n-1])/2
let ibb = -(i(vvbb)[0,n-2] + i(vvbb)[1,n-1])/2
let iddl = -(i(vvddl)[0,n-2] + i(vvddl)[1,n-1])/2

* Average over the last 200 ns of each state and the 200 ns before
compose ends values 2200n 4200n
compose wants values 1 0
let faults = 0
let settle = 0
let k = 0
while k lt 2
  let tend = ends[k]
  let late = (t0 ge tend - 200n) * (t1 le tend)
  let early = (t0 ge tend - 400n) * (t1 le tend - 200n)
  let hlate = mean(iddh*dt*late)/mean(dt*late)
  let hearly = mean(iddh*dt*early)/mean(dt*early)
  let blate = mean(ibb*dt*late)/mean(dt*late)
  let bearly = mean(ibb*dt*early)/mean(dt*early)
  let llate = mean(iddl*dt*late)/mean(dt*late)

  * Keep the largest change between the last two windows
  let hchange = abs(hlate - hearly)/(abs(hlate) + 1f)
  let bchange = abs(blate - bearly)/(abs(blate) + 1f)
  if hchange gt settle
    let settle = hchange
  end
  if bchange gt settle
    let settle = bchange
  end

  * Require settled currents
  if abs(hlate - hearly) gt 0.05*abs(hlate) + 10p
    echo "static: VDDH current still moving before $&tend s ($&hearly A, then $&hlate A)"
    let faults = faults + 1
  end
  if abs(blate - bearly) gt 0.05*abs(blate) + 10p
    echo "static: VBB current still moving before $&tend s ($&bearly A, then $&blate A)"
    let faults = faults + 1
  end

  * Require the output on the right rail
  let idx = mean(time le tend)*length(time) - 1
  let yend = v(y)[idx]
  if abs(yend - wants[k]*vh) gt 0.1*vh
    echo "static: output at $&yend V before $&tend s"
    let faults = faults + 1
  end

  if k eq 0
    let iddh_high = abs(hlate)
    let ibb_high = abs(blate)
    let iddl_high = abs(llate)
  else
    let iddh_low = abs(hlate)
    let ibb_low = abs(blate)
    let iddl_low = abs(llate)
  end
  let k = k + 1
end

* Print the figures only from a whole and correct run
if last lt 4200n - 1p
  echo "static: the transient stopped at $&last s; no figures"
else
  if faults gt 0
    echo "static: $&faults checks failed; no figures"
  else
    let iddh_low_na = iddh_low*1e9
    let iddh_high_na = iddh_high*1e9
    let ibb_low_na = ibb_low*1e9
    let ibb_high_na = ibb_high*1e9
    let iddl_low_na = iddl_low*1e9
    let iddl_high_na = iddl_high*1e9
    let settle_pct = settle*100
    echo "iddh_low_na = $&iddh_low_na"
    echo "iddh_high_na = $&iddh_high_na"
    echo "ibb_low_na = $&ibb_low_na"
    echo "ibb_high_na = $&ibb_high_na"
    echo "iddl_low_na = $&iddl_low_na"
    echo "iddl_high_na = $&iddl_high_na"
    echo "settle_pct = $&settle_pct"
  end
end
.endc
.end
