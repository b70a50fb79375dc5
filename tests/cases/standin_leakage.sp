* Stand-in cell: the ideal follower with held-state leakage
*
* With A high, VDDH leaks to VSS through supply_high_resistance and VBB
* through body_high_resistance. With A low, through the two low resistances.
* Each resistor is switched by an ideal switch at half of the VDDL swing.
.subckt shifter A Y VDDL VDDH VBB VSS
Xfollower A Y VDDL VDDH VSS follower

* Switch each state's resistors in
Ssupply_high VDDH supply_high A VSS input_high
Rsupply_high supply_high VSS {supply_high_resistance}
Ssupply_low VDDH supply_low VDDL A input_low
Rsupply_low supply_low VSS {supply_low_resistance}
Sbody_high VBB body_high A VSS input_high
Rbody_high body_high VSS {body_high_resistance}
Sbody_low VBB body_low VDDL A input_low
Rbody_low body_low VSS {body_low_resistance}

* Load VDDL all the time
Rcore VDDL VSS {core_resistance}

* Draw a decaying current from VDDH through a series RC
* With the defaults its current is negligible.
Rsettle VDDH settle {settle_resistance}
Csettle settle VSS {settle_capacitance}

* Close at half of the VDDL swing
* input_low is driven by VDDL minus A, so it closes while A is low.
.model input_high sw vt={vddl/2} vh=0 ron=1m roff=1e15
.model input_low sw vt={vddl/2} vh=0 ron=1m roff=1e15
.ends
