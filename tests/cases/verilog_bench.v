// Bench of the shifter's behavioural model
//
// Run with +rise=NS and +fall=NS, the model's typical delays. Each step
// prints "step NAME Y=V" once the output has settled, and the test file
// holds the levels that each step must give.
`timescale 1ns / 1ps

module bench;
    reg a, vddl, vddh, vbb, vss;
    wire y;
    real rise, fall;

    shifter dut (.A(a), .Y(y), .VDDL(vddl), .VDDH(vddh), .VBB(vbb), .VSS(vss));

    initial begin
        if (!$value$plusargs("rise=%f", rise) || !$value$plusargs("fall=%f", fall)) begin
            $display("error: give +rise=NS and +fall=NS");
            $finish;
        end

        // Start with every supply off
        a = 0; vddl = 0; vddh = 0; vbb = 0; vss = 0;
        #100 $display("step all-off Y=%b", y);

        // Power up in the datasheet's order, VDDL and VBB before VDDH
        a = 1; vddl = 1; vbb = 1;
        #100 $display("step vddl-vbb-up Y=%b", y);
        vddh = 1;
        #100 $display("step vddh-up Y=%b", y);
        $display("step held-high Y=%b", y);

        // Take VDDL off with A held high, then bring it back
        vddl = 0;
        #100 $display("step vddl-off Y=%b", y);
        vddl = 1;
        #100 $display("step vddl-back Y=%b", y);

        // Take VBB off and bring it back
        vbb = 0;
        #100 $display("step vbb-off Y=%b", y);
        vbb = 1;
        #100 $display("step vbb-back Y=%b", y);

        // Drive A unknown, then floating, then low
        a = 1'bx;
        #100 $display("step a-x Y=%b", y);
        a = 1'bz;
        #100 $display("step a-z Y=%b", y);
        a = 0;
        #100 $display("step a-low Y=%b", y);

        // Look at each edge just before and just after its typical delay
        a = 1;
        #(rise - 0.1) $display("step rise-before Y=%b", y);
        #0.2 $display("step rise-after Y=%b", y);
        #100 a = 0;
        #(fall - 0.1) $display("step fall-before Y=%b", y);
        #0.2 $display("step fall-after Y=%b", y);

        // Drive VSS high, then VDDH unknown
        #100 vss = 1;
        #100 $display("step vss-high Y=%b", y);
        vss = 0; vddh = 1'bx;
        #100 $display("step vdd-x Y=%b", y);

        // Power up again with VDDH before VDDL
        a = 0; vddh = 0; vddl = 0; vbb = 0;
        #100 vddh = 1; vbb = 1;
        #100 $display("step vddh-first Y=%b", y);
        vddl = 1;
        #100 $display("step vddl-after Y=%b", y);
        $finish;
    end
endmodule
