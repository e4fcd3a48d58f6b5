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
    localparam int RING_GROUP = 4;      // history slots behind one first-level gate

    // A cyclic Gray sequence of twelve, so that one bit of the ring index flips a crossing.
    function automatic logic [3:0] slot_code(input int slot);
        case (slot)
            0:       return 4'b0000;
            1:       return 4'b0001;
            2:       return 4'b0011;
            3:       return 4'b0010;
            4:       return 4'b0110;
            5:       return 4'b0111;
            6:       return 4'b1111;
            7:       return 4'b1110;
            8:       return 4'b1010;
            9:       return 4'b1011;
            10:      return 4'b1001;
            default: return 4'b1000;
        endcase
    endfunction

    // Most registers are clocked through a kit clock gate (sg13g2_lgcp_1), opened
    // only in the crossings in which their next value differs from the present
    // one. The gates latch their enable while SCLK is low, so a gated clock
    // carries no glitch, and a register behaves as if it were clocked on every
    // edge. Groups that change rarely sit behind a second gate, so that only a
    // few gates see every edge of SCLK.

    // STATE
    logic [LATENCY-1:0][1:0]   ring;         // held cells skipped by each of the last 12 steps
    logic [3:0]                ring_index;   // slot rewritten on this edge, in a Gray sequence
    logic                      primed;       // 12 crossings recorded since reset
    logic [MAX_HELD-2:0][3:0]  queue;        // held cells waiting for their read
    logic [1:0]                queue_count;
    logic [1:0]                step;         // tells apart read phases with equal strobes

    // PRESENT STATE FROM THE REGISTERS
    logic                      started;
    logic [3:0]                write_cell;
    logic                      reading;
    logic [3:0]                read_cell;
    logic [3:0]                read_phase;
    logic [CELLS-1:0]          held;

    // NEXT-STATE SIGNALS
    logic                      releasing;
    logic [3:0]                skipped;      // held cells skipped in the last 12 steps
    logic [3:0]                target;
    logic                      rewritten;
    logic [2:0]                occupancy;
    logic                      accept;
    logic                      reject;
    logic [CELLS-1:0]          held_next;
    logic                      slot_free;
    logic                      reading_next;
    logic [3:0]                phase_next;
    logic [3:0]                cell_next;
    logic [MAX_HELD-2:0][3:0]  queue_next;
    logic [1:0]                count_next;

    // WSEL is one-hot from the first edge after reset on, so it holds the write pointer.
    always_comb begin
        started = |WSEL;
        write_cell = 4'd0;
        for (int index = 0; index < CELLS; index++)
            if (WSEL[index])
                write_cell = write_cell | 4'(index);
    end

    // The strobes, RSEL and step give the phase of a running read.
    always_comb begin
        reading = BUSY;
        read_cell = READ_ADDR;
        if (ARSTW)
            read_phase = 4'd0;
        else if (ARST)
            read_phase = 4'd1;
        else if (ADC_SAMPLE)
            read_phase = 4'd6;
        else if (RTOP)
            case (step)
                2'b01:   read_phase = 4'd3;
                2'b11:   read_phase = 4'd4;
                2'b10:   read_phase = 4'd5;
                default: read_phase = 4'd7;
            endcase
        else if (|RSEL)
            read_phase = step[0] ? 4'd8 : 4'd2;
        else
            read_phase = 4'd9;
    end

    // A cell is held from its trigger until its read is released.
    always_comb begin
        held = '0;
        if (reading)
            held[read_cell] = 1'b1;
        if (queue_count != 2'd0)
            held[queue[0]] = 1'b1;
        if (queue_count == 2'd2)
            held[queue[1]] = 1'b1;
    end

    // TRIGGER DECISION
    // The pointer moves one cell a crossing plus the held cells it skips, so the
    // cell written 12 crossings back lies 12 plus the skipped count behind the
    // present one. That cell is never held in between, because a trigger for it
    // would have found it rewritten, so it was written again exactly when the
    // pointer has gone round the 16 cells, when four or more cells were skipped.
    // With three cells held, holds and releases in one lap can skip four.
    always_comb begin
        releasing = reading && read_phase == 4'(READ_LENGTH - 1);

        skipped = 4'd0;
        for (int slot = 0; slot < LATENCY; slot++)
            skipped = skipped + 4'(ring[slot]);

        // The target is formed only while TRIGGER is high, so that it does not
        // follow the write pointer in the crossings without a trigger.
        target = TRIGGER ? write_cell + 4'(CELLS - LATENCY) - skipped : 4'd0;
        rewritten = skipped >= 4'(CELLS - LATENCY);

        // A cell released on this edge already frees its place for the trigger.
        occupancy = 3'(queue_count) + 3'(reading) - 3'(releasing);
        accept = TRIGGER && primed && !rewritten && occupancy < 3'(MAX_HELD);
        reject = TRIGGER && !accept;
    end

    // HOLD AND WRITE POINTER
    // TRIGGER is taken before its register so that the held cell is skipped
    // in the very next crossing, which would otherwise overwrite the sample.
    // The pointer moves in one-hot form, so only the logic around the old and
    // the new cell switches.
    logic [CELLS-1:0] wsel_next;
    logic [1:0]       step_skips;                // held cells skipped by this step

    always_comb begin
        held_next = held;
        if (releasing)
            held_next[read_cell] = 1'b0;
        if (accept)
            held_next[target] = 1'b1;

        step_skips = 2'd0;
        for (int cell_index = 0; cell_index < CELLS; cell_index++) begin
            logic passed;
            wsel_next[cell_index] = 1'b0;
            passed = 1'b1;
            for (int skip = 1; skip <= MAX_HELD + 1; skip++) begin
                if (WSEL[(cell_index - skip + CELLS) % CELLS] && passed && !held_next[cell_index]) begin
                    wsel_next[cell_index] = 1'b1;
                    step_skips = step_skips | 2'(skip - 1);
                end
                passed = passed && held_next[(cell_index - skip + CELLS) % CELLS];
            end
        end

        if (!started) begin
            wsel_next = CELLS'(1);
            step_skips = 2'd0;
        end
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
                queue_next[0] = queue[1];
                count_next = queue_count - 2'd1;
            end else begin
                reading_next = accept;
                if (accept)
                    cell_next = target;
            end
        end

        if (accept && !(slot_free && queue_count == 2'd0)) begin
            queue_next[count_next[0]] = target;
            count_next = count_next + 2'd1;
        end
    end

    // NEXT REGISTER VALUES
    logic [CELLS-1:0]          rsel_next;
    logic                      rtop_next;
    logic                      arst_next;
    logic                      arstw_next;
    logic                      adc_next;
    logic [1:0]                step_next;
    logic [7:0]                rejects_next;
    logic                      primed_next;
    logic [LATENCY-1:0]        slot_select;
    logic [3:0]                index_next;

    always_comb begin
        rsel_next = (reading_next && phase_next >= 4'd2 && phase_next <= 4'd8)
                    ? CELLS'(1) << cell_next : '0;
        rtop_next = reading_next && phase_next >= 4'd3 && phase_next <= 4'd7;
        arst_next = !reading_next || phase_next <= 4'd1;
        arstw_next = !reading_next || phase_next == 4'd0;
        adc_next = reading_next && phase_next == 4'd6;

        // a Gray sequence over phases 2 to 8, so that step flips at most once a crossing
        step_next = 2'b00;
        if (reading_next)
            case (phase_next)
                4'd3, 4'd8: step_next = 2'b01;
                4'd4:       step_next = 2'b11;
                4'd5, 4'd6: step_next = 2'b10;
                default:    step_next = 2'b00;
            endcase

        rejects_next = REJECTS;
        if (reject && REJECTS != 8'hff)
            rejects_next = REJECTS + 8'd1;
        primed_next = primed || (started && ring_index == slot_code(0));

        index_next = slot_code(0);
        for (int slot = 0; slot < LATENCY; slot++) begin
            slot_select[slot] = (ring_index == slot_code(slot));
            if (slot_select[slot])
                index_next = slot_code((slot + 1) % LATENCY);
        end
    end

    // RING INDEX
    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : index_gate
        logic clock;
        logic value;

        sg13g2_lgcp_1 gate (.CLK(SCLK), .GATE(index_next[bit_index] != value), .GCLK(clock));

        always_ff @(posedge clock or negedge RST_N) begin
            if (!RST_N)
                value <= 1'b0;
            else
                value <= index_next[bit_index];
        end

        assign ring_index[bit_index] = value;
    end

    // WRITE SELECT
    // A gate for each half of the cells, and one for each pair behind it.
    for (genvar half = 0; half < 2; half++) begin : wsel_half
        localparam int FIRST = half * CELLS / 2;
        logic half_clock;

        sg13g2_lgcp_1 gate (
            .CLK  (SCLK),
            .GATE (wsel_next[FIRST +: CELLS/2] != WSEL[FIRST +: CELLS/2]),
            .GCLK (half_clock)
        );

        for (genvar pair = 0; pair < CELLS / 4; pair++) begin : wsel_pair
            localparam int LOW = FIRST + 2 * pair;
            logic clock;
            logic [1:0] bits;

            sg13g2_lgcp_1 gate (.CLK(half_clock), .GATE(wsel_next[LOW +: 2] != bits), .GCLK(clock));

            always_ff @(posedge clock or negedge RST_N) begin
                if (!RST_N)
                    bits <= '0;
                else
                    bits <= wsel_next[LOW +: 2];
            end

            assign WSEL[LOW +: 2] = bits;
        end
    end

    // HISTORY RING
    // Each slot is written in its own crossing, and only when its count changes.
    // A gate for each group of four slots, and one for each slot behind it.
    logic [LATENCY-1:0] slot_change;

    always_comb
        for (int slot = 0; slot < LATENCY; slot++)
            slot_change[slot] = slot_select[slot] && ring[slot] != step_skips;

    for (genvar group = 0; group < LATENCY / RING_GROUP; group++) begin : ring_group
        logic group_clock;

        sg13g2_lgcp_1 gate (
            .CLK  (SCLK),
            .GATE (|slot_change[group*RING_GROUP +: RING_GROUP]),
            .GCLK (group_clock)
        );

        for (genvar member = 0; member < RING_GROUP; member++) begin : ring_slot
            localparam int SLOT = group * RING_GROUP + member;
            logic clock;
            logic [1:0] entry;

            sg13g2_lgcp_1 gate (.CLK(group_clock), .GATE(slot_change[SLOT]), .GCLK(clock));

            always_ff @(posedge clock or negedge RST_N) begin
                if (!RST_N)
                    entry <= 2'd0;
                else
                    entry <= step_skips;
            end

            assign ring[SLOT] = entry;
        end
    end

    // READ STROBES
    localparam int STROBES = 6;
    logic [STROBES-1:0] strobe;
    logic [STROBES-1:0] strobe_next;

    assign strobe_next = {step_next, adc_next, rtop_next, arstw_next, arst_next};
    assign {step, ADC_SAMPLE, RTOP, ARSTW, ARST} = strobe;

    for (genvar bit_index = 0; bit_index < STROBES; bit_index++) begin : strobe_gate
        // ARST and ARSTW are high in reset
        localparam logic RESET_VALUE = (bit_index <= 1);
        logic clock;
        logic value;

        sg13g2_lgcp_1 gate (.CLK(SCLK), .GATE(strobe_next[bit_index] != value), .GCLK(clock));

        always_ff @(posedge clock or negedge RST_N) begin
            if (!RST_N)
                value <= RESET_VALUE;
            else
                value <= strobe_next[bit_index];
        end

        assign strobe[bit_index] = value;
    end

    // READ SELECT
    // RSEL has a gate of its own on SCLK, since a second gate would take it
    // past its window after the rising edge.
    logic rsel_clock;

    sg13g2_lgcp_1 rsel_gate (.CLK(SCLK), .GATE(rsel_next != RSEL), .GCLK(rsel_clock));

    always_ff @(posedge rsel_clock or negedge RST_N) begin
        if (!RST_N)
            RSEL <= '0;
        else
            RSEL <= rsel_next;
    end

    // RARE CHANGES
    // The queue, the read address and the reject count change a few times a
    // read, behind one first-level gate.
    logic queue_change;
    logic read_change;
    logic count_change;
    logic rare_clock;

    assign queue_change = {queue_next, count_next} != {queue, queue_count};
    assign read_change = {cell_next, reading_next} != {READ_ADDR, BUSY};
    assign count_change = {rejects_next, primed_next} != {REJECTS, primed};

    sg13g2_lgcp_1 rare_gate (
        .CLK  (SCLK),
        .GATE (queue_change || read_change || count_change),
        .GCLK (rare_clock)
    );

    // QUEUE
    logic queue_clock;

    sg13g2_lgcp_1 queue_gate (.CLK(rare_clock), .GATE(queue_change), .GCLK(queue_clock));

    always_ff @(posedge queue_clock or negedge RST_N) begin
        if (!RST_N) begin
            queue <= '0;
            queue_count <= 2'd0;
        end else begin
            queue <= queue_next;
            queue_count <= count_next;
        end
    end

    // READ ADDRESS
    logic read_clock;

    sg13g2_lgcp_1 read_gate (.CLK(rare_clock), .GATE(read_change), .GCLK(read_clock));

    always_ff @(posedge read_clock or negedge RST_N) begin
        if (!RST_N) begin
            READ_ADDR <= 4'd0;
            BUSY <= 1'b0;
        end else begin
            READ_ADDR <= cell_next;
            BUSY <= reading_next;
        end
    end

    // REJECT COUNT
    logic count_clock;

    sg13g2_lgcp_1 count_gate (.CLK(rare_clock), .GATE(count_change), .GCLK(count_clock));

    always_ff @(posedge count_clock or negedge RST_N) begin
        if (!RST_N) begin
            REJECTS <= 8'd0;
            primed <= 1'b0;
        end else begin
            REJECTS <= rejects_next;
            primed <= primed_next;
        end
    end

endmodule
