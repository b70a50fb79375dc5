// Bench of the shifter's behavioural model without supply ports
//
// Instantiates the cell as a gate-level netlist from place and route does,
// with A and Y only. Run with +rise=NS and +fall=NS, the model's typical
// delays. Each step prints "step NAME Y=V" once the output has settled.
`timescale 1ns / 1ps

module bench;
    reg a;
    wire y;
    real rise, fall;

    shifter dut (.A(a), .Y(y));

    initial begin
        if (!$value$plusargs("rise=%f", rise) || !$value$plusargs("fall=%f", fall)) begin
            $display("error: give +rise=NS and +fall=NS");
            $finish;
        end

        // Drive A low, then high
        a = 0;
        #100 $display("step a-low Y=%b", y);
        a = 1;
        #100 $display("step a-high Y=%b", y);

        // Drive A unknown, then floating, then low again
        a = 1'bx;
        #100 $display("step a-x Y=%b", y);
        a = 1'bz;
        #100 $display("step a-z Y=%b", y);
        a = 0;
        #100 $display("step a-low-again Y=%b", y);

        // Look at each edge just before and just after its typical delay
        a = 1;
        #(rise - 0.1) $display("step rise-before Y=%b", y);
        #0.2 $display("step rise-after Y=%b", y);
        #100 a = 0;
        #(fall - 0.1) $display("step fall-before Y=%b", y);
        #0.2 $display("step fall-after Y=%b", y);
        $finish;
    end
endmodule
