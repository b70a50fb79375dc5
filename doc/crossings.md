# Crossing corners of the one-bit shifter

The specification's corners pair each transistor section with passives at the matching extreme, ss with high resistance and capacitance and ff with low. Its rows then sweep temperature and VDDH over their whole ranges at every corner, and the conversion row also sweeps VDDL. This page records the runs that cross those pairings once, outside CI, on the extracted cell that `make` sizes and draws from `targets/shifter.tcl`, with five pull-down fingers of 1 x 0.5 um and limiters of two 0.42 x 8 um stages. CI does not repeat them.

## How the runs were made

`benches/crossings.toml` is the sign-off configuration `signoff/shifter.toml` with two more corners, `ss_low_rc` and `ff_high_rc`. You run the crossings from the repository's root after `make`.

| run | command | output |
| --- | --- | --- |
| passives | `signoff sim benches/crossings.toml delay convert --corner ss_low_rc,ff_high_rc --samples 0 -j 4 --out build/crossings/passives` | 24 runs |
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
| ss_low_rc | 0 | 1.62 | 7.69 | 33.52 |
| ss_low_rc | 0 | 1.98 | 9.91 | 25.34 |
| ss_low_rc | 85 | 1.62 | 3.65 | 18.20 |
| ss_low_rc | 85 | 1.98 | 4.34 | 11.50 |
| ff_high_rc | 0 | 1.62 | 2.33 | 14.39 |
| ff_high_rc | 0 | 1.98 | 2.72 | 7.89 |
| ff_high_rc | 85 | 1.62 | 1.66 | 11.30 |
| ff_high_rc | 85 | 1.98 | 1.86 | 6.31 |

| corner | temperature (C) | VDDH (V) | VDDL (V) | errors | slowest edge (ns) |
| --- | --- | --- | --- | --- | --- |
| ss_low_rc | 0 | 1.62 | 0.45 | 0 | 58.8 |
| ss_low_rc | 0 | 1.62 | 0.6 | 0 | 22.1 |
| ss_low_rc | 0 | 1.98 | 0.45 | 0 | 66.7 |
| ss_low_rc | 0 | 1.98 | 0.6 | 0 | 10.8 |
| ss_low_rc | 85 | 1.62 | 0.45 | 0 | 21.6 |
| ss_low_rc | 85 | 1.62 | 0.6 | 0 | 16.4 |
| ss_low_rc | 85 | 1.98 | 0.45 | 0 | 16.9 |
| ss_low_rc | 85 | 1.98 | 0.6 | 0 | 8.3 |
| ff_high_rc | 0 | 1.62 | 0.45 | 0 | 17.4 |
| ff_high_rc | 0 | 1.62 | 0.6 | 0 | 12.6 |
| ff_high_rc | 0 | 1.98 | 0.45 | 0 | 12.5 |
| ff_high_rc | 0 | 1.98 | 0.6 | 0 | 5.6 |
| ff_high_rc | 85 | 1.62 | 0.45 | 0 | 12.1 |
| ff_high_rc | 85 | 1.62 | 0.6 | 0 | 10.8 |
| ff_high_rc | 85 | 1.98 | 0.45 | 0 | 7.6 |
| ff_high_rc | 85 | 1.98 | 0.6 | 0 | 5.4 |

The cell converts at all 16 points, with no restless bit, and both delays meet 40 ns everywhere. The slowest fall, 33.52 ns at `ss_low_rc`, 0 C and VDDH 1.62 V, lies within 1 % of the 33.78 ns that CI gives at the specification's ss corner at the same point, so crossing the passives adds no miss.

## Slow and cold at VDDH 1.98 V, fast and hot at VDDL 0.45 V

The conversion row already covers these points at every corner in CI. The delay rows hold VDDL at 0.5 V only, so this run takes the delay bench down to 0.45 V at both ends of the transistor sections and with both kinds of passives.

