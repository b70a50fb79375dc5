* delay: eight-bit tile, slowest bit for each edge with its neighbours switching both ways
.include $ROOT/build/shifter8/operating_point.spice

* Tile and loads
* The even bits share one input and the odd bits the other, so that each
* group can switch with its neighbours or against them.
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

* Inputs low for a 400 ns start-up, then 0xFF 0x00 0x55 0xAA 0x55
* 0x55 sets the even bits. Every bit rises and falls once with its
* neighbours switching the same way (0x00 to 0xFF and back) and once with
* them switching the other way (0x55 to 0xAA and back), and the even bits
* rise once more while the odd bits hold low. 200 ns per word, 1 ns edges.
* The latch and the p-well settle in the start-up, as in the one-bit bench.
Vaeven aeven 0 PWL(0 0 400n 0 401n {vddl} 600n {vddl} 601n 0 800n 0 801n {vddl}
+ 1000n {vddl} 1001n 0 1200n 0 1201n {vddl})
Vaodd aodd 0 PWL(0 0 400n 0 401n {vddl} 600n {vddl} 601n 0 1000n 0 1001n {vddl}
+ 1200n {vddl} 1201n 0)

* Integrate with Gear's method
* Under the trapezoidal rule the floating source nodes of the limiters rang
* from point to point, as in the one-bit benches.
* Keep the one-bit bench's step control too. With ngspice's default
* tolerances and the 0.5 ns ceiling below, the extracted one-bit cell's rise
* at tt, 27 C read 3.005 ns against 3.231 ns with a 0.05 ns ceiling. These
* read 3.225 ns.
.options method=gear reltol=1e-4 trtol=0.3

* Solve with KLU
* On the extracted tile, ngspice's KLU solver ran each deck 12 to 17 % faster
* than its default sparse solver, and the figures agreed within 0.01 %.
.options klu

.control
set num_threads=1
save v(aeven) v(aodd) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(vddh) v(vddl) v(xdut.pwell)

* Simulate every bit's rises and falls
tran 0.1n 1400n 0 0.5n
write delay.raw v(aeven) v(aodd) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(xdut.pwell)

* Set up the words and their thresholds
compose even values 1 0 1 0 1
compose odd values 1 0 0 1 0
let words = length(even)
let tstart = 400n
let tbit = 200n
let n = length(time)
let last = time[n-1]
let t1 = time[1,n-1]
let step = vector(n-1)

* Read the rails after the ramp
let vh = v(vddh)[n-1]
let vl = v(vddl)[n-1]

* Measure a whole run only
* Words past the end of a run that stopped early hold no crossings, and
* each would report a missing edge of its own.
if last lt 1400n - 1p
  echo "delay: the transient stopped at $&last s; no figures"
else

  * Time every edge of every bit
  * Start below any real delay, so that every edge counts
  let tplh = -1
  let tphl = -1
  let faults = 0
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
      let tword = tstart + k*tbit

      * Check the stimulus itself
      * A sum made as mean times length is not a whole number, so it is rounded.
      let inbit = (t1 gt tword) * (t1 le tword + tbit)
      let acount = floor(mean(across*inbit)*length(inbit) + 0.5)
      if acount ne edges
        echo "delay: $&acount input crossings on bit $bit in the word from $&tword s"
        let faults = faults + 1
      end

      * Time the edge to the last output crossing in its word
      * An edge is timed only between two real crossings, so a missing one
      * never reads as a delay.
      if edges eq 1
        let ja = vecmax(across*inbit*(step + 1)) - 1
        let jy = vecmax(ycross*inbit*(step + 1)) - 1
        if jy lt 0
          echo "delay: no output crossing on bit $bit after the edge at $&tword s"
          let faults = faults + 1
        else
          if ja ge 0
            let tin = time[ja] + (vl/2 - va[ja])*(time[ja+1] - time[ja])/(va[ja+1] - va[ja])
            let tout = time[jy] + (vh/2 - vy[jy])*(time[jy+1] - time[jy])/(vy[jy+1] - vy[jy])
            let td = tout - tin

            * Keep the slowest edge of each kind
            if want eq 1
              if td gt tplh
                let tplh = td
              end
            else
              if td gt tphl
                let tphl = td
              end
            end
          end
        end
      end

      * Require the right rail 1 ns before the next word
      let tend = tword + tbit - 1n
      let idx = mean(time le tend)*length(time) - 1
      let yend = vy[idx] + (vy[idx+1] - vy[idx])*(tend - time[idx])/(time[idx+1] - time[idx])
      if abs(yend - want*vh) gt 0.1*vh
        echo "delay: output $bit at $&yend V at the end of the word from $&tword s"
        let faults = faults + 1
      end

      let previous = want
      let k = k + 1
    end
  end

  * Print the figures only from a correct run
  if faults gt 0
    echo "delay: $&faults of the checks failed; no figures"
  else
    let tplh_ns = tplh*1e9
    let tphl_ns = tphl*1e9
    echo "tplh_ns = $&tplh_ns"
    echo "tphl_ns = $&tphl_ns"
  end
end
.endc
.end
