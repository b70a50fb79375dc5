* Stand-in cell: the ideal follower with a transient that stops early
*
* The probe's square root turns negative at abort_time, and ngspice stops
* the transient there with its timestep too small, as it does on a cell
* that fails to converge.
.subckt shifter A Y VDDL VDDH VBB VSS
Xfollower A Y VDDL VDDH VSS follower
Bprobe probe VSS V = sqrt({abort_time} - time)
Rprobe probe VSS 1k
.ends
