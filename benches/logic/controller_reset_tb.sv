`timescale 1ns/1ps

module controller_reset_tb;

    localparam real HALF_PERIOD = 48.075;    // 10.4 MHz SCLK

    logic        SCLK = 1'bx;
    logic        RST_N = 1'bx;
    logic        TRIGGER = 1'bx;
    logic [15:0] WSEL;
    logic [15:0] RSEL;
    logic        RTOP;
    logic        ARST;
    logic        ARSTW;
    logic        ADC_SAMPLE;
    logic [3:0]  READ_ADDR;
    logic        BUSY;
    logic [7:0]  REJECTS;

    dp_controller dut (.*);

    int unknown_outputs = 0;
    int checks = 0;

    // SCLK stays unknown for the first 200 ns of reset.
    initial begin
        #200 SCLK = 1'b0;
        forever #(HALF_PERIOD) SCLK = ~SCLK;
    end

    // UNKNOWN BITS
    function automatic int unknown_bits(input logic [15:0] value, input int width);
        int count = 0;
        for (int i = 0; i < width; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                count++;
        return count;
    endfunction

    task automatic check(input string where);
        int count;
        string names = "";

        count = unknown_bits(WSEL, 16);
        if (count != 0) names = {names, " WSEL"};
        unknown_outputs += count;
        count = unknown_bits(RSEL, 16);
        if (count != 0) names = {names, " RSEL"};
        unknown_outputs += count;
        count = unknown_bits(16'(RTOP), 1);
        if (count != 0) names = {names, " RTOP"};
        unknown_outputs += count;
        count = unknown_bits(16'(ARST), 1);
        if (count != 0) names = {names, " ARST"};
        unknown_outputs += count;
        count = unknown_bits(16'(ARSTW), 1);
        if (count != 0) names = {names, " ARSTW"};
        unknown_outputs += count;
        count = unknown_bits(16'(ADC_SAMPLE), 1);
        if (count != 0) names = {names, " ADC_SAMPLE"};
        unknown_outputs += count;
        count = unknown_bits(16'(READ_ADDR), 4);
        if (count != 0) names = {names, " READ_ADDR"};
        unknown_outputs += count;
        count = unknown_bits(16'(BUSY), 1);
        if (count != 0) names = {names, " BUSY"};
        unknown_outputs += count;
        count = unknown_bits(16'(REJECTS), 8);
        if (count != 0) names = {names, " REJECTS"};
        unknown_outputs += count;

        checks++;
        if (names != "")
            $display("UNKNOWN %s t=%0t:%s", where, $time, names);
    endtask

    task automatic run_crossings(input int count, input bit unknown_trigger);
        for (int c = 0; c < count; c++) begin
            @(posedge SCLK);
            #1 check($sformatf("crossing %0d after the rising edge", c));
            #19 TRIGGER = unknown_trigger ? 1'bx : (c >= 12 && c % 4 == 0);
            @(negedge SCLK);
            #1 check($sformatf("crossing %0d after the falling edge", c));
        end
    endtask

    initial begin
        // reset with SCLK and TRIGGER unknown
        #10 RST_N = 1'b0;
        #1 check("reset asserted");
        #300 check("reset with SCLK unknown, then running");
        run_crossings(3, 1'b1);

        // release, then triggers every fourth crossing to start reads
        TRIGGER = 1'b0;
        RST_N = 1'b1;
        run_crossings(40, 1'b0);

        // reset again in the middle of a read
        #7 RST_N = 1'b0;
        TRIGGER = 1'bx;
        #1 check("reset asserted during a read");
        run_crossings(3, 1'b1);
        TRIGGER = 1'b0;
        RST_N = 1'b1;
        run_crossings(20, 1'b0);

        $display("RESULT unknown_outputs=%0d", unknown_outputs);
        if (unknown_outputs != 0)
            $fatal(1, "controller_reset_tb: %0d unknown output bits in %0d checks", unknown_outputs, checks);
        $finish;
    end

endmodule
