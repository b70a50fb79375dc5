# Delay check of the shifter cell

Written by drainshift check from the sized record and its drawn layout. Do not edit; run make to renew it.
The predictions use td = VDDH x C / (2 x ID) on each node of the path, with C from the device tables and no wiring, and sum the output's fall over steps of left while the limiter lifts it. The simulations run the schematic netlist in the project's benches.

## Delay

A ratio is the simulated delay over the predicted one. The check fails when a ratio leaves 0.4 to 2.0, or when the rising edge leaves 0.75 to 1.33 at fs, 0 C and VDDH 1.98 V, where the sizer sets the pull-down against its stack.

| section | temperature (C) | VDDH (V) | edge | predicted (ns) | simulated (ns) | ratio |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 27 | 1.62 | tplh | 2.47 | 2.21 | 0.895 |
| tt | 27 | 1.62 | tphl | 4.44 | 5.85 | 1.318 |
| tt | 27 | 1.98 | tplh | 2.81 | 2.66 | 0.944 |
| tt | 27 | 1.98 | tphl | 4.65 | 4.61 | 0.991 |
| ss | 0 | 1.62 | tplh | 5.08 | 4.88 | 0.961 |
| ss | 0 | 1.62 | tphl | 13.31 | 14.66 | 1.101 |
| ss | 0 | 1.98 | tplh | 6.51 | 6.70 | 1.028 |
| ss | 0 | 1.98 | tphl | 14.52 | 14.11 | 0.971 |
| ff | 85 | 1.62 | tplh | 1.44 | 1.27 | 0.886 |
| ff | 85 | 1.62 | tphl | 2.30 | 3.11 | 1.350 |
| ff | 85 | 1.98 | tplh | 1.54 | 1.41 | 0.913 |
| ff | 85 | 1.98 | tphl | 2.34 | 2.21 | 0.947 |
| sf | 0 | 1.62 | tplh | 2.03 | 1.72 | 0.847 |
| sf | 0 | 1.62 | tphl | 12.55 | 16.27 | 1.297 |
| sf | 0 | 1.98 | tplh | 2.09 | 1.84 | 0.879 |
| sf | 0 | 1.98 | tphl | 13.23 | 15.84 | 1.197 |
| fs | 0 | 1.62 | tplh | 6.33 | 5.92 | 0.936 |
| fs | 0 | 1.62 | tphl | 9.66 | 9.80 | 1.014 |
| fs | 0 | 1.98 | tplh | 9.20 | 8.14 | 0.885 |
| fs | 0 | 1.98 | tphl | 12.22 | 9.81 | 0.803 |

## Falling edge node by node

At fs, 0 C and VDDH 1.62 V the falling edge is split at the level that ends each node's share. abar's share runs from the input's midpoint until abar reaches the level at which MN2 takes over from its stack, right's until right crosses half of VDDH, left's until left crosses the output inverter's switching level, and Y's until Y crosses half of VDDH. The simulation is the delay bench with each node's crossing read after the input's first fall.

| node | share ends at (V) | predicted (ns) | simulated (ns) | ratio |
| --- | --- | --- | --- | --- |
| abar | 0.488 | 1.30 | 1.14 | 0.880 |
| right | 0.810 | 5.36 | 5.06 | 0.943 |
| left | 0.884 | 1.20 | 2.12 | 1.762 |
| Y | 0.810 | 1.80 | 1.48 | 0.824 |

## Energy

The prediction adds each node's charge from its rail, the pull-downs' fight with their stacks, the limiters' recharge of the source nodes from half of VDDH, the output inverter's crowbar while left rises, and the leakage of the held states and the p-well over one window. The energy bench simulates one input rise and fall at tt, VDDH 1.8 V. The output stage's share is the energy that the channel of MO1 draws from VDDH in the same window, as a share of the bench's figure (DR13).

| temperature (C) | charge (fJ) | fight (fJ) | recharge (fJ) | crowbar (fJ) | leakage (fJ) | predicted (fJ) | simulated (fJ) | ratio | output stage (fJ) | share |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 94.4 | 6.6 | 41.5 | 4.3 | 0.0 | 146.8 | 152.4 | 1.038 | 70.8 | 46 % |
| 27 | 94.5 | 5.0 | 41.3 | 8.4 | 0.2 | 149.4 | 153.2 | 1.026 | 72.9 | 48 % |
| 85 | 94.7 | 3.3 | 40.9 | 23.4 | 8.1 | 170.4 | 174.8 | 1.026 | 80.7 | 46 % |

## Tap rings

The tap-ring rule judged 19 forward-biased NMOS in build/shifter/shifter.mag. Each lies in deep n-well, inside a closed p-tap ring in the deep n-well, a closed n-tap ring and a closed n-well ring.
