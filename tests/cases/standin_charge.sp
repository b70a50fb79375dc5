* Stand-in cell: the ideal follower with a switched capacitor and resistors
*
* While A is high, charge_capacitance is charged from VDDH through 1 kohm.
* While A is low, it is emptied into VSS. Each input period therefore draws
* charge_capacitance x VDDH^2 from VDDH. Three resistors load VDDH, VDDL and
* VBB all the time. The follower's output draws from no supply.
.subckt shifter A Y VDDL VDDH VBB VSS
Xfollower A Y VDDL VDDH VSS follower

* Charge and empty the capacitor
Scharge VDDH charged A VSS input_high
Sempty charged VSS VDDL A input_low
Ccharge charged VSS {charge_capacitance}

* Load each supply
Rsupply VDDH VSS {supply_resistance}
Rcore VDDL VSS {core_resistance}
Rbody VBB VSS {body_resistance}

* Close at half of the VDDL swing
.model input_high sw vt={vddl/2} vh=0 ron=1k roff=1e15
.model input_low sw vt={vddl/2} vh=0 ron=1k roff=1e15
.ends
