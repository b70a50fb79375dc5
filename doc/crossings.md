# Crossing corners of the one-bit shifter

The specification's corners pair each transistor section with passives at the matching extreme, ss with high resistance and capacitance and ff with low. Its rows then sweep temperature and VDDH over their whole ranges at every corner, and the conversion row also sweeps VDDL. This page records the runs that cross those pairings once, outside CI, on the extracted cell that `make` sizes and draws from `targets/shifter.tcl` with 17 pull-down fingers. CI does not repeat them.

## How the runs were made

`benches/crossings.toml` is the sign-off configuration `signoff/shifter.toml` with two more corners, `ss_low_rc` and `ff_high_rc`. You run the crossings from the repository's root after `make`.

| run | command | output |
| --- | --- | --- |
| passives | `signoff sim benches/crossings.toml delay convert --corner ss_low_rc,ff_high_rc --samples 0 -j 3 --out build/crossings/passives` | 24 runs |
| low VDDL | `signoff sim benches/crossings.toml delay --corner ss,ff,ss_low_rc,ff_high_rc --samples 0 -j 4 --at vddl=0.45 --out build/crossings/vddl_low` | 16 runs |

| corner | transistors | resistance and capacitance | crossing |
| --- | --- | --- | --- |
| `ss_low_rc` | ss | low | slow transistors with low passives |
| `ff_high_rc` | ff | high | fast transistors with high passives |

The delay bench is the shortest bench that a binding row runs at every corner, so it serves for every crossing. The convert bench runs beside it at the two new corners, because conversion is the row that a change of passives could break. The static, body-current and energy rows are held at tt by the specification, so no crossing applies to them.

## Passives crossed

At both new corners the delay and convert benches ran at every point of the rows that use them, 0 and 85 C, VDDH 1.62 and 1.98 V, and VDDL 0.5 V for the delays or 0.45 and 0.6 V for conversion.

| corner | temperature (C) | VDDH (V) | tplh (ns) | tphl (ns) |
| --- | --- | --- | --- | --- |
| ss_low_rc | 0 | 1.62 | 9.01 | 61.22 |
| ss_low_rc | 0 | 1.98 | 9.14 | 40.28 |
| ss_low_rc | 85 | 1.62 | 3.34 | 41.24 |
| ss_low_rc | 85 | 1.98 | 3.39 | 22.03 |
| ff_high_rc | 0 | 1.62 | 1.27 | 29.73 |
| ff_high_rc | 0 | 1.98 | 1.19 | 13.18 |
| ff_high_rc | 85 | 1.62 | 0.90 | 26.54 |
| ff_high_rc | 85 | 1.98 | 0.87 | 12.62 |

| corner | temperature (C) | VDDH (V) | VDDL (V) | errors | slowest edge (ns) |
| --- | --- | --- | --- | --- | --- |
| ss_low_rc | 0 | 1.62 | 0.45 | 0 | 103.9 |
| ss_low_rc | 0 | 1.62 | 0.6 | 0 | 45.5 |
| ss_low_rc | 0 | 1.98 | 0.45 | 0 | 95.5 |
| ss_low_rc | 0 | 1.98 | 0.6 | 0 | 21.4 |
| ss_low_rc | 85 | 1.62 | 0.45 | 0 | 44.8 |
| ss_low_rc | 85 | 1.62 | 0.6 | 0 | 39.6 |
| ss_low_rc | 85 | 1.98 | 0.45 | 0 | 26.4 |
| ss_low_rc | 85 | 1.98 | 0.6 | 0 | 19.3 |
| ff_high_rc | 0 | 1.62 | 0.45 | 0 | 31.1 |
| ff_high_rc | 0 | 1.62 | 0.6 | 0 | 28.5 |
| ff_high_rc | 0 | 1.98 | 0.45 | 0 | 14.6 |
| ff_high_rc | 0 | 1.98 | 0.6 | 0 | 12.0 |
| ff_high_rc | 85 | 1.62 | 0.45 | 0 | 26.9 |
| ff_high_rc | 85 | 1.62 | 0.6 | 0 | 26.2 |
| ff_high_rc | 85 | 1.98 | 0.45 | 0 | 13.0 |
| ff_high_rc | 85 | 1.98 | 0.6 | 0 | 12.2 |

The cell converts at all 16 points, with no restless bit. The rising delay meets 40 ns everywhere. The falling delay misses 40 ns at three points of `ss_low_rc`, with 61.2 ns at 0 C and VDDH 1.62 V as the worst. The same row already misses at the specification's ss corner, where CI's last run gave 61.6 ns at the same point, so the crossing adds no new miss. It stays under the pending row `shifter:spec:delay_fall`, which the load study and the compact floorplan are to close.

## Slow and cold at VDDH 1.98 V, fast and hot at VDDL 0.45 V

The conversion row already covers these points at every corner in CI. The delay rows hold VDDL at 0.5 V only, so this run takes the delay bench down to 0.45 V at both ends of the transistor sections and with both kinds of passives.

| corner | temperature (C) | VDDH (V) | tplh (ns) | tphl (ns) |
| --- | --- | --- | --- | --- |
| ss | 0 | 1.62 | 29.88 | 68.37 |
| ss | 0 | 1.98 | 48.85 | 59.65 |
| ss | 85 | 1.62 | 6.87 | 44.76 |
| ss | 85 | 1.98 | 7.38 | 26.63 |
| ss_low_rc | 0 | 1.62 | 30.25 | 67.79 |
| ss_low_rc | 0 | 1.98 | 49.44 | 58.07 |
| ss_low_rc | 85 | 1.62 | 6.73 | 44.20 |
| ss_low_rc | 85 | 1.98 | 7.23 | 26.27 |
| ff | 0 | 1.62 | 2.25 | 30.92 |
| ff | 0 | 1.98 | 2.11 | 14.60 |
| ff | 85 | 1.62 | 1.26 | 26.71 |
| ff | 85 | 1.98 | 1.21 | 12.95 |
| ff_high_rc | 0 | 1.62 | 2.25 | 31.08 |
| ff_high_rc | 0 | 1.98 | 2.11 | 14.64 |
| ff_high_rc | 85 | 1.62 | 1.27 | 26.87 |
| ff_high_rc | 85 | 1.98 | 1.22 | 13.03 |

Fast and hot at VDDL 0.45 V, the cell switches within 1.3 ns rising and 27 ns falling. Slow and cold at VDDH 1.98 V and VDDL 0.45 V, the rising delay reaches 48.9 ns at ss and 49.4 ns at `ss_low_rc`. That is longer than at VDDH 1.62 V, because the pull-down then fights a load stack with more overdrive. No row of the specification holds the delay at VDDL 0.45 V, so this is not a miss, but it is the slowest rising edge found so far. The convert bench's slowest edge of 95 to 104 ns at `ss_low_rc`, 0 C, VDDL 0.45 V shows that the full swing there takes about half of the 200 ns bit.

In the low-VDDL run, crossing the passives moves every delay by less than 3 % against the specification's corner of the same section at the same point. The transistor section and the supplies set this cell's delays far more than its passives do.
