// Pointer controller with vector ports for ngspice d_cosim.

`timescale 1ns/1ps

// ngspice 45 ivlng hangs on any port wider than 32 bits, so the outputs are
// split in three ports. d_cosim lists them as one node vector in declaration
// order, most significant bit of each port first.
module dp_controller_cosim (
    input  logic [2:0]  din,            // SCLK, RST_N, TRIGGER
    output logic [31:0] dout_select,    // WSEL0..15, RSEL0..15
    output logic [4:0]  dout_control,   // RTOP, ARST, ARSTW, ADC_SAMPLE, BUSY
    output logic [11:0] dout_status     // READ_ADDR0..3, REJECTS0..7
);

    logic [15:0] wsel;
    logic [15:0] rsel;
    logic        rtop;
    logic        arst;
    logic        arstw;
    logic        adc_sample;
    logic [3:0]  read_addr;
    logic        busy;
    logic [7:0]  rejects;

    dp_controller controller (
        .SCLK       (din[2]),
        .RST_N      (din[1]),
        .TRIGGER    (din[0]),
        .WSEL       (wsel),
        .RSEL       (rsel),
        .RTOP       (rtop),
        .ARST       (arst),
        .ARSTW      (arstw),
        .ADC_SAMPLE (adc_sample),
        .READ_ADDR  (read_addr),
        .BUSY       (busy),
        .REJECTS    (rejects)
    );

    // BIT ORDER
    for (genvar i = 0; i < 16; i++) begin : select_bits
        assign dout_select[31 - i] = wsel[i];
        assign dout_select[15 - i] = rsel[i];
    end

    for (genvar i = 0; i < 4; i++) begin : address_bits
        assign dout_status[11 - i] = read_addr[i];
    end

    for (genvar i = 0; i < 8; i++) begin : reject_bits
        assign dout_status[7 - i] = rejects[i];
    end

    assign dout_control = {rtop, arst, arstw, adc_sample, busy};

endmodule
