`timescale 1ns/1ps

module controller_power_tb;

    localparam real HALF_PERIOD = 48.075;    // 10.4 MHz SCLK
    localparam real PERIOD = 2 * HALF_PERIOD;
    localparam int  READ_LENGTH = 10;
    localparam int  WINDOW_START = 41;       // first crossing in the VCD, a read starts in it
    localparam int  WINDOW_READS = 40;
    localparam int  CROSSINGS = WINDOW_START + WINDOW_READS * READ_LENGTH;

    logic        SCLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        TRIGGER = 1'b0;
    logic [15:0] WSEL;
    logic [15:0] RSEL;
    logic        RTOP;
    logic        ARST;
    logic        ARSTW;
    logic        ADC_SAMPLE;
    logic [3:0]  READ_ADDR;
    logic        BUSY;
    logic [7:0]  REJECTS;

    dp_controller dut (
        .SCLK(SCLK), .RST_N(RST_N), .TRIGGER(TRIGGER), .WSEL(WSEL), .RSEL(RSEL), .RTOP(RTOP),
        .ARST(ARST), .ARSTW(ARSTW), .ADC_SAMPLE(ADC_SAMPLE), .READ_ADDR(READ_ADDR), .BUSY(BUSY),
        .REJECTS(REJECTS)
    );

    int    failures = 0;
    int    samples = 0;
    string vcd_file;

    // The channel bench's triggers, then one every ten crossings, so that two reads wait
    // while one runs and every read follows the last.
    function automatic bit trigger_in(input int c);
        return c == 20 || c == 21 || c == 22 || c == 23 || c == 31 || (c >= 41 && (c - 41) % 10 == 0);
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL crossing %s", message);
    endtask

    // CROSSINGS
    // The trace of every crossing is compared between the RTL and the routed netlist.
    initial begin
        #1 RST_N = 1'b0;
        #(3 * PERIOD) RST_N = 1'b1;

        for (int c = 0; c < CROSSINGS; c++) begin
            #(HALF_PERIOD) SCLK = 1'b1;
            if (c == WINDOW_START && $value$plusargs("vcd=%s", vcd_file)) begin
                $dumpfile(vcd_file);
                $dumpvars(0, dut);
            end
            #19;
            $display("TRACE %0d %b %b %b %b %b %b %h %b %0d", c, WSEL, RSEL, RTOP, ARST, ARSTW,
                     ADC_SAMPLE, READ_ADDR, BUSY, REJECTS);
            if (c >= WINDOW_START) begin
                if (BUSY !== 1'b1)
                    fail($sformatf("%0d: no read running", c));
                if (ARSTW !== ((c - WINDOW_START) % READ_LENGTH == 0))
                    fail($sformatf("%0d: ARSTW=%b, reads are not back to back", c, ARSTW));
                samples += (ADC_SAMPLE === 1'b1);
            end
            #1 TRIGGER = trigger_in(c);
            #(HALF_PERIOD - 20) SCLK = 1'b0;
        end

        // the window ends on the rising edge after its last crossing
        #(HALF_PERIOD) SCLK = 1'b1;
        if (samples != WINDOW_READS)
            fail($sformatf("window: %0d ADC samples, expected %0d", samples, WINDOW_READS));
        // refused: 23 with three cells held, and 61, whose cell (written in 49) is written again in 61
        if (REJECTS !== 8'd2)
            fail($sformatf("end: REJECTS=%0d, expected 2", REJECTS));
        $display("RESULT crossings=%0d window_ns=%.3f reads=%0d failures=%0d",
                 CROSSINGS, WINDOW_READS * READ_LENGTH * PERIOD, samples, failures);
        if (failures != 0)
            $fatal(1, "controller_power_tb: %0d failures", failures);
        $finish;
    end

endmodule
