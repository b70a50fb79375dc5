* vmin: lowest VDDL at which the convert pattern passes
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

* Input pattern of the convert bench, 0 1 0 0 1 1 0 1, 200 ns per bit
* As there, the first bit follows a 200 ns start-up with the input low.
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

* Bound the search
* The first pass tries the top of the VDDL range and the next seven halve
* the interval from 0.2 V to 0.6 V down to about 3 mV.
set vlow = 0.2
set vhigh = 0.6
set trial = 0.6
set topfails = 0
set broken = 0

foreach pass 0 1 2 3 4 5 6 7

  * Simulate the pattern at the trial VDDL
  alterparam vddl = $trial
  reset
  tran 0.1n 1800n 0 1n

  * Set up the pattern and its thresholds
  compose pattern values 0 1 0 0 1 1 0 1
  let bits = length(pattern)
  let tstart = 200n
  let tbit = 200n
  let n = length(time)
  let last = time[n-1]
  let vh = v(vddh)[n-1]
  let vl = v(vddl)[n-1]
  if last lt 1800n - 1p
    set broken = 1
  end
  if abs(vl - $trial) gt 1u
    set broken = 1
  end

  * Mark every crossing of half of each rail
  let yhigh = v(y) gt vh/2
  let ahigh = v(a) gt vl/2
  let ycross = abs(yhigh[1,n-1] - yhigh[0,n-2])
  let across = abs(ahigh[1,n-1] - ahigh[0,n-2])
  let tcross = time[1,n-1]

  * Judge each bit as the convert bench does
  let errors = 0
  let previous = 0
  let k = 0
  while k lt bits
    let want = pattern[k]
    let edges = abs(want - previous)
    let inbit = (tcross gt tstart + k*tbit) * (tcross le tstart + (k+1)*tbit)
    let ycount = floor(mean(ycross*inbit)*length(inbit) + 0.5)
    let acount = floor(mean(across*inbit)*length(inbit) + 0.5)
    let tend = tstart + (k+1)*tbit - 1n
    let idx = mean(time le tend)*length(time) - 1
    let frac = (tend - time[idx])/(time[idx+1] - time[idx])
    let yend = v(y)[idx] + (v(y)[idx+1] - v(y)[idx])*frac
    let aend = v(a)[idx] + (v(a)[idx+1] - v(a)[idx])*frac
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
  echo "vmin: VDDL $trial V gives $&errors errors"

  * Narrow the interval
  if $pass eq 0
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
