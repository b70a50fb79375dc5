* Stand-in tile: eight stand-in cells with one slow bit, one offset bit and a p-well
*
* Each bit is the stand-in cell named shifter that the test includes beside
* this file. Bit slow_bit sees its input through a rise delay and a fall
* delay of its own, combined as the follower combines its copies, and bit
* offset_bit has bit_offset, as a fraction of VDDH, taken off its output for
* a set time. A bit number of -1 picks no bit. The p-well node pwell is fed
* from VBB through well_resistance, holds well_capacitance to VSS, and each
* input couples into it through kick_capacitance. kick_rise_extra and
* kick_fall_extra add a charge of that capacitance times the input's swing,
* on rising and on falling inputs alone. These are test fixtures
* and never enter a signed-off netlist. A bit number is compared within 0.5,
* because ngspice reads a parameter back a rounding error off.

.subckt shifter8 A0 A1 A2 A3 A4 A5 A6 A7 Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 VDDL VDDH VBB VSS

* Set the offset pulse
Vbit_offset bit_offset VSS PULSE(0 {bit_offset} {bit_offset_start} 1n 1n {bit_offset_width} 1)

* Hold the p-well behind its resistor
Rwell VBB pwell {well_resistance}
Cwell pwell VSS {well_capacitance}

* Bit 0
Ebuffer0 in0 VSS A0 VSS 1
Trise0 in0 VSS rise0 VSS Z0=50 TD={slow_rise_delay}
Rrise0 rise0 VSS 50
Tfall0 in0 VSS fall0 VSS Z0=50 TD={slow_fall_delay}
Rfall0 fall0 VSS 50
Bslow0 slow0 VSS V = {slow_rise_delay} >= {slow_fall_delay} ? min(V(rise0), V(fall0)) : max(V(rise0), V(fall0))
Binput0 input0 VSS V = abs(0 - {slow_bit}) < 0.5 ? V(slow0) : V(in0)
Xbit0 input0 inner0 VDDL VDDH VBB VSS shifter
By0 Y0 VSS V = V(inner0) - (abs(0 - {offset_bit}) < 0.5 ? V(bit_offset)*V(VDDH, VSS) : 0)
Ckick0 A0 pwell {kick_capacitance}
Bkick_rise0 VSS pwell I = {kick_rise_extra}*max(ddt(V(A0)), 0)
Bkick_fall0 VSS pwell I = {kick_fall_extra}*min(ddt(V(A0)), 0)

* Bit 1
Ebuffer1 in1 VSS A1 VSS 1
Trise1 in1 VSS rise1 VSS Z0=50 TD={slow_rise_delay}
Rrise1 rise1 VSS 50
Tfall1 in1 VSS fall1 VSS Z0=50 TD={slow_fall_delay}
Rfall1 fall1 VSS 50
Bslow1 slow1 VSS V = {slow_rise_delay} >= {slow_fall_delay} ? min(V(rise1), V(fall1)) : max(V(rise1), V(fall1))
Binput1 input1 VSS V = abs(1 - {slow_bit}) < 0.5 ? V(slow1) : V(in1)
Xbit1 input1 inner1 VDDL VDDH VBB VSS shifter
By1 Y1 VSS V = V(inner1) - (abs(1 - {offset_bit}) < 0.5 ? V(bit_offset)*V(VDDH, VSS) : 0)
Ckick1 A1 pwell {kick_capacitance}
Bkick_rise1 VSS pwell I = {kick_rise_extra}*max(ddt(V(A1)), 0)
Bkick_fall1 VSS pwell I = {kick_fall_extra}*min(ddt(V(A1)), 0)

* Bit 2
Ebuffer2 in2 VSS A2 VSS 1
Trise2 in2 VSS rise2 VSS Z0=50 TD={slow_rise_delay}
Rrise2 rise2 VSS 50
Tfall2 in2 VSS fall2 VSS Z0=50 TD={slow_fall_delay}
Rfall2 fall2 VSS 50
Bslow2 slow2 VSS V = {slow_rise_delay} >= {slow_fall_delay} ? min(V(rise2), V(fall2)) : max(V(rise2), V(fall2))
Binput2 input2 VSS V = abs(2 - {slow_bit}) < 0.5 ? V(slow2) : V(in2)
Xbit2 input2 inner2 VDDL VDDH VBB VSS shifter
By2 Y2 VSS V = V(inner2) - (abs(2 - {offset_bit}) < 0.5 ? V(bit_offset)*V(VDDH, VSS) : 0)
Ckick2 A2 pwell {kick_capacitance}
Bkick_rise2 VSS pwell I = {kick_rise_extra}*max(ddt(V(A2)), 0)
Bkick_fall2 VSS pwell I = {kick_fall_extra}*min(ddt(V(A2)), 0)

