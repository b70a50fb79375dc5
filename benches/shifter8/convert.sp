* convert: eight-bit tile, neighbour patterns, output levels and extra crossings
.include $ROOT/build/shifter8/operating_point.spice

* Tile and loads
* The even bits share one input and the odd bits the other, so that each
* group can hold still while its neighbours switch.
Xdut aeven aodd aeven aodd aeven aodd aeven aodd Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7
+ VDDL VDDH VBB VSS shifter8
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

* Input words 0xFF 0x55 0xAA 0xFF 0x00 0xAA 0x55 0x00 0x55 0xFF 0xAA 0x00
* Starting from 0x00, these twelve words take each of the twelve steps
* between 0x00, 0x55, 0xAA and 0xFF once. So all eight bits rise and fall
* together, the two groups switch against each other both ways, and each
* group holds high and holds low while the other rises and falls. The
* inputs stay low for a 200 ns start-up, 200 ns per word, 1 ns edges.
Vaeven aeven 0 PWL(0 0 200n 0 201n {vddl} 600n {vddl} 601n 0 800n 0 801n {vddl}
+ 1000n {vddl} 1001n 0 1400n 0 1401n {vddl} 1600n {vddl} 1601n 0 1800n 0 1801n {vddl}
+ 2200n {vddl} 2201n 0)
Vaodd aodd 0 PWL(0 0 200n 0 201n {vddl} 400n {vddl} 401n 0 600n 0 601n {vddl}
+ 1000n {vddl} 1001n 0 1200n 0 1201n {vddl} 1400n {vddl} 1401n 0 2000n 0 2001n {vddl}
+ 2400n {vddl} 2401n 0)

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
save v(aeven) v(aodd) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(vddh) v(vddl) v(xdut.pwell)

* Simulate the pattern
* The 1 ns step ceiling keeps a glitch of a few nanoseconds from falling
* between two points.
tran 0.1n 2600n 0 1n
write convert.raw v(aeven) v(aodd) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(xdut.pwell)

* Set up the patterns and their thresholds
compose even values 1 1 0 1 0 0 1 0 1 1 0 0
compose odd values 1 0 1 1 0 1 0 0 0 1 1 0
compose together values 0 4
let words = length(even)
let tstart = 200n
let tbit = 200n
let n = length(time)
let last = time[n-1]
let tcross = time[1,n-1]
let step = vector(n-1)

* Read the rails after the ramp
let vh = v(vddh)[n-1]
let vl = v(vddl)[n-1]

* Judge every bit in every word
let levels = 0
let extra = 0
let badinput = 0
let slowest = -1
let unswitched = 0
foreach bit 0 1 2 3 4 5 6 7

  * Take the bit's input and output
  let parity = $bit - 2*floor($bit/2)
  if parity eq 0
    let pattern = even
    let va = v(aeven)
  else
    let pattern = odd
    let va = v(aodd)
  end
  let vy = v(y$bit)

  * Mark every crossing of half of each rail
  let yhigh = vy gt vh/2
  let ahigh = va gt vl/2
  let ycross = abs(yhigh[1,n-1] - yhigh[0,n-2])
  let across = abs(ahigh[1,n-1] - ahigh[0,n-2])

  let previous = 0
  let k = 0
  while k lt words
    let want = pattern[k]
    let edges = abs(want - previous)

    * Count crossings inside the word
    * A sum made as mean times length is not a whole number, so it is rounded.
    let inbit = (tcross gt tstart + k*tbit) * (tcross le tstart + (k+1)*tbit)
    let ycount = floor(mean(ycross*inbit)*length(inbit) + 0.5)
    let acount = floor(mean(across*inbit)*length(inbit) + 0.5)

    * Read both levels 1 ns before the next word
    let tend = tstart + (k+1)*tbit - 1n
    let idx = mean(time le tend)*length(time) - 1
    let frac = (tend - time[idx])/(time[idx+1] - time[idx])
    let yend = vy[idx] + (vy[idx+1] - vy[idx])*frac
    let aend = va[idx] + (va[idx+1] - va[idx])*frac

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
          let tin = time[ja] + (vl/2 - va[ja])*(time[ja+1] - time[ja])/(va[ja+1] - va[ja])
          let tout = time[jy] + (vh/2 - vy[jy])*(time[jy+1] - time[jy])/(vy[jy+1] - vy[jy])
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
end

* Measure the p-well's swing while all eight bits switch together
* Each excursion is taken from the p-well's level at the start of the word.
let vwell = v(xdut.pwell)
let swing = 0
let j = 0
while j lt length(together)
  let t0 = tstart + together[j]*tbit
  let idx = mean(time le t0)*length(time) - 1
  let reference = vwell[idx] + (vwell[idx+1] - vwell[idx])*(t0 - time[idx])/(time[idx+1] - time[idx])
  let inword = (time gt t0) * (time le t0 + tbit)
  let excursion = vecmax(abs(vwell - reference)*inword)
  if excursion gt swing
    let swing = excursion
  end
  let j = j + 1
end

* Print the figures only from a whole and correct run
if last lt 2600n - 1p
  echo "convert: the transient stopped at $&last s; no figures"
else
  if badinput gt 0
    echo "convert: the input pattern is not as written ($&badinput faults); no figures"
  else
    let errors = levels + extra
    echo "errors = $&errors"
    echo "extra_crossings = $&extra"
    let pwell_swing_mv = swing*1e3
    echo "pwell_swing_mv = $&pwell_swing_mv"

    * Add an analog figure, which shows that mismatch acts on a sample
    if unswitched eq 0
      let slowest_edge_ns = slowest*1e9
      echo "slowest_edge_ns = $&slowest_edge_ns"
    else
      echo "convert: $&unswitched input edges had no output crossing in their word"
    end
  end
end
.endc
.end
