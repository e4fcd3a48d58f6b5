`timescale 1ns/1ps

module clock_gate_tb;

    logic CLK = 1'b0;
    logic GATE = 1'b0;
    wire  GCLK;
    int   failures = 0;
    int   rises = 0;

`ifdef PLAIN_AND
    and gate (GCLK, CLK, GATE);
`else
    sg13g2_lgcp_1 gate (.GCLK(GCLK), .CLK(CLK), .GATE(GATE));
`endif

    always @(posedge GCLK)
        rises++;

    task automatic expect_clock(input logic value, input string what);
        if (GCLK !== value) begin
            failures++;
            $display("FAIL %s: GCLK=%b at %0t", what, GCLK, $time);
        end
    endtask

    initial begin
        #10 GATE = 1'b1;
        #10 CLK = 1'b1;
        #1 expect_clock(1'b1, "enabled edge");
        #5 GATE = 1'b0;
        #1 expect_clock(1'b1, "enable dropped while CLK is high");
        #10 CLK = 1'b0;
        #1 expect_clock(1'b0, "CLK low");
        #10 CLK = 1'b1;
        #1 expect_clock(1'b0, "disabled edge");
        #5 GATE = 1'b1;
        #1 expect_clock(1'b0, "enable raised while CLK is high");
        #10 CLK = 1'b0;
        #1 expect_clock(1'b0, "CLK low again");
        #10 CLK = 1'b1;
        #1 expect_clock(1'b1, "enabled again");
        #10 CLK = 1'b0;
        if (rises != 2) begin
            failures++;
            $display("FAIL %0d rising edges of GCLK, expected 2", rises);
        end
        $display("RESULT failures=%0d rises=%0d", failures, rises);
        if (failures != 0)
            $fatal(1, "clock_gate_tb: %0d failures", failures);
        $finish;
    end

endmodule