* Bit 3
Ebuffer3 in3 VSS A3 VSS 1
Trise3 in3 VSS rise3 VSS Z0=50 TD={slow_rise_delay}
Rrise3 rise3 VSS 50
Tfall3 in3 VSS fall3 VSS Z0=50 TD={slow_fall_delay}
Rfall3 fall3 VSS 50
Bslow3 slow3 VSS V = {slow_rise_delay} >= {slow_fall_delay} ? min(V(rise3), V(fall3)) : max(V(rise3), V(fall3))
Binput3 input3 VSS V = abs(3 - {slow_bit}) < 0.5 ? V(slow3) : V(in3)
Xbit3 input3 inner3 VDDL VDDH VBB VSS shifter
By3 Y3 VSS V = V(inner3) - (abs(3 - {offset_bit}) < 0.5 ? V(bit_offset)*V(VDDH, VSS) : 0)
Ckick3 A3 pwell {kick_capacitance}
Bkick_rise3 VSS pwell I = {kick_rise_extra}*max(ddt(V(A3)), 0)
Bkick_fall3 VSS pwell I = {kick_fall_extra}*min(ddt(V(A3)), 0)

* Bit 4
Ebuffer4 in4 VSS A4 VSS 1
Trise4 in4 VSS rise4 VSS Z0=50 TD={slow_rise_delay}
Rrise4 rise4 VSS 50
Tfall4 in4 VSS fall4 VSS Z0=50 TD={slow_fall_delay}
Rfall4 fall4 VSS 50
Bslow4 slow4 VSS V = {slow_rise_delay} >= {slow_fall_delay} ? min(V(rise4), V(fall4)) : max(V(rise4), V(fall4))
Binput4 input4 VSS V = abs(4 - {slow_bit}) < 0.5 ? V(slow4) : V(in4)
Xbit4 input4 inner4 VDDL VDDH VBB VSS shifter
By4 Y4 VSS V = V(inner4) - (abs(4 - {offset_bit}) < 0.5 ? V(bit_offset)*V(VDDH, VSS) : 0)
Ckick4 A4 pwell {kick_capacitance}
Bkick_rise4 VSS pwell I = {kick_rise_extra}*max(ddt(V(A4)), 0)
Bkick_fall4 VSS pwell I = {kick_fall_extra}*min(ddt(V(A4)), 0)

* Bit 5
Ebuffer5 in5 VSS A5 VSS 1
Trise5 in5 VSS rise5 VSS Z0=50 TD={slow_rise_delay}
Rrise5 rise5 VSS 50
Tfall5 in5 VSS fall5 VSS Z0=50 TD={slow_fall_delay}
Rfall5 fall5 VSS 50
Bslow5 slow5 VSS V = {slow_rise_delay} >= {slow_fall_delay} ? min(V(rise5), V(fall5)) : max(V(rise5), V(fall5))
Binput5 input5 VSS V = abs(5 - {slow_bit}) < 0.5 ? V(slow5) : V(in5)
Xbit5 input5 inner5 VDDL VDDH VBB VSS shifter
By5 Y5 VSS V = V(inner5) - (abs(5 - {offset_bit}) < 0.5 ? V(bit_offset)*V(VDDH, VSS) : 0)
Ckick5 A5 pwell {kick_capacitance}
Bkick_rise5 VSS pwell I = {kick_rise_extra}*max(ddt(V(A5)), 0)
Bkick_fall5 VSS pwell I = {kick_fall_extra}*min(ddt(V(A5)), 0)

* Bit 6
Ebuffer6 in6 VSS A6 VSS 1
Trise6 in6 VSS rise6 VSS Z0=50 TD={slow_rise_delay}
Rrise6 rise6 VSS 50
Tfall6 in6 VSS fall6 VSS Z0=50 TD={slow_fall_delay}
Rfall6 fall6 VSS 50
Bslow6 slow6 VSS V = {slow_rise_delay} >= {slow_fall_delay} ? min(V(rise6), V(fall6)) : max(V(rise6), V(fall6))
Binput6 input6 VSS V = abs(6 - {slow_bit}) < 0.5 ? V(slow6) : V(in6)
Xbit6 input6 inner6 VDDL VDDH VBB VSS shifter
By6 Y6 VSS V = V(inner6) - (abs(6 - {offset_bit}) < 0.5 ? V(bit_offset)*V(VDDH, VSS) : 0)
Ckick6 A6 pwell {kick_capacitance}
Bkick_rise6 VSS pwell I = {kick_rise_extra}*max(ddt(V(A6)), 0)
Bkick_fall6 VSS pwell I = {kick_fall_extra}*min(ddt(V(A6)), 0)

* Bit 7
Ebuffer7 in7 VSS A7 VSS 1
Trise7 in7 VSS rise7 VSS Z0=50 TD={slow_rise_delay}
Rrise7 rise7 VSS 50
Tfall7 in7 VSS fall7 VSS Z0=50 TD={slow_fall_delay}
Rfall7 fall7 VSS 50
Bslow7 slow7 VSS V = {slow_rise_delay} >= {slow_fall_delay} ? min(V(rise7), V(fall7)) : max(V(rise7), V(fall7))
Binput7 input7 VSS V = abs(7 - {slow_bit}) < 0.5 ? V(slow7) : V(in7)
Xbit7 input7 inner7 VDDL VDDH VBB VSS shifter
By7 Y7 VSS V = V(inner7) - (abs(7 - {offset_bit}) < 0.5 ? V(bit_offset)*V(VDDH, VSS) : 0)
Ckick7 A7 pwell {kick_capacitance}
Bkick_rise7 VSS pwell I = {kick_rise_extra}*max(ddt(V(A7)), 0)
Bkick_fall7 VSS pwell I = {kick_fall_extra}*min(ddt(V(A7)), 0)
.ends