| corner | temperature (C) | VDDH (V) | tplh (ns) | tphl (ns) |
| --- | --- | --- | --- | --- |
| ss | 0 | 1.62 | 24.85 | 59.29 |
| ss | 0 | 1.98 | 39.89 | 67.50 |
| ss | 85 | 1.62 | 7.91 | 22.21 |
| ss | 85 | 1.98 | 10.10 | 17.46 |
| ss_low_rc | 0 | 1.62 | 24.89 | 58.89 |
| ss_low_rc | 0 | 1.98 | 39.74 | 66.82 |
| ss_low_rc | 85 | 1.62 | 7.85 | 21.83 |
| ss_low_rc | 85 | 1.98 | 9.96 | 17.08 |
| ff | 0 | 1.62 | 5.27 | 17.47 |
| ff | 0 | 1.98 | 6.91 | 12.54 |
| ff | 85 | 1.62 | 2.73 | 11.95 |
| ff | 85 | 1.98 | 3.28 | 7.49 |
| ff_high_rc | 0 | 1.62 | 5.19 | 17.65 |
| ff_high_rc | 0 | 1.98 | 6.79 | 12.80 |
| ff_high_rc | 85 | 1.62 | 2.73 | 12.06 |
| ff_high_rc | 85 | 1.98 | 3.29 | 7.57 |

Fast and hot at VDDL 0.45 V, the cell switches within 3.3 ns rising and 12.1 ns falling. Slow and cold at VDDL 0.45 V, the falling delay reaches 67.50 ns at ss and VDDH 1.98 V, and the rising delay 39.89 ns. No row of the specification holds the delay at VDDL 0.45 V, so neither is a miss, but they are the slowest edges found so far. The convert bench's slowest edge of 66.7 ns at `ss_low_rc`, 0 C, VDDH 1.98 V and VDDL 0.45 V shows that the full swing there takes a third of the 200 ns bit.

In the low-VDDL run, crossing the passives moves every delay by less than 3 % against the specification's corner of the same section at the same point. The transistor section and the supplies set this cell's delays far more than its passives do.

## Eight-bit tile

The tile's runs cross the same pairings on the extracted `shifter8` that `make` sizes and draws from `targets/shifter8.tcl`, eight bits of the cell above in one deep n-well behind one RBB of 2.21 um. `benches/crossings8.toml` is the tile's sign-off configuration `signoff/shifter8.toml` with the same two corners, `ss_low_rc` and `ff_high_rc`, at the tile's nominal VDDL of 0.6 V. The tile's delay bench is its shortest bench that a binding row runs at every corner, and its convert bench runs beside it at the two new corners, with every neighbour case of its pattern. CI does not repeat these runs.

| run | command | output |
| --- | --- | --- |
| passives | `signoff sim benches/crossings8.toml delay convert --corner ss_low_rc,ff_high_rc --samples 0 -j 4 --out build/crossings8/passives` | 24 runs |
| low VDDL | `signoff sim benches/crossings8.toml delay --corner ss,ff,ss_low_rc,ff_high_rc --samples 0 -j 4 --at vddl=0.45 --out build/crossings8/vddl_low` | 16 runs |

### Passives crossed

The delays are the slowest bit's, over edges whose neighbours switch the same way and the other way.

| corner | temperature (C) | VDDH (V) | tplh (ns) | tphl (ns) |
| --- | --- | --- | --- | --- |
| ss_low_rc | 0 | 1.62 | 8.37 | 30.08 |
| ss_low_rc | 0 | 1.98 | 10.31 | 22.57 |
| ss_low_rc | 85 | 1.62 | 3.85 | 15.92 |
| ss_low_rc | 85 | 1.98 | 4.47 | 10.05 |
| ff_high_rc | 0 | 1.62 | 2.63 | 12.54 |
| ff_high_rc | 0 | 1.98 | 3.06 | 6.85 |
| ff_high_rc | 85 | 1.62 | 1.77 | 9.55 |
| ff_high_rc | 85 | 1.98 | 1.98 | 5.36 |

