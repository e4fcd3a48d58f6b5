`timescale 1ns/1ps

module controller_tb;

    localparam real HALF_PERIOD = 48.075;    // 10.4 MHz SCLK
    localparam int  MAX_CROSSINGS = 512;
    localparam int  MAX_READS = 128;
    localparam int  LATENCY = 12;
    localparam int  READ_LENGTH = 10;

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

    dp_controller dut (.*);

    always #(HALF_PERIOD) SCLK = ~SCLK;

    // BENCH RECORD
    bit  trigger_in [MAX_CROSSINGS];        // trigger driven in crossing c
    int  expect_decision [MAX_CROSSINGS];   // 0 free, 1 accept, 2 reject
    int  wrote [MAX_CROSSINGS];             // cell written in crossing c, from WSEL
    int  read_trigger [MAX_READS];
    int  read_cell [MAX_READS];
    int  read_start [MAX_READS];
    int  read_sampled [MAX_READS];
    int  read_count;
    int  reject_count;
    int  previous_rejects;
    int  expect_cells [$];

    int  failures = 0;
    int  runs = 0;
    int  reads_checked = 0;
    string case_name;

    task automatic fail(input string message);
        failures++;
        if (failures <= 40)
            $display("FAIL %s run %0d t=%0t: %s", case_name, runs, $time, message);
    endtask

    function automatic int one_hot_index(input logic [15:0] value);
        int index = -1;
        for (int i = 0; i < 16; i++)
            if (value[i]) begin
                if (index >= 0)
                    return -2;
                index = i;
            end
        return index;
    endfunction

    function automatic bit is_held(input int target_cell, input int crossing);
        for (int i = 0; i < read_count; i++)
            if (read_cell[i] == target_cell && read_trigger[i] + 1 <= crossing
                && crossing < read_start[i] + READ_LENGTH)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic int held_count(input int crossing);
        int count = 0;
        for (int i = 0; i < read_count; i++)
            if (read_trigger[i] + 1 <= crossing && crossing < read_start[i] + READ_LENGTH)
                count++;
        return count;
    endfunction

    function automatic int last_writer(input int target_cell, input int crossing);
        for (int c = crossing; c >= 0; c--)
            if (wrote[c] == target_cell)
                return c;
        return -1;
    endfunction

    task automatic check_known(input string where);
        if ((^{WSEL, RSEL, RTOP, ARST, ARSTW, ADC_SAMPLE, READ_ADDR, BUSY, REJECTS}) === 1'bx)
            fail($sformatf("unknown output %s: WSEL=%b RSEL=%b RTOP=%b ARST=%b ARSTW=%b ADC_SAMPLE=%b READ_ADDR=%b BUSY=%b REJECTS=%b",
                           where, WSEL, RSEL, RTOP, ARST, ARSTW, ADC_SAMPLE, READ_ADDR, BUSY, REJECTS));
    endtask

    task automatic check_reset_values();
        check_known("in reset");
        if (WSEL !== 16'd0 || RSEL !== 16'd0 || RTOP !== 1'b0 || ARST !== 1'b1 || ARSTW !== 1'b1
            || ADC_SAMPLE !== 1'b0 || BUSY !== 1'b0 || REJECTS !== 8'd0)
            fail("outputs in reset are not at their reset values");
    endtask

    // CROSSING CHECKS
    // Called just after the rising edge that starts crossing c.
    task automatic check_crossing(input int c);
        int t;
        int target;
        int previous_start;
        bit accept_model;
        bit accepted;
        int expected_cell;
        int active;
        int r;

        check_known($sformatf("in crossing %0d", c));

        // trigger decision of the previous crossing
        if (c >= 1 && trigger_in[c-1]) begin
            t = c - 1;
            accept_model = t >= LATENCY && held_count(c) < 3;
            if (accept_model) begin
                target = wrote[t - LATENCY];
                for (int k = t - LATENCY + 1; k <= t; k++)
                    if (wrote[k] == target)
                        accept_model = 1'b0;
            end

            accepted = (REJECTS == previous_rejects) && previous_rejects != 255;
            if (previous_rejects == 255)
                accepted = accept_model;
            if (!accepted && REJECTS != previous_rejects + 1 && previous_rejects != 255)
                fail($sformatf("REJECTS moved from %0d to %0d on one trigger", previous_rejects, REJECTS));
            if (accepted != accept_model)
                fail($sformatf("trigger in crossing %0d %s, bench expected the opposite",
                               t, accepted ? "accepted" : "rejected"));
            if (expect_decision[t] == 1 && !accepted)
                fail($sformatf("trigger in crossing %0d must be accepted", t));
            if (expect_decision[t] == 2 && accepted)
                fail($sformatf("trigger in crossing %0d must be rejected", t));

            if (accepted) begin
                previous_start = (read_count == 0) ? -READ_LENGTH : read_start[read_count-1];
                read_trigger[read_count] = t;
                read_cell[read_count] = wrote[t - LATENCY];
                read_start[read_count] = (c > previous_start + READ_LENGTH) ? c : previous_start + READ_LENGTH;
                read_sampled[read_count] = 0;
                read_count++;
            end else begin
                reject_count++;
            end
        end else if (c >= 1 && REJECTS != previous_rejects) begin
            fail($sformatf("REJECTS moved from %0d to %0d with no trigger", previous_rejects, REJECTS));
        end
        previous_rejects = REJECTS;

        // write pointer
        wrote[c] = one_hot_index(WSEL);
        if (wrote[c] < 0)
            fail($sformatf("WSEL %b is not one-hot", WSEL));
        expected_cell = 0;
        if (c >= 1) begin
            expected_cell = (wrote[c-1] + 1) % 16;
            while (is_held(expected_cell, c))
                expected_cell = (expected_cell + 1) % 16;
        end
        if (wrote[c] != expected_cell)
            fail($sformatf("crossing %0d writes cell %0d, expected %0d", c, wrote[c], expected_cell));
        if (wrote[c] >= 0 && is_held(wrote[c], c))
            fail($sformatf("crossing %0d writes held cell %0d", c, wrote[c]));
        if ((WSEL & RSEL) != 16'd0)
            fail("WSEL and RSEL select the same cell");

        // read sequence
        active = -1;
        for (int i = 0; i < read_count; i++)
            if (read_start[i] <= c && c < read_start[i] + READ_LENGTH)
                active = i;
        if (active < 0) begin
            if (BUSY !== 1'b0 || ARST !== 1'b1 || ARSTW !== 1'b1 || RSEL !== 16'd0 || RTOP !== 1'b0 || ADC_SAMPLE !== 1'b0)
                fail($sformatf("read outputs active in idle crossing %0d", c));
        end else begin
            r = c - read_start[active];
            if (BUSY !== 1'b1 || READ_ADDR != read_cell[active])
                fail($sformatf("crossing %0d: BUSY=%b READ_ADDR=%0d, expected cell %0d",
                               c, BUSY, READ_ADDR, read_cell[active]));
            if (ARST !== (r <= 1))
                fail($sformatf("ARST=%b in read phase %0d", ARST, r));
            if (ARSTW !== (r == 0))
                fail($sformatf("ARSTW=%b in read phase %0d", ARSTW, r));
            if (RSEL !== ((r >= 2 && r <= 8) ? 16'd1 << read_cell[active] : 16'd0))
                fail($sformatf("RSEL=%b in read phase %0d of cell %0d", RSEL, r, read_cell[active]));
            if (RTOP !== (r >= 3 && r <= 7))
                fail($sformatf("RTOP=%b in read phase %0d", RTOP, r));
            if (ADC_SAMPLE !== (r == 6))
                fail($sformatf("ADC_SAMPLE=%b in read phase %0d", ADC_SAMPLE, r));
        end

        // sample age at the ADC sample
        if (ADC_SAMPLE === 1'b1 && active >= 0) begin
            if (last_writer(READ_ADDR, c) != read_trigger[active] - LATENCY)
                fail($sformatf("read of cell %0d for trigger %0d holds crossing %0d, expected %0d",
                               READ_ADDR, read_trigger[active], last_writer(READ_ADDR, c),
                               read_trigger[active] - LATENCY));
            read_sampled[active] = 1;
            reads_checked++;
        end
    endtask

    // RUN CONTROL
    task automatic clear_record();
        for (int c = 0; c < MAX_CROSSINGS; c++) begin
            trigger_in[c] = 1'b0;
            expect_decision[c] = 0;
            wrote[c] = -1;
        end
        read_count = 0;
        reject_count = 0;
        previous_rejects = 0;
        expect_cells.delete();
    endtask

    task automatic apply_reset();
        @(negedge SCLK);
        TRIGGER = 1'b0;
        RST_N = 1'b0;
        #1 check_reset_values();
        @(posedge SCLK);
        #1 check_reset_values();
        @(negedge SCLK);
        RST_N = 1'b1;
    endtask

    task automatic run_crossings(input int count);
        for (int c = 0; c < count; c++) begin
            @(posedge SCLK);
            #1 check_crossing(c);
            #19 TRIGGER = trigger_in[c];
            @(negedge SCLK);
            #1 check_known("after falling edge");
        end
        TRIGGER = 1'b0;
    endtask

    task automatic finish_run(input int count);
        for (int i = 0; i < read_count; i++)
            if (!read_sampled[i])
                fail($sformatf("read for trigger %0d never sampled", read_trigger[i]));
        if (REJECTS != ((reject_count > 255) ? 255 : reject_count))
            fail($sformatf("REJECTS=%0d after %0d rejected triggers", REJECTS, reject_count));
        if (expect_cells.size() != 0) begin
            if (expect_cells.size() != read_count)
                fail($sformatf("%0d reads, expected %0d", read_count, expect_cells.size()));
            for (int i = 0; i < read_count && i < expect_cells.size(); i++)
                if (read_cell[i] != expect_cells[i])
                    fail($sformatf("read %0d of cell %0d, expected %0d", i, read_cell[i], expect_cells[i]));
        end
        runs++;
    endtask

    task automatic trigger(input int crossing, input int decision);
        trigger_in[crossing] = 1'b1;
        expect_decision[crossing] = decision;
    endtask

    // SEQUENCES
    task automatic sequence_sweep();
        for (int k = 23; k <= 60; k++) begin
            clear_record();
            trigger(20, 1);
            trigger(21, 1);
            trigger(22, 1);
            trigger(k, (k >= 30) ? 1 : 2);
            apply_reset();
            run_crossings(80);
            finish_run(80);
        end
    endtask

    task automatic sequence_held();
        clear_record();
        trigger(20, 1);
        trigger(21, 1);
        trigger(22, 1);
        trigger(31, 1);
        trigger(35, 2);
        trigger(38, 2);
        expect_cells = '{8, 9, 10, 3};
        apply_reset();
        run_crossings(70);
        finish_run(70);
    endtask

    // Holds and releases within one lap skip four cells, so cell 11 written
    // in crossing 39 is rewritten in 51 and the trigger in 51 must be refused.
    task automatic sequence_age();
        clear_record();
        trigger(20, 1);
        trigger(24, 1);
        trigger(25, 1);
        trigger(31, 1);
        trigger(41, 1);
        trigger(51, 2);
        expect_cells = '{8, 12, 13, 3, 0};
        apply_reset();
        run_crossings(80);
        if (wrote[39] != 11 || wrote[51] != 11)
            fail($sformatf("crossings 39 and 51 wrote cells %0d and %0d, expected 11 and 11",
                           wrote[39], wrote[51]));
        finish_run(80);
    endtask

    task automatic sequence_early();
        clear_record();
        for (int c = 0; c < LATENCY; c++)
            trigger(c, 2);
        trigger(LATENCY, 1);
        expect_cells = '{0};
        apply_reset();
        run_crossings(40);
        if (REJECTS != LATENCY)
            fail($sformatf("REJECTS=%0d after the first %0d crossings", REJECTS, LATENCY));
        finish_run(40);
    endtask

    task automatic sequence_saturate();
        clear_record();
        for (int c = 0; c < 400; c++)
            trigger_in[c] = 1'b1;
        apply_reset();
        run_crossings(420);
        if (REJECTS != 255)
            fail($sformatf("REJECTS=%0d after %0d rejected triggers, expected 255", REJECTS, reject_count));
        finish_run(420);
    endtask

    // TRIGGER is unknown while reset is asserted, and reset is asserted again
    // in the middle of a read.
    task automatic sequence_reset();
        clear_record();
        TRIGGER = 1'bx;
        RST_N = 1'b0;
        #1 check_reset_values();
        repeat (3) begin
            @(posedge SCLK);
            #1 check_reset_values();
        end
        @(negedge SCLK);
        TRIGGER = 1'b0;
        RST_N = 1'b1;
        trigger(20, 1);
        trigger(21, 1);
        run_crossings(25);
        runs++;

        #7 RST_N = 1'b0;
        #1 check_reset_values();
        TRIGGER = 1'bx;
        @(posedge SCLK);
        #1 check_reset_values();
        TRIGGER = 1'b0;
        @(negedge SCLK);
        RST_N = 1'b1;

        sequence_age();
    endtask

    initial begin
        if (!$value$plusargs("case=%s", case_name))
            case_name = "age";

        if (case_name != "reset") begin
            RST_N = 1'b0;
            #1;
        end

        if (case_name == "sweep")
            sequence_sweep();
        else if (case_name == "held")
            sequence_held();
        else if (case_name == "age")
            sequence_age();
        else if (case_name == "early")
            sequence_early();
        else if (case_name == "saturate")
            sequence_saturate();
        else if (case_name == "reset")
            sequence_reset();
        else
            fail($sformatf("unknown case %s", case_name));

        $display("RESULT case=%s runs=%0d reads=%0d failures=%0d", case_name, runs, reads_checked, failures);
        if (failures != 0)
            $fatal(1, "controller_tb: %0d failures", failures);
        $finish;
    end

endmodule
