* delay: input 50 % to output 50 %, both edges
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

* Input low for a 400 ns start-up, then 1 0 1 0, 200 ns per bit, 1 ns edges
* The supplies ramp and the latch and the p-well settle in the start-up, so
* the first rise starts from the same state as a DC operating point would.
Va A 0 PWL(0 0 400n 0 401n {vddl} 600n {vddl} 601n 0 800n 0 801n {vddl}
+ 1000n {vddl} 1001n 0)

* Integrate with Gear's method
* Under the trapezoidal rule the floating source nodes of the limiters rang
* from point to point, and in one run of the bypassed cell at sf, 85 C a
* single step threw the p-well to -73 V, after which the latch settled in a
* false state.
* Tighten the step control too. With ngspice's default tolerances and the
* 0.5 ns ceiling below, the extracted cell's rise at tt, 27 C read 3.005 ns
* against 3.231 ns with a 0.05 ns ceiling. These read 3.225 ns.
.options method=gear reltol=1e-4 trtol=0.3

.control
set num_threads=1
save v(a) v(y) v(vddh) v(vddl)

* Simulate two rises and two falls
tran 0.1n 1200n 0 0.5n
write delay.raw v(a) v(y)

* Set up the edges and thresholds
compose starts values 400n 600n 800n 1000n
compose rising values 1 0 1 0
let tbit = 200n
let n = length(time)
let last = time[n-1]
let t1 = time[1,n-1]
let step = vector(n-1)

* Read the rails after the ramp
let vh = v(vddh)[n-1]
let vl = v(vddl)[n-1]

* Mark every crossing of half of each rail
let yhigh = v(y) gt vh/2
let ahigh = v(a) gt vl/2
let ycross = abs(yhigh[1,n-1] - yhigh[0,n-2])
let across = abs(ahigh[1,n-1] - ahigh[0,n-2])

* Measure each edge to the last output crossing in its bit
* Start below any real delay, so that every edge counts
let tplh = -1
let tphl = -1
let faults = 0
let k = 0
while k lt length(starts)
  let tstart = starts[k]
  let inbit = (t1 gt tstart) * (t1 le tstart + tbit)

  * Find the input crossing and the last output crossing
  let acount = floor(mean(across*inbit)*length(inbit) + 0.5)
  let ja = vecmax(across*inbit*(step + 1)) - 1
  let jy = vecmax(ycross*inbit*(step + 1)) - 1
  if acount ne 1
    echo "delay: $&acount input crossings after the edge at $&tstart s"
    let faults = faults + 1
    let ja = 0
  end
  if jy lt 0
    echo "delay: no output crossing after the edge at $&tstart s"
    let faults = faults + 1
    let jy = ja
  end

  * Interpolate both crossing times
  let tin = time[ja] + (vl/2 - v(a)[ja])*(time[ja+1] - time[ja])/(v(a)[ja+1] - v(a)[ja])
  let tout = time[jy] + (vh/2 - v(y)[jy])*(time[jy+1] - time[jy])/(v(y)[jy+1] - v(y)[jy])

  * Require the right rail 1 ns before the next edge
  let tend = tstart + tbit - 1n
  let idx = mean(time le tend)*length(time) - 1
  let yend = v(y)[idx] + (v(y)[idx+1] - v(y)[idx])*(tend - time[idx])/(time[idx+1] - time[idx])
  if abs(yend - rising[k]*vh) gt 0.1*vh
    echo "delay: output at $&yend V at the end of the bit from $&tstart s"
    let faults = faults + 1
  end

  * Keep the slower of the two edges of each kind
  let td = tout - tin
  if rising[k] eq 1
    if td gt tplh
      let tplh = td
    end
  else
    if td gt tphl
      let tphl = td
    end
  end
  let k = k + 1
end

* Print the figures only from a whole and correct run
if last lt 1200n - 1p
  echo "delay: the transient stopped at $&last s; no figures"
else
  if faults gt 0
    echo "delay: $&faults edges could not be measured; no figures"
  else
    let tplh_ns = tplh*1e9
    let tphl_ns = tphl*1e9
    echo "tplh_ns = $&tplh_ns"
    echo "tphl_ns = $&tphl_ns"
  end
end
.endc
.end