| corner | temperature (C) | VDDH (V) | VDDL (V) | errors | slowest edge (ns) | p-well swing (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| ss_low_rc | 0 | 1.62 | 0.45 | 0 | 52.5 | 146.5 |
| ss_low_rc | 0 | 1.62 | 0.6 | 0 | 19.6 | 148.2 |
| ss_low_rc | 0 | 1.98 | 0.45 | 0 | 59.2 | 146.9 |
| ss_low_rc | 0 | 1.98 | 0.6 | 0 | 9.7 | 148.3 |
| ss_low_rc | 85 | 1.62 | 0.45 | 0 | 18.8 | 112.7 |
| ss_low_rc | 85 | 1.62 | 0.6 | 0 | 14.3 | 98.0 |
| ss_low_rc | 85 | 1.98 | 0.45 | 0 | 14.5 | 112.7 |
| ss_low_rc | 85 | 1.98 | 0.6 | 0 | 7.3 | 98.0 |
| ff_high_rc | 0 | 1.62 | 0.45 | 0 | 14.6 | 113.8 |
| ff_high_rc | 0 | 1.62 | 0.6 | 0 | 11.0 | 114.5 |
| ff_high_rc | 0 | 1.98 | 0.45 | 0 | 10.2 | 110.8 |
| ff_high_rc | 0 | 1.98 | 0.6 | 0 | 4.9 | 114.5 |
| ff_high_rc | 85 | 1.62 | 0.45 | 0 | 10.2 | 85.7 |
| ff_high_rc | 85 | 1.62 | 0.6 | 0 | 9.2 | 94.4 |
| ff_high_rc | 85 | 1.98 | 0.45 | 0 | 6.4 | 82.2 |
| ff_high_rc | 85 | 1.98 | 0.6 | 0 | 4.6 | 84.3 |

Every bit converts at all 16 points, with no restless bit, both delays meet 40 ns, and the shared p-well stays within the 200 mV that the tile's `pwell_swing` row holds. The slowest fall, 30.08 ns at `ss_low_rc`, 0 C and VDDH 1.62 V, lies within 0.3 % of the 30.17 ns that the tile's delay bench gives at the specification's ss corner at the same point.

### Slow and cold, fast and hot, at VDDL 0.45 V

| corner | temperature (C) | VDDH (V) | tplh (ns) | tphl (ns) |
| --- | --- | --- | --- | --- |
| ss | 0 | 1.62 | 24.91 | 52.72 |
| ss | 0 | 1.98 | 38.87 | 59.20 |
| ss | 85 | 1.62 | 7.94 | 19.26 |
| ss | 85 | 1.98 | 9.97 | 14.99 |
| ss_low_rc | 0 | 1.62 | 24.63 | 52.73 |
| ss_low_rc | 0 | 1.98 | 38.42 | 59.22 |
| ss_low_rc | 85 | 1.62 | 7.83 | 19.06 |
| ss_low_rc | 85 | 1.98 | 9.79 | 14.79 |
| ff | 0 | 1.62 | 5.79 | 14.97 |
| ff | 0 | 1.98 | 7.40 | 10.56 |
| ff | 85 | 1.62 | 2.91 | 10.15 |
| ff | 85 | 1.98 | 3.46 | 6.37 |
| ff_high_rc | 0 | 1.62 | 5.79 | 15.04 |
| ff_high_rc | 0 | 1.98 | 7.41 | 10.72 |
| ff_high_rc | 85 | 1.62 | 2.93 | 10.23 |
| ff_high_rc | 85 | 1.98 | 3.49 | 6.43 |

Fast and hot at VDDL 0.45 V, the tile's slowest bit switches within 3.5 ns rising and 10.7 ns falling. Slow and cold at VDDL 0.45 V, its slowest fall takes 59.22 ns at `ss_low_rc` and VDDH 1.98 V, and its slowest rise 38.87 ns at ss. As for the one-bit cell, no row holds the delay at VDDL 0.45 V, so these are not misses. Crossing the passives moves every delay of the tile by less than 2 % against the specification's corner of the same section.
