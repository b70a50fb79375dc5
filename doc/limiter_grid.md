# Grid of the plain limiter

Written by drainshift size --grid from the target shifter.tcl. Do not edit; run the command to renew it.

Each point sets the pull-down's fingers of 1 um and one limiter of 0.42 um by the length given, with the other devices as the sizer sets them. Conversion is predicted by the criterion without margin and simulated by the convert bench at fs, 0 C, VDDL 0.45 V and VDDH 1.98 V. The falling delay is predicted by the node equation and simulated by the delay bench at sf, 0 C, VDDL 0.5 V and VDDH 1.62 V. The simulations run on the schematic netlist.

| pull-down fingers | limiter L (um) | predicted conversion | drive over stack | convert errors | predicted fall (ns) | simulated fall (ns) | both met |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 8 | 8 | fails | 0.39 | 4 | 10.8 | 16.2 | no |
| 8 | 10 | fails | 0.48 | 4 | 12.7 | 15.8 | no |
| 8 | 12 | fails | 0.57 | 4 | 14.6 | 14.8 | no |
| 8 | 14 | fails | 0.66 | 4 | 16.6 | 13.4 | no |
| 8 | 16 | fails | 0.75 | 4 | 18.5 | 12.3 | no |
| 10 | 8 | fails | 0.47 | 4 | 12.4 | 19.3 | no |
| 10 | 10 | fails | 0.58 | 4 | 14.6 | 19.3 | no |
| 10 | 12 | fails | 0.69 | 4 | 16.8 | 18.7 | no |
| 10 | 14 | fails | 0.79 | 4 | 19.1 | 17.4 | no |
| 10 | 16 | fails | 0.89 | 4 | 21.4 | 15.6 | no |
| 12 | 8 | fails | 0.54 | 4 | 13.9 | 22.3 | no |
| 12 | 10 | fails | 0.67 | 4 | 16.5 | 22.7 | no |
| 12 | 12 | fails | 0.79 | 4 | 19.0 | 22.5 | no |
| 12 | 14 | fails | 0.91 | 4 | 21.6 | 21.5 | no |
| 12 | 16 | converts | 1.03 | 3 | 24.2 | 20.0 | no |
| 14 | 8 | fails | 0.62 | 4 | 15.5 | 25.3 | no |
| 14 | 10 | fails | 0.76 | 4 | 18.4 | 26.1 | no |
| 14 | 12 | fails | 0.90 | 4 | 21.2 | 26.2 | no |
| 14 | 14 | converts | 1.03 | 4 | 24.1 | 25.7 | no |
| 14 | 16 | converts | 1.16 | 0 | 27.0 | 24.5 | yes |
| 16 | 8 | fails | 0.69 | 4 | 17.1 | 28.3 | no |
| 16 | 10 | fails | 0.84 | 4 | 20.3 | 29.5 | no |
| 16 | 12 | fails | 1.00 | 4 | 23.4 | 30.0 | no |
| 16 | 14 | converts | 1.15 | 3 | 26.6 | 29.8 | no |
| 16 | 16 | converts | 1.29 | 0 | 29.8 | 28.9 | yes |

2 of 25 points both convert and fall within 40 ns in simulation.
