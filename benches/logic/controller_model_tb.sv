`timescale 1ns/1ps

module controller_model_tb;

    localparam real HALF_PERIOD = 48.075;    // 10.4 MHz SCLK
    localparam int  MAX_CROSSINGS = 1024;
    localparam int  MAX_READS = 256;
    localparam int  LATENCY = 12;
    localparam int  READ_LENGTH = 10;
    localparam int  MAX_HELD = 3;
    localparam real TOLERANCE = 1e-3;        // V at VOUT, noise off
    localparam real RESET_LEVEL = 0.45;
    localparam int  SEGMENT = 1000;          // crossings between resets of the random run
    localparam int  QUIET = 40;              // crossings without trigger at the end of a segment
    localparam int  PERMILLE = 150;          // trigger probability of the random run
    localparam int unsigned SEED = 32'd20240613;
    localparam int  LEVELS = 30;
    localparam int  STRIDE = 11;

    // decisions
    localparam int FREE = 0;
    localparam int ACCEPT = 1;
    localparam int EARLY = 2;
    localparam int FULL = 3;
    localparam int REWRITTEN = 4;
    localparam int ANY = 5;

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
    real         VIN = 0.6;
    real         VOUT;

    dp_controller dut (
        .SCLK(SCLK), .RST_N(RST_N), .TRIGGER(TRIGGER), .WSEL(WSEL), .RSEL(RSEL), .RTOP(RTOP),
        .ARST(ARST), .ARSTW(ARSTW), .ADC_SAMPLE(ADC_SAMPLE), .READ_ADDR(READ_ADDR), .BUSY(BUSY),
        .REJECTS(REJECTS)
    );

    dp_channel_model channel (
        .VIN(VIN), .SCLK(SCLK), .WSEL(WSEL), .RSEL(RSEL), .RTOP(RTOP), .ARST(ARST), .ARSTW(ARSTW),
        .VOUT(VOUT)
    );

    always #(HALF_PERIOD) SCLK = ~SCLK;

    // BENCH RECORD
    bit  trigger_in [MAX_CROSSINGS];        // trigger driven in crossing c
    int  expect_decision [MAX_CROSSINGS];
    int  wrote [MAX_CROSSINGS];             // cell written in crossing c, from WSEL
    real vin_of [MAX_CROSSINGS];            // VIN driven in crossing c
    int  read_trigger [MAX_READS];
    int  read_cell [MAX_READS];
    int  read_start [MAX_READS];
    bit  read_sampled [MAX_READS];
    int  read_count;
    int  reject_count;
    int  previous_rejects;
    int  expect_cells [$];
    int  level_phase;

    int  failures = 0;
    int  runs = 0;
    int  reads_checked = 0;
    int  rejects_checked = 0;
    int  accepts = 0;
    int  early_rejects = 0;
    int  full_rejects = 0;
    int  rewritten_rejects = 0;
    string case_name;
    int unsigned random_state = SEED;

    task automatic fail(input string message);
        failures++;
        if (failures <= 40)
            $display("FAIL %s run %0d t=%0t: %s", case_name, runs, $time, message);
    endtask

    // xorshift32, so that Icarus and Verilator drive the same stimulus
    function automatic int unsigned next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    // INPUT LEVELS
    // Thirty levels 20 mV apart in 0.3 to 0.9 V, none at VB, taken with a stride prime to
    // thirty. Any two crossings less than thirty apart get different levels, so a read of a
    // wrong cell, a stale sample or a read that never transferred is off by 10 mV or more.
    function automatic real input_level(input int c);
        int step;
        step = (STRIDE * c + level_phase) % LEVELS;
        if (step >= 10)
            step++;
        return 0.3 + 0.02 * step;
    endfunction

    function automatic real ideal_output(input real sample);
        return 0.45 + 0.5 * (sample - 0.5);
    endfunction

    function automatic real distance(input real a, input real b);
        return (a > b) ? a - b : b - a;
    endfunction

    function automatic string decision_name(input int decision);
        case (decision)
            ACCEPT: return "accept";
            EARLY: return "early reject";
            FULL: return "full reject";
            REWRITTEN: return "rewritten reject";
            default: return "no decision";
        endcase
    endfunction

    // BOOKKEEPING OF HELD CELLS
    // Reads start in order, so every search stops at the first read released before the crossing.
    function automatic bit is_held(input int target_cell, input int crossing);
        for (int i = read_count - 1; i >= 0 && crossing < read_start[i] + READ_LENGTH; i--)
            if (read_cell[i] == target_cell && read_trigger[i] + 1 <= crossing
                && crossing < read_start[i] + READ_LENGTH)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic int held_count(input int crossing);
        int count = 0;
        for (int i = read_count - 1; i >= 0 && crossing < read_start[i] + READ_LENGTH; i--)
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

    function automatic int active_read(input int crossing);
        for (int i = read_count - 1; i >= 0 && crossing < read_start[i] + READ_LENGTH; i--)
            if (read_start[i] <= crossing)
                return i;
        return -1;
    endfunction

    // The rules of the controller, in the order the rejects are counted.
    function automatic int expected_decision(input int t);
        int target;
        if (t < LATENCY)
            return EARLY;
        if (held_count(t + 1) >= MAX_HELD)
            return FULL;
        target = wrote[t - LATENCY];
        for (int k = t - LATENCY + 1; k <= t; k++)
            if (wrote[k] == target)
                return REWRITTEN;
        return ACCEPT;
    endfunction

    task automatic check_known(input string where);
        if ((^{WSEL, RSEL, RTOP, ARST, ARSTW, ADC_SAMPLE, READ_ADDR, BUSY, REJECTS}) === 1'bx)
            fail($sformatf("unknown output %s: WSEL=%b RSEL=%b RTOP=%b ARST=%b ARSTW=%b ADC_SAMPLE=%b READ_ADDR=%b BUSY=%b REJECTS=%b",
                           where, WSEL, RSEL, RTOP, ARST, ARSTW, ADC_SAMPLE, READ_ADDR, BUSY, REJECTS));
    endtask

    task automatic check_reset_values();
        check_known("in reset");
        if (WSEL !== 16'd0 || RSEL !== 16'd0 || RTOP !== 1'b0 || ARST !== 1'b1 || ARSTW !== 1'b1
            || ADC_SAMPLE !== 1'b0 || READ_ADDR !== 4'd0 || BUSY !== 1'b0 || REJECTS !== 8'd0)
            fail("outputs in reset are not at their reset values");
    endtask

    // CROSSING CHECKS
    // Called just after the rising edge that starts crossing c.
    task automatic check_crossing(input int c);
        int t;
        int decision;
        int previous_start;
        bit accepted;
        int expected_cell;
        int active;
        int r;

        check_known($sformatf("in crossing %0d", c));

        // trigger decision of the previous crossing
        if (c >= 1 && trigger_in[c-1]) begin
            t = c - 1;
            decision = expected_decision(t);

            accepted = (int'(REJECTS) == previous_rejects) && previous_rejects != 255;
            if (previous_rejects == 255)
                accepted = decision == ACCEPT;
            if (!accepted && int'(REJECTS) != previous_rejects + 1 && previous_rejects != 255)
                fail($sformatf("REJECTS moved from %0d to %0d on one trigger", previous_rejects, REJECTS));
            if (accepted != (decision == ACCEPT))
                fail($sformatf("trigger in crossing %0d %s, bench expected %s",
                               t, accepted ? "accepted" : "rejected", decision_name(decision)));
            if (expect_decision[t] != ANY && expect_decision[t] != decision)
                fail($sformatf("trigger in crossing %0d must be %s, the rules give %s",
                               t, decision_name(expect_decision[t]), decision_name(decision)));

            if (accepted) begin
                previous_start = (read_count == 0) ? -READ_LENGTH : read_start[read_count-1];
                read_trigger[read_count] = t;
                read_cell[read_count] = wrote[t - LATENCY];
                read_start[read_count] = (c > previous_start + READ_LENGTH) ? c : previous_start + READ_LENGTH;
                read_sampled[read_count] = 1'b0;
                read_count++;
                accepts++;
            end else begin
                reject_count++;
                rejects_checked++;
                case (decision)
                    EARLY: early_rejects++;
                    FULL: full_rejects++;
                    REWRITTEN: rewritten_rejects++;
                    default: ;
                endcase
            end
        end else if (c >= 1 && int'(REJECTS) != previous_rejects) begin
            fail($sformatf("REJECTS moved from %0d to %0d with no trigger", previous_rejects, REJECTS));
        end
        previous_rejects = int'(REJECTS);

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
        active = active_read(c);
        if (active < 0) begin
            if (BUSY !== 1'b0 || ARST !== 1'b1 || ARSTW !== 1'b1 || RSEL !== 16'd0 || RTOP !== 1'b0 || ADC_SAMPLE !== 1'b0)
                fail($sformatf("read outputs active in idle crossing %0d", c));
        end else begin
            r = c - read_start[active];
            if (BUSY !== 1'b1 || int'(READ_ADDR) != read_cell[active])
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
    endtask

    // ADC SAMPLE
    // Called 1 ps after the falling SCLK edge of crossing c.
    task automatic check_sample(input int c);
        int active;
        int t;
        real expected;

        check_known("after falling edge");
        active = (ADC_SAMPLE === 1'b1) ? active_read(c) : -1;
        if (ADC_SAMPLE === 1'b1 && active < 0)
            fail($sformatf("ADC_SAMPLE in crossing %0d with no read running", c));

        if (active >= 0) begin
            t = read_trigger[active];
            if (last_writer(int'(READ_ADDR), c) != t - LATENCY)
                fail($sformatf("read of cell %0d for trigger %0d holds crossing %0d, expected %0d",
                               READ_ADDR, t, last_writer(int'(READ_ADDR), c), t - LATENCY));
            expected = ideal_output(vin_of[t - LATENCY]);
            if (distance(VOUT, expected) > TOLERANCE)
                fail($sformatf("read of cell %0d for trigger %0d: VOUT %.4f V, expected %.4f V from crossing %0d",
                               READ_ADDR, t, VOUT, expected, t - LATENCY));
            if (read_sampled[active])
                fail($sformatf("read for trigger %0d sampled twice", t));
            read_sampled[active] = 1'b1;
            reads_checked++;
        end
    endtask

    // RUN CONTROL
    task automatic clear_record();
        for (int c = 0; c < MAX_CROSSINGS; c++) begin
            trigger_in[c] = 1'b0;
            expect_decision[c] = FREE;
            wrote[c] = -1;
            vin_of[c] = 0.0;
        end
        read_count = 0;
        reject_count = 0;
        previous_rejects = 0;
        expect_cells.delete();
        level_phase = int'(next_random() % LEVELS);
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
            VIN = input_level(c);
            vin_of[c] = VIN;
            #19 TRIGGER = trigger_in[c];
            @(negedge SCLK);
            #0.001 check_sample(c);
        end
        TRIGGER = 1'b0;
    endtask

    task automatic finish_run();
        for (int i = 0; i < read_count; i++)
            if (!read_sampled[i])
                fail($sformatf("read for trigger %0d never sampled", read_trigger[i]));
        if (int'(REJECTS) != ((reject_count > 255) ? 255 : reject_count))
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
    task automatic hold_three();
        trigger(20, ACCEPT);
        trigger(21, ACCEPT);
        trigger(22, ACCEPT);
    endtask

    task automatic sequence_sweep();
        for (int k = 23; k <= 60; k++) begin
            clear_record();
            hold_three();
            trigger(k, (k >= 30) ? ACCEPT : FULL);
            apply_reset();
            run_crossings(80);
            finish_run();
        end
    endtask

    // Cell 8 is released in crossing 31, so the trigger in 31 takes cell 3 and the
    // triggers in 35 and 38 find three cells held until crossing 41.
    task automatic sequence_held();
        clear_record();
        hold_three();
        trigger(31, ACCEPT);
        trigger(35, FULL);
        trigger(38, FULL);
        expect_cells = '{8, 9, 10, 3};
        apply_reset();
        run_crossings(70);
        finish_run();
    endtask

    // Holds and releases within one lap skip four cells, so cell 11 written
    // in crossing 39 is rewritten in 51 and the trigger in 51 must be refused.
    task automatic age_triggers();
        clear_record();
        trigger(20, ACCEPT);
        trigger(24, ACCEPT);
        trigger(25, ACCEPT);
        trigger(31, ACCEPT);
        trigger(41, ACCEPT);
        trigger(51, REWRITTEN);
        expect_cells = '{8, 12, 13, 3, 0};
    endtask

    task automatic age_run();
        run_crossings(80);
        if (wrote[39] != 11 || wrote[51] != 11)
            fail($sformatf("crossings 39 and 51 wrote cells %0d and %0d, expected 11 and 11",
                           wrote[39], wrote[51]));
        finish_run();
    endtask

    task automatic sequence_age();
        age_triggers();
        apply_reset();
        age_run();
    endtask

    task automatic sequence_early();
        clear_record();
        for (int c = 0; c < LATENCY; c++)
            trigger(c, EARLY);
        trigger(LATENCY, ACCEPT);
        expect_cells = '{0};
        apply_reset();
        run_crossings(40);
        if (int'(REJECTS) != LATENCY)
            fail($sformatf("REJECTS=%0d after the first %0d crossings", REJECTS, LATENCY));
        finish_run();
    endtask

    // With a trigger in every crossing the reads run back to back from crossing 13, so
    // exactly 41 finish in 420 crossings and the other 359 triggers saturate REJECTS.
    task automatic sequence_saturate();
        clear_record();
        for (int c = 0; c < 400; c++)
            trigger(c, (c < LATENCY) ? EARLY : ANY);
        apply_reset();
        run_crossings(420);
        if (int'(REJECTS) != 255)
            fail($sformatf("REJECTS=%0d after %0d rejected triggers, expected 255", REJECTS, reject_count));
        if (read_count != 41)
            fail($sformatf("%0d reads in the saturate run, expected 41", read_count));
        for (int i = 1; i < read_count; i++)
            if (read_start[i] != read_start[i-1] + READ_LENGTH)
                fail($sformatf("read %0d starts in crossing %0d, %0d after the one before",
                               i, read_start[i], read_start[i] - read_start[i-1]));
        finish_run();
    endtask

    // TRIGGER is unknown while reset is asserted, and reset is asserted again in
    // read phase 5 of the trigger in 20, with RTOP closed and VOUT settled.
    task automatic sequence_reset();
        int read_index;
        real expected;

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
        trigger(20, ACCEPT);
        trigger(21, ACCEPT);
        run_crossings(27);

        read_index = active_read(26);
        if (read_index != 0 || 26 - read_start[0] != 5)
            fail("the read of the trigger in 20 is not in phase 5 in crossing 26");
        expected = ideal_output(vin_of[20 - LATENCY]);
        if (distance(VOUT, expected) > TOLERANCE || distance(VOUT, RESET_LEVEL) < 0.005)
            fail($sformatf("VOUT %.4f V before the reset, expected %.4f V away from the reset level",
                           VOUT, expected));
        runs++;

        #7 RST_N = 1'b0;
        TRIGGER = 1'bx;
        #1 check_reset_values();
        @(posedge SCLK);
        #1 check_reset_values();
        TRIGGER = 1'b0;
        @(negedge SCLK);
        #0.001;
        if (distance(VOUT, RESET_LEVEL) > TOLERANCE)
            fail($sformatf("VOUT %.4f V in reset, expected the reset level %.4f V", VOUT, RESET_LEVEL));
        check_reset_values();
        age_triggers();
        RST_N = 1'b1;
        age_run();
    endtask

    // Triggers are drawn in every crossing but the last QUIET of each segment, so that
    // every accepted read finishes before the next reset.
    task automatic sequence_random(input int crossings);
        int length;
        for (int done = 0; done < crossings; done += SEGMENT) begin
            length = (crossings - done < SEGMENT) ? crossings - done : SEGMENT;
            clear_record();
            for (int c = 0; c < length - QUIET; c++)
                if (next_random() % 1000 < PERMILLE)
                    trigger(c, ANY);
            apply_reset();
            run_crossings(length);
            finish_run();
        end
        if (accepts == 0 || early_rejects == 0 || full_rejects == 0 || rewritten_rejects == 0)
            fail($sformatf("the random run left a decision unexercised: %0d accepts, %0d early, %0d full, %0d rewritten",
                           accepts, early_rejects, full_rejects, rewritten_rejects));
    endtask

    initial begin
        int crossings;

        if (!$value$plusargs("case=%s", case_name))
            case_name = "age";
        if (!$value$plusargs("crossings=%d", crossings))
            crossings = 20000;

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
        else if (case_name == "random") begin
            if (crossings < SEGMENT)
                fail($sformatf("%0d crossings, the random run needs %0d or more", crossings, SEGMENT));
            else
                sequence_random(crossings);
        end else
            fail($sformatf("unknown case %s", case_name));
        if (runs != 0 && reads_checked == 0)
            fail("no read checked");

        if (case_name == "random")
            $display("TRIGGERS case=%s seed=%0d probability=%0d/1000 crossings=%0d segment=%0d quiet=%0d accepts=%0d early=%0d full=%0d rewritten=%0d",
                     case_name, SEED, PERMILLE, crossings, SEGMENT, QUIET, accepts, early_rejects, full_rejects, rewritten_rejects);
        $display("RESULT case=%s runs=%0d reads=%0d rejects=%0d failures=%0d",
                 case_name, runs, reads_checked, rejects_checked, failures);
        if (failures != 0)
            $fatal(1, "controller_model_tb: %0d failures", failures);
        $finish;
    end

endmodule
