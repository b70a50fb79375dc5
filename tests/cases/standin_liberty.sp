* Stand-in cell for the Liberty characteriser
*
* The ideal follower gives Y a copy of A's ramp, scaled to VDDH and late
* by rise_delay or fall_delay. A charges input_capacitance. While A is
* high, charge_capacitance fills from VDDH through 1 kohm, so each rise
* draws charge_capacitance x VDDH^2 and each fall draws nothing. VDDH
* leaks through supply_low_resistance while A is low and through
* supply_high_resistance while it is high. Every value is a global
* parameter that the test sets, and the deck includes the follower.
.subckt shifter A Y VDDL VDDH VBB VSS
Xfollower A Y VDDL VDDH VSS follower
Cinput A VSS {input_capacitance}

* Charge and empty the capacitor
Scharge VDDH charged A VSS input_high
Sempty charged VSS VDDL A input_low
Ccharge charged VSS {charge_capacitance}

* Switch each state's leakage in
Ssupply_high VDDH supply_high A VSS input_high
Rsupply_high supply_high VSS {supply_high_resistance}
Ssupply_low VDDH supply_low VDDL A input_low
Rsupply_low supply_low VSS {supply_low_resistance}

* Close at half of the VDDL swing
* input_low is driven by VDDL minus A, so it closes while A is low.
.model input_high sw vt={vddl/2} vh=0 ron=1k roff=1e15
.model input_low sw vt={vddl/2} vh=0 ron=1k roff=1e15
.ends
