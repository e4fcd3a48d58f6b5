`timescale 1ns/1ps

module controller_cosim_tb;

    logic [2:0]  din = 3'b010;
    logic [31:0] dout_select;
    logic [4:0]  dout_control;
    logic [11:0] dout_status;
    int          failures = 0;

    dp_controller_cosim wrapper (.*);

    // EXPECTED VECTORS
    function automatic logic [48:0] expected();
        logic [48:0] value;
        for (int i = 0; i < 16; i++) begin
            value[48 - i] = wrapper.controller.WSEL[i];
            value[32 - i] = wrapper.controller.RSEL[i];
        end
        value[16] = wrapper.controller.RTOP;
        value[15] = wrapper.controller.ARST;
        value[14] = wrapper.controller.ARSTW;
        value[13] = wrapper.controller.ADC_SAMPLE;
        value[12] = wrapper.controller.BUSY;
        for (int i = 0; i < 4; i++)
            value[11 - i] = wrapper.controller.READ_ADDR[i];
        for (int i = 0; i < 8; i++)
            value[7 - i] = wrapper.controller.REJECTS[i];
        return value;
    endfunction

    task automatic check(input int crossing);
        if ({dout_select, dout_control, dout_status} !== expected() || ^{dout_select, dout_control, dout_status} === 1'bx) begin
            failures++;
            $display("FAIL crossing %0d: dout %b %b %b", crossing, dout_select, dout_control, dout_status);
        end
    endtask

    initial begin
        #1 din[1] = 1'b0;
        #1 check(-1);
        din[1] = 1'b1;

        // SCLK and TRIGGER through din
        for (int c = 0; c < 60; c++) begin
            #10 din[2] = 1'b1;
            #1 check(c);
            din[0] = (c == 5) || (c == 20) || (c == 21);
            #37 din[2] = 1'b0;
            #48;
        end

        if (wrapper.controller.REJECTS != 8'd1 || wrapper.controller.WSEL == 16'd0)
            failures++;
        $display("RESULT failures=%0d", failures);
        if (failures != 0)
            $fatal(1, "controller_cosim_tb: %0d failures", failures);
        $finish;
    end

endmodule
