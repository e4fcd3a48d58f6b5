// Write and read pointer control for the 16-cell analog pipeline.

module dp_controller (
    input  logic        SCLK,
    input  logic        RST_N,
    input  logic        TRIGGER,
    output logic [15:0] WSEL,
    output logic [15:0] RSEL,
    output logic        RTOP,
    output logic        ARST,
    output logic        ARSTW,
    output logic        ADC_SAMPLE,
    output logic [3:0]  READ_ADDR,
    output logic        BUSY,
    output logic [7:0]  REJECTS
);

    localparam int CELLS = 16;
    localparam int LATENCY = 12;        // crossings from sample to trigger
    localparam int MAX_HELD = 3;
    localparam int READ_LENGTH = 10;    // crossings per read

    // STATE
    logic                      started;      // first crossing has begun
    logic [3:0]                crossing;     // crossings since reset, saturates at LATENCY
    logic [LATENCY:1][3:0]     history;      // cell written k crossings ago
    logic [3:0]                write_cell;
    logic [CELLS-1:0]          held;
    logic [MAX_HELD-1:0][3:0]  queue;        // held cells waiting for their read
    logic [1:0]                queue_count;
    logic                      reading;
    logic [3:0]                read_phase;
    logic [3:0]                read_cell;

    // NEXT-STATE SIGNALS
    logic                      releasing;
    logic [3:0]                target;
    logic                      rewritten;
    logic [2:0]                occupancy;
    logic                      accept;
    logic                      reject;
    logic [CELLS-1:0]          held_next;
    logic [3:0]                write_next;
    logic                      slot_free;
    logic                      reading_next;
    logic [3:0]                phase_next;
    logic [3:0]                cell_next;
    logic [MAX_HELD-1:0][3:0]  queue_next;
    logic [1:0]                count_next;

    // TRIGGER DECISION
    always_comb begin
        releasing = reading && read_phase == 4'(READ_LENGTH - 1);
        target = history[LATENCY];

        // With three cells held, holds and releases in one lap can skip four
        // cells, so a sample may be rewritten 12 crossings after its write.
        rewritten = (write_cell == target);
        for (int k = 1; k < LATENCY; k++)
            if (history[k] == target)
                rewritten = 1'b1;

        // A cell released on this edge already frees its place for the trigger.
        occupancy = 3'(queue_count) + 3'(reading) - 3'(releasing);
        accept = TRIGGER && started && crossing == 4'(LATENCY)
                 && !rewritten && occupancy < 3'(MAX_HELD);
        reject = TRIGGER && !accept;
    end

    // HOLD AND WRITE POINTER
    // TRIGGER is taken before its register so that the held cell is skipped
    // in the very next crossing, which would otherwise overwrite the sample.
    always_comb begin
        held_next = held;
        if (releasing)
            held_next[read_cell] = 1'b0;
        if (accept)
            held_next[target] = 1'b1;

        write_next = write_cell + 4'd1;
        for (int step = MAX_HELD + 1; step >= 1; step--)
            if (!held_next[4'(write_cell + 4'(step))])
                write_next = 4'(write_cell + 4'(step));

        if (!started)
            write_next = 4'd0;
    end

    // READ SEQUENCER
    always_comb begin
        slot_free = !reading || releasing;
        reading_next = reading;
        phase_next = read_phase + 4'd1;
        cell_next = read_cell;
        queue_next = queue;
        count_next = queue_count;

        if (slot_free) begin
            phase_next = 4'd0;
            if (queue_count != 2'd0) begin
                reading_next = 1'b1;
                cell_next = queue[0];
                for (int i = 0; i < MAX_HELD - 1; i++)
                    queue_next[i] = queue[i+1];
                count_next = queue_count - 2'd1;
            end else begin
                reading_next = accept;
                if (accept)
                    cell_next = target;
            end
        end

        if (accept && !(slot_free && queue_count == 2'd0)) begin
            queue_next[count_next] = target;
            count_next = count_next + 2'd1;
        end
    end

    // REGISTERS
    always_ff @(posedge SCLK or negedge RST_N) begin
        if (!RST_N) begin
            started <= 1'b0;
            crossing <= 4'd0;
            history <= '0;
            write_cell <= 4'd0;
            held <= '0;
            queue <= '0;
            queue_count <= 2'd0;
            reading <= 1'b0;
            read_phase <= 4'd0;
            read_cell <= 4'd0;

            WSEL <= '0;
            RSEL <= '0;
            RTOP <= 1'b0;
            ARST <= 1'b1;
            ARSTW <= 1'b1;
            ADC_SAMPLE <= 1'b0;
            READ_ADDR <= 4'd0;
            BUSY <= 1'b0;
            REJECTS <= 8'd0;
        end else begin
            started <= 1'b1;
            if (started && crossing != 4'(LATENCY))
                crossing <= crossing + 4'd1;

            history[1] <= write_cell;
            for (int k = 2; k <= LATENCY; k++)
                history[k] <= history[k-1];
            write_cell <= write_next;
            held <= held_next;
            queue <= queue_next;
            queue_count <= count_next;
            reading <= reading_next;
            read_phase <= phase_next;
            read_cell <= cell_next;

            // Outputs are decoded from the next state, so every line leaves a flop.
            WSEL <= CELLS'(1) << write_next;
            RSEL <= (reading_next && phase_next >= 4'd2 && phase_next <= 4'd8)
                    ? CELLS'(1) << cell_next : '0;
            RTOP <= reading_next && phase_next >= 4'd3 && phase_next <= 4'd7;
            ARST <= !reading_next || phase_next <= 4'd1;
            ARSTW <= !reading_next || phase_next == 4'd0;
            ADC_SAMPLE <= reading_next && phase_next == 4'd6;
            READ_ADDR <= cell_next;
            BUSY <= reading_next;
            if (reject && REJECTS != 8'hff)
                REJECTS <= REJECTS + 8'd1;
        end
    end

endmodule
