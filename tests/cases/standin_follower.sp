* Stand-in core: an ideal follower for the bench tests
*
* Y follows A, scaled from the VDDL swing to the VDDH swing. Two ideal
* transmission lines delay the input, one by the rise delay and one by the
* fall delay. The output takes the later of the two copies for the longer
* edge: their minimum when rises are slower, their maximum when falls are.
* From delay_switch on, a second pair of delays applies. An offset pulse,
* as a fraction of VDDH, is taken off the output, and the output stays low
* while VDDL is below vddl_threshold.
*
* Every value is a global parameter that the test sets. These are test
* fixtures and never enter a signed-off netlist.

.subckt follower A Y VDDL VDDH VSS

* Buffer and delay the input
Ebuffer in VSS A VSS 1
Tearly_rise in VSS early_rise VSS Z0=50 TD={rise_delay} REL=0.1 ABS=0.1
Rearly_rise early_rise VSS 50
Tearly_fall in VSS early_fall VSS Z0=50 TD={fall_delay} REL=0.1 ABS=0.1
Rearly_fall early_fall VSS 50
Tlate_rise in VSS late_rise VSS Z0=50 TD={late_rise_delay} REL=0.1 ABS=0.1
Rlate_rise late_rise VSS 50
Tlate_fall in VSS late_fall VSS Z0=50 TD={late_fall_delay} REL=0.1 ABS=0.1
Rlate_fall late_fall VSS 50

* Scale each copy to a fraction of the VDDL swing
* The floor of 1 mV keeps the ratio finite while the supplies ramp from 0 V.
Bearly_rise_level early_rise_level VSS V = min(max(V(early_rise, VSS)/max(V(VDDL, VSS), 1m), 0), 1)
Bearly_fall_level early_fall_level VSS V = min(max(V(early_fall, VSS)/max(V(VDDL, VSS), 1m), 0), 1)
Blate_rise_level late_rise_level VSS V = min(max(V(late_rise, VSS)/max(V(VDDL, VSS), 1m), 0), 1)
Blate_fall_level late_fall_level VSS V = min(max(V(late_fall, VSS)/max(V(VDDL, VSS), 1m), 0), 1)

* Combine the copies so that each edge takes its own delay
Bearly early VSS V = {rise_delay} >= {fall_delay} ? min(V(early_rise_level), V(early_fall_level)) : max(V(early_rise_level), V(early_fall_level))
Blate late VSS V = {late_rise_delay} >= {late_fall_delay} ? min(V(late_rise_level), V(late_fall_level)) : max(V(late_rise_level), V(late_fall_level))

* Offset the output for a set time
Voffset offset VSS PULSE(0 {offset} {offset_start} 1n 1n {offset_width} 1)

* Drive the output
By Y VSS V = V(VDDH, VSS)*((time < {delay_switch} ? V(early) : V(late)) - V(offset, VSS))*(V(VDDL, VSS) > {vddl_threshold} ? 1 : 0)
.ends
