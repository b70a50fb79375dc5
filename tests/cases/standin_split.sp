* Stand-in cell: the ideal follower with the falling path's inner nodes
*
* abar, right and left follow the input, inverted where the cell inverts
* it and scaled to their rails, each delayed by its own ideal line. left's
* swing is scaled by left_gain, so that a gain of 0 holds it at VSS. These
* are test fixtures and never enter a signed-off netlist.
.subckt shifter A Y VDDL VDDH VBB VSS
Xfollower A Y VDDL VDDH VSS follower

* Invert the input onto abar
Babar_in abar_in VSS V = V(VDDL, VSS) - V(A, VSS)
Tabar abar_in VSS abar VSS Z0=50 TD={abar_delay}
Rabar abar VSS 50

* Follow the input on right, at the VDDH swing
Bright_in right_in VSS V = V(A, VSS)*V(VDDH, VSS)/max(V(VDDL, VSS), 1m)
Tright right_in VSS right VSS Z0=50 TD={right_delay}
Rright right VSS 50

* Invert the input onto left, at the VDDH swing
Bleft_in left_in VSS V = {left_gain}*(V(VDDL, VSS) - V(A, VSS))*V(VDDH, VSS)/max(V(VDDL, VSS), 1m)
Tleft left_in VSS left VSS Z0=50 TD={left_delay}
Rleft left VSS 50
.ends
