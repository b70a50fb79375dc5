// Bench of the eight-bit tile's behavioural model
//
// Compile with -DUSE_POWER_PINS for the powered model, whose supply ports
// the bench then drives, or without it for the model without them. Run
// with +rise=NS and +fall=NS, the model's typical delays. Each step prints
// "step NAME Y=Y7..Y0" once the outputs have settled.
`timescale 1ns / 1ps

module bench;
    reg [7:0] a;
    wire [7:0] y;
    reg vddl, vddh, vbb, vss;
    real rise, fall;
    integer bit;

    shifter8 dut (
        .A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]), .A4(a[4]), .A5(a[5]), .A6(a[6]), .A7(a[7]),
        .Y0(y[0]), .Y1(y[1]), .Y2(y[2]), .Y3(y[3]), .Y4(y[4]), .Y5(y[5]), .Y6(y[6]), .Y7(y[7])
`ifdef USE_POWER_PINS
        , .VDDL(vddl), .VDDH(vddh), .VBB(vbb), .VSS(vss)
`endif
    );

    initial begin
        if (!$value$plusargs("rise=%f", rise) || !$value$plusargs("fall=%f", fall)) begin
            $display("error: give +rise=NS and +fall=NS");
            $finish;
        end

        // Start with every supply off, then power up in the datasheet's order
        a = 8'h00; vddl = 0; vddh = 0; vbb = 0; vss = 0;
        #100 $display("step all-off Y=%b", y);
        vddl = 1; vbb = 1;
        #100 vddh = 1;
        #100 $display("step powered Y=%b", y);

        // Set each bit high against low neighbours, then low against high ones
        for (bit = 0; bit < 8; bit = bit + 1) begin
            a = 8'h01 << bit;
            #100 $display("step one-%0d Y=%b", bit, y);
        end
        for (bit = 0; bit < 8; bit = bit + 1) begin
            a = ~(8'h01 << bit);
            #100 $display("step zero-%0d Y=%b", bit, y);
        end

        // Drive one bit unknown and its neighbour floating
        a = 8'b1010_0101;
        a[2] = 1'bx; a[3] = 1'bz;
        #100 $display("step unknown Y=%b", y);

        // Look at bit 5's edges just before and just after their typical delays
        a = 8'h00;
        #100 a[5] = 1;
        #(rise - 0.1) $display("step rise-before Y=%b", y);
        #0.2 $display("step rise-after Y=%b", y);
        #100 a[5] = 0;
        #(fall - 0.1) $display("step fall-before Y=%b", y);
        #0.2 $display("step fall-after Y=%b", y);

        // Take VDDL off with the inputs held, then bring it back
        #100 a = 8'h3c;
        #100 vddl = 0;
        #100 $display("step vddl-off Y=%b", y);
        vddl = 1;
        #100 $display("step vddl-back Y=%b", y);

        // Take VBB off, then drive VSS high
        vbb = 0;
        #100 $display("step vbb-off Y=%b", y);
        vbb = 1; vss = 1;
        #100 $display("step vss-high Y=%b", y);
        vss = 0;
        #100 $display("step vss-back Y=%b", y);
        $finish;
    end
endmodule
