* Stand-in cell: the ideal follower alone
.subckt shifter A Y VDDL VDDH VBB VSS
Xfollower A Y VDDL VDDH VSS follower
.ends
