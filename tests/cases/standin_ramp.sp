* Stand-in cell: the ideal follower with an ideal input stage
*
* abar is the complement of A on the VDDL swing. While A is above half of
* VDDL, abar is lifted by abar_low_share of VDDL, and while A is below, it
* is lowered by abar_high_share. The probe stops the transient at
* abort_time, as standin_abort.sp does.
.subckt shifter A Y VDDL VDDH VBB VSS
Xfollower A Y VDDL VDDH VSS follower
Babar abar VSS V = V(VDDL, VSS)*(1 - V(A, VSS)/max(V(VDDL, VSS), 1m)) + V(VDDL, VSS)*(V(A, VSS) > V(VDDL, VSS)/2 ? {abar_low_share} : -{abar_high_share})
Rabar abar VSS 1meg
Bprobe probe VSS V = sqrt({abort_time} - time)
Rprobe probe VSS 1k
.ends
