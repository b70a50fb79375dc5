* vmin: eight-bit tile, lowest VDDL at which every bit passes the convert pattern
.include $ROOT/build/shifter8/operating_point.spice

* Tile and loads
* As in the tile's convert bench, the even bits share one input and the odd
* bits the other.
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

* Input words of the tile's convert bench
* 0xFF 0x55 0xAA 0xFF 0x00 0xAA 0x55 0x00 0x55 0xFF 0xAA 0x00, after a
* 200 ns start-up with the inputs low, 200 ns per word, 1 ns edges.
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
* On the extracted tile, ngspice's KLU solver ran this deck about 5 % faster
* than its default sparse solver, and the figure was the same.
.options klu

.control
set num_threads=1
save v(aeven) v(aodd) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(vddh) v(vddl)

* Bound the search
* Seven passes halve the interval from 0.2 V to 0.6 V down to about 3 mV.
* An eighth tries the top of the VDDL range only when no pass has passed,
* which spares one transient of the tile in every run that finds a figure.
set vlow = 0.2
set vhigh = 0.6
set trial = 0.4
set topfails = 0
set broken = 0

foreach pass 1 2 3 4 5 6 7 8

  * Decide whether the top is still to be tried
  set simulate = 1
  if $pass eq 8
    if $vhigh lt 0.6
      set simulate = 0
    else
      set trial = 0.6
    end
  end
  if $simulate eq 1

    * Simulate the pattern at the trial VDDL
    alterparam vddl = $trial
    reset
    tran 0.1n 2600n 0 1n

    * Set up the patterns and their thresholds
    compose even values 1 1 0 1 0 0 1 0 1 1 0 0
    compose odd values 1 0 1 1 0 1 0 0 0 1 1 0
    let words = length(even)
    let tstart = 200n
    let tbit = 200n
    let n = length(time)
    let last = time[n-1]
    let tcross = time[1,n-1]
    let vh = v(vddh)[n-1]
    let vl = v(vddl)[n-1]
    if last lt 2600n - 1p
      set broken = 1
    end
    if abs(vl - $trial) gt 1u
      set broken = 1
    end

    * Judge every bit in every word as the tile's convert bench does
    let errors = 0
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
        let inbit = (tcross gt tstart + k*tbit) * (tcross le tstart + (k+1)*tbit)
        let ycount = floor(mean(ycross*inbit)*length(inbit) + 0.5)
        let acount = floor(mean(across*inbit)*length(inbit) + 0.5)
        let tend = tstart + (k+1)*tbit - 1n
        let idx = mean(time le tend)*length(time) - 1
        let frac = (tend - time[idx])/(time[idx+1] - time[idx])
        let yend = vy[idx] + (vy[idx+1] - vy[idx])*frac
        let aend = va[idx] + (va[idx+1] - va[idx])*frac
        if acount ne edges
          set broken = 1
        end
        if abs(aend - want*vl) gt 0.1*vl
          set broken = 1
        end
        if abs(yend - want*vh) gt 0.1*vh
          let errors = errors + 1
        end
        if ycount gt edges
          let errors = errors + 1
        end
        let previous = want
        let k = k + 1
      end
    end
    echo "vmin: VDDL $trial V gives $&errors errors"

    * Narrow the interval
    if $pass eq 8
      if errors gt 0
        set topfails = 1
      end
    else
      if errors gt 0
        set vlow = $trial
      else
        set vhigh = $trial
      end
    end
    let middle = ($vlow + $vhigh)/2
    set trial = "$&middle"
  end
end

* Print the figure only from whole and correct runs
if $broken eq 1
  echo "vmin: a transient stopped early or the input was not as written; no figure"
else
  if $topfails eq 1
    echo "vmin: the pattern fails at the top of the range, 0.6 V; no figure"
  else
    echo "vddl_min_v = $vhigh"
  end
end
.endc
.end
