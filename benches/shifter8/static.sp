* static: eight-bit tile, held-input VDDH and body-bias currents per bit
.include $ROOT/build/shifter8/operating_point.spice

* Tile and loads
* All eight inputs share one source, so every bit holds the same state.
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

* Inputs held high from 200 ns and low from 2200 ns, 1 ns edges
* The first 200 ns are the start-up, in which the supplies ramp. Each state
* is held 2 us, as in the one-bit bench, whose weakest limiter of the load
* study still moved by 10 % between the last two windows of a 1 us hold.
Va A 0 PWL(0 0 200n 0 201n {vddl} 2200n {vddl} 2201n 0)

* Tighten the tolerance on node voltages
* At the default 1e-3 the one-bit cell's p-well settles some 50 uV off its
* DC value, which at 0 C is a tenth of the body current.
.options reltol=1e-5

* Integrate with Gear's method
* Under the trapezoidal rule the floating source nodes of the limiters rang
* from point to point, as in the one-bit benches.
.options method=gear

* Solve with KLU
* On the extracted tile, ngspice's KLU solver ran each deck 12 to 17 % faster
* than its default sparse solver, and the figures agreed within 0.01 %.
.options klu

.control
set num_threads=1
save v(a) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(vddh) v(xdut.pwell) i(vvddh) i(vvbb) i(vvddl)

* Simulate both held states
tran 0.1n 4200n 0 2n
write static.raw v(a) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(xdut.pwell) i(vvddh) i(vvbb) i(vvddl)

* Set up the segments for charge sums
* Each current is taken as the charge over a window, so that a current
* which moves from one time point to the next still reads as its mean. The
* tile's currents are divided by eight, so every figure is per bit.
let n = length(time)
let last = time[n-1]
let vh = v(vddh)[n-1]
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let dt = t1 - t0
let iddh = -(i(vvddh)[0,n-2] + i(vvddh)[1,n-1])/2/8
let ibb = -(i(vvbb)[0,n-2] + i(vvbb)[1,n-1])/2/8
let iddl = -(i(vvddl)[0,n-2] + i(vvddl)[1,n-1])/2/8

* Measure a whole run only
* A run that stopped early leaves the later windows empty, and their means
* would divide by zero.
if last lt 4200n - 1p
  echo "static: the transient stopped at $&last s; no figures"
else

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
    * The bound is the one-bit bench's, applied to each bit's share.
    if abs(hlate - hearly) gt 0.05*abs(hlate) + 10p
      echo "static: VDDH current per bit still moving before $&tend s ($&hearly A, then $&hlate A)"
      let faults = faults + 1
    end
    if abs(blate - bearly) gt 0.05*abs(blate) + 10p
      echo "static: VBB current per bit still moving before $&tend s ($&bearly A, then $&blate A)"
      let faults = faults + 1
    end

    * Require every output on the right rail
    let idx = mean(time le tend)*length(time) - 1
    foreach bit 0 1 2 3 4 5 6 7
      let yend = v(y$bit)[idx]
      if abs(yend - wants[k]*vh) gt 0.1*vh
        echo "static: output $bit at $&yend V before $&tend s"
        let faults = faults + 1
      end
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

  * Print the figures only from a correct run
  if faults gt 0
    echo "static: $&faults of the checks failed; no figures"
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
