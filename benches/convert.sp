* convert: eight-bit pattern, output levels and extra crossings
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

* Input pattern 0 1 0 0 1 1 0 1, 200 ns per bit, 1 ns edges
* The input stays low for a 200 ns start-up, while the supplies ramp and the
* latch and the p-well settle, and the first bit starts at 200 ns.
Va A 0 PWL(0 0 400n 0 401n {vddl} 600n {vddl} 601n 0 1000n 0 1001n {vddl}
+ 1400n {vddl} 1401n 0 1600n 0 1601n {vddl})

* Integrate with Gear's method
* Under the trapezoidal rule the floating source nodes of the limiters rang
* from point to point, and in one run of the bypassed cell at sf, 85 C a
* single step threw the p-well to -73 V, after which the latch settled in a
* false state.
.options method=gear

.control
set num_threads=1
save v(a) v(y) v(vddh) v(vddl)

* Simulate the pattern
* The 1 ns step ceiling keeps a glitch of a few nanoseconds from falling
* between two points.
tran 0.1n 1800n 0 1n
write convert.raw v(a) v(y)

* Set up the pattern and its thresholds
compose pattern values 0 1 0 0 1 1 0 1
let bits = length(pattern)
let tstart = 200n
let tbit = 200n
let n = length(time)
let last = time[n-1]

* Read the rails after the ramp
let vh = v(vddh)[n-1]
let vl = v(vddl)[n-1]

* Mark every crossing of half of each rail
let yhigh = v(y) gt vh/2
let ahigh = v(a) gt vl/2
let ycross = abs(yhigh[1,n-1] - yhigh[0,n-2])
let across = abs(ahigh[1,n-1] - ahigh[0,n-2])
let tcross = time[1,n-1]
let step = vector(n-1)

* Judge each bit
let levels = 0
let extra = 0
let badinput = 0
let slowest = -1
let unswitched = 0
let previous = 0
let k = 0
while k lt bits
  let want = pattern[k]
  let edges = abs(want - previous)

  * Count crossings inside the bit
  * A sum made as mean times length is not a whole number, so it is rounded.
  let inbit = (tcross gt tstart + k*tbit) * (tcross le tstart + (k+1)*tbit)
  let ycount = floor(mean(ycross*inbit)*length(inbit) + 0.5)
  let acount = floor(mean(across*inbit)*length(inbit) + 0.5)

  * Read both levels 1 ns before the next edge
  let tend = tstart + (k+1)*tbit - 1n
  let idx = mean(time le tend)*length(time) - 1
  let frac = (tend - time[idx])/(time[idx+1] - time[idx])
  let yend = v(y)[idx] + (v(y)[idx+1] - v(y)[idx])*frac
  let aend = v(a)[idx] + (v(a)[idx+1] - v(a)[idx])*frac

  * Check the stimulus itself
  if acount ne edges
    let badinput = badinput + 1
  end
  if abs(aend - want*vl) gt 0.1*vl
    let badinput = badinput + 1
  end

  * Count a wrong level and a restless bit
  if abs(yend - want*vh) gt 0.1*vh
    let levels = levels + 1
  end
  if ycount gt edges
    let extra = extra + 1
  end

  * Time the last output crossing after an input edge
  if edges eq 1
    let ja = vecmax(across*inbit*(step + 1)) - 1
    let jy = vecmax(ycross*inbit*(step + 1)) - 1
    if ja ge 0
      if jy ge 0
        let tin = time[ja] + (vl/2 - v(a)[ja])*(time[ja+1] - time[ja])/(v(a)[ja+1] - v(a)[ja])
        let tout = time[jy] + (vh/2 - v(y)[jy])*(time[jy+1] - time[jy])/(v(y)[jy+1] - v(y)[jy])
        if tout - tin gt slowest
          let slowest = tout - tin
        end
      else
        let unswitched = unswitched + 1
      end
    end
  end

  let previous = want
  let k = k + 1
end

* Print the figures only from a whole and correct run
if last lt 1800n - 1p
  echo "convert: the transient stopped at $&last s; no figures"
else
  if badinput gt 0
    echo "convert: the input pattern is not as written ($&badinput faults); no figures"
  else
    let errors = levels + extra
    echo "errors = $&errors"
    echo "extra_crossings = $&extra"

    * Add an analog figure, which shows that mismatch acts on a sample
    if unswitched eq 0
      let slowest_edge_ns = slowest*1e9
      echo "slowest_edge_ns = $&slowest_edge_ns"
    else
      echo "convert: $&unswitched input edges had no output crossing in their bit"
    end
  end
end
.endc
.end
