# Grid of the plain limiter

Written by drainshift size --grid from the record first_cell.tcl. Do not edit; run the command to renew it.

Each point sets the pull-down's fingers of 1 um and one limiter of 0.42 um by the length given, with the other devices as the record gives them. Conversion is predicted by the criterion without margin and simulated by the convert bench at fs, 0 C, VDDL 0.45 V and VDDH 1.98 V. The falling delay is predicted by the node equation and simulated by the delay bench at sf, 0 C, VDDL 0.5 V and VDDH 1.62 V. The simulations run on the schematic netlist.

| pull-down fingers | limiter L (um) | predicted conversion | drive over stack | convert errors | predicted fall (ns) | simulated fall (ns) | both met |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 8 | 8 | fails | 0.41 | 4 | 5.4 | 13.6 | no |
| 8 | 10 | fails | 0.51 | 4 | 5.5 | 12.9 | no |
| 8 | 12 | fails | 0.61 | 4 | 5.6 | 11.8 | no |
| 8 | 14 | fails | 0.71 | 5 | 5.7 | 10.9 | no |
| 8 | 16 | fails | 0.80 | 4 | 5.8 | 10.5 | no |
| 10 | 8 | fails | 0.50 | 4 | 6.1 | 16.2 | no |
| 10 | 10 | fails | 0.62 | 4 | 6.0 | 15.8 | no |
| 10 | 12 | fails | 0.73 | 4 | 6.1 | 14.8 | no |
| 10 | 14 | fails | 0.85 | 4 | 6.2 | 13.4 | no |
| 10 | 16 | fails | 0.96 | 4 | 6.4 | 12.6 | no |
| 12 | 8 | fails | 0.58 | 4 | 7.6 | 18.8 | no |
| 12 | 10 | fails | 0.72 | 4 | 6.5 | 18.7 | no |
| 12 | 12 | fails | 0.85 | 4 | 6.6 | 17.9 | no |
| 12 | 14 | fails | 0.98 | 4 | 6.7 | 16.5 | no |
| 12 | 16 | converts | 1.11 | 4 | 6.8 | 15.0 | no |
| 14 | 8 | fails | 0.66 | 4 | 9.2 | 21.3 | no |
| 14 | 10 | fails | 0.81 | 4 | 7.7 | 21.5 | no |
| 14 | 12 | fails | 0.96 | 4 | 7.2 | 21.0 | no |
| 14 | 14 | converts | 1.11 | 4 | 7.3 | 19.8 | no |
| 14 | 16 | converts | 1.26 | 0 | 7.4 | 18.1 | yes |
| 16 | 8 | fails | 0.73 | 4 | 10.6 | 23.9 | no |
| 16 | 10 | fails | 0.91 | 4 | 9.4 | 24.3 | no |
| 16 | 12 | converts | 1.07 | 4 | 7.8 | 24.1 | no |
| 16 | 14 | converts | 1.24 | 3 | 7.9 | 23.2 | no |
| 16 | 16 | converts | 1.40 | 0 | 8.0 | 21.6 | yes |

2 of 25 points both convert and fall within 40 ns in simulation.
