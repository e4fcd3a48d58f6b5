// Real-number model of one datpipe channel, from the cell switches to VOUT.

`timescale 1ns/1ps

module dp_channel_model (
    input  real         VIN,
    input  logic        SCLK,
    input  logic [15:0] WSEL,
    input  logic [15:0] RSEL,
    input  logic        RTOP,
    input  logic        ARST,
    input  logic        ARSTW,
    output real         VOUT
);

    localparam int CELLS = 16;

    // PARAMETERS
    // Nominal values; +model=FILE replaces them with a characterised set, one "name value" a line.
    real vdd = 1.2;
    real vb = 0.5;                  // bottom plate of the cell being read
    real write_delay = 5.0;         // ns, SCLK to SCLK_D, which closes the sample switch
    real write_tau = 1.0;           // ns, sample switch and source
    real droop = 0.0;               // V/us at the cell, held sample
    real offset = 0.45;             // V, output for a sample at VB
    real gain [CELLS];              // Cs/Cf of each cell
    real pedestal [CELLS];          // V at the output, each cell against the mean
    real reset_level = 0.45;        // V, VOUT while ARST is high
    real release_step = 0.0;        // V, VOUT step when ARST opens
    real reset_tau = 10.0;          // ns
    real slew = 0.01;               // V/ns
    real read_tau = 20.0;           // ns, closed read loop
    real write_noise = 0.0;         // V rms at the cell, kT/Cs
    real reset_noise = 0.0;         // V rms at the output, frozen when ARST opens
    real loop_noise = 0.0;          // V rms at the output, one draw a read

    bit noise_on = 1'b0;            // +noise=1
    int unsigned state = 32'd1;     // +seed=N

    // CELL STATE
    real bottom [CELLS];            // bottom plate while the sample switch is closed
    real stored [CELLS];            // sampled input of each cell
    real written_at [CELLS];        // ns, instant of the last sample
    logic sclk_delayed = 1'b0;     // SCLK_D
    real input_since;               // ns, last update of the bottom plates

    // OUTPUT STATE
    // VOUT moves from start toward target from the instant since, by slewing and then by the loop.
    real start;
    real target;
    real since;
    real tau;
    int  reading = -1;              // cell whose top plate is on READ
    real frozen_offset = 0.0;       // reset noise of the present read

    // RANDOM NUMBERS
    // xorshift32, so that Icarus and Verilator draw the same sequence from one seed.
    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return (real'(state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real normal(input real sigma);
        if (!noise_on || sigma == 0.0)
            return 0.0;
        return sigma * $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // PARAMETER FILE
    task automatic load(input string path);
        int file;
        int found;
        int index;
        string name;
        real value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dp_channel_model: cannot open %s", path);
        while (!$feof(file)) begin
            found = $fscanf(file, "%s %f\n", name, value);
            if (found != 2) begin
                if (!$feof(file))
                    $fatal(1, "dp_channel_model: unreadable line in %s", path);
            end else if ($sscanf(name, "gain%d", index) == 1 && index >= 0 && index < CELLS)
                gain[index] = value;
            else if ($sscanf(name, "pedestal%d", index) == 1 && index >= 0 && index < CELLS)
                pedestal[index] = value;
            else if (name == "vdd")
                vdd = value;
            else if (name == "vb")
                vb = value;
            else if (name == "write_delay")
                write_delay = value;
            else if (name == "write_tau")
                write_tau = value;
            else if (name == "droop")
                droop = value;
            else if (name == "offset")
                offset = value;
            else if (name == "reset_level")
                reset_level = value;
            else if (name == "release_step")
                release_step = value;
            else if (name == "reset_tau")
                reset_tau = value;
            else if (name == "slew")
                slew = value;
            else if (name == "read_tau")
                read_tau = value;
            else if (name == "write_noise")
                write_noise = value;
            else if (name == "reset_noise")
                reset_noise = value;
            else if (name == "loop_noise")
                loop_noise = value;
            else
                $fatal(1, "dp_channel_model: unknown parameter %s in %s", name, path);
        end
        $fclose(file);
    endtask

    initial begin
        string path;
        int unsigned seed;

        for (int k = 0; k < CELLS; k++) begin
            gain[k] = 0.5;
            pedestal[k] = 0.0;
            written_at[k] = 0.0;
        end
        if ($value$plusargs("model=%s", path))
            load(path);
        if ($value$plusargs("noise=%d", seed))
            noise_on = seed != 0;
        if ($value$plusargs("seed=%d", seed))
            state = (seed == 0) ? 32'd1 : seed;
        for (int k = 0; k < CELLS; k++) begin
            bottom[k] = vdd;
            stored[k] = vdd;
        end
        input_since = 0.0;
        start = reset_level;
        target = reset_level;
        since = 0.0;
        tau = reset_tau;
        VOUT = reset_level;
    end

    // WRITE
    // A bottom plate follows VIN through the sample switch while WSEL, SCLK and SCLK_D are high
    // (S_w closed too), and the sample is the bottom plate when S_w opens on the falling SCLK edge.
    // S_hold parks every other bottom plate at VDD, so a track starts from there.
    logic        sclk_now = 1'b0;
    logic        delayed_now = 1'b0;
    logic [15:0] wsel_now = '0;
    logic [15:0] rsel_now = '0;

    always @(SCLK)
        sclk_delayed <= #(write_delay) SCLK;

    function automatic bit tracking(input int k);
        return wsel_now[k] && !rsel_now[k] && sclk_now && delayed_now;
    endfunction

    task automatic follow_input();
        real decay;
        decay = $exp(-($realtime - input_since) / write_tau);
        for (int k = 0; k < CELLS; k++)
            if (tracking(k))
                bottom[k] = VIN + (bottom[k] - VIN) * decay;
        input_since = $realtime;
    endtask

    // VIN is taken as constant between its events, so a ramp must be fed in small steps.
    always @(VIN)
        follow_input();

    always @(SCLK or sclk_delayed or WSEL or RSEL) begin
        follow_input();
        for (int k = 0; k < CELLS; k++)
            if (tracking(k) && !SCLK) begin
                stored[k] = bottom[k] + normal(write_noise);
                written_at[k] = $realtime;
            end
        sclk_now = SCLK;
        delayed_now = sclk_delayed;
        wsel_now = WSEL;
        rsel_now = RSEL;
        for (int k = 0; k < CELLS; k++)
            if (!tracking(k))
                bottom[k] = vdd;
    end

    // READ
    function automatic real level(input real now);
        real step;
        real size;
        real slewing;
        real time_left;

        step = target - start;
        size = (step < 0.0) ? -step : step;
        slewing = (size > slew * tau) ? (size - slew * tau) / slew : 0.0;
        if (now - since < slewing)
            return start + (step > 0.0 ? 1.0 : -1.0) * slew * (now - since);
        time_left = now - since - slewing;
        return target - (step - (step > 0.0 ? 1.0 : -1.0) * slew * slewing) * $exp(-time_left / tau);
    endfunction

    task automatic move(input real new_target, input real new_tau);
        start = level($realtime);
        target = new_target;
        since = $realtime;
        tau = new_tau;
    endtask

    function automatic int selected();
        int found = -1;
        for (int k = 0; k < CELLS; k++)
            if (RSEL[k])
                found = (found == -1) ? k : -2;
        return found;
    endfunction

    // ARST clears Cf toward the reset level, and the reset noise freezes when it opens. The
    // transfer of a cell starts when RTOP closes S_r with the bottom plate already at VB.
    logic reset_now = 1'b1;

    always @(ARST or ARSTW or RTOP or RSEL) begin
        int k;
        real sample;
        k = selected();
        if (ARST || ARSTW) begin
            reading = -1;
            frozen_offset = 0.0;
            if (target != reset_level)
                move(reset_level, reset_tau);
        end else begin
            if (reset_now) begin
                frozen_offset = normal(reset_noise);
                move(reset_level + release_step + frozen_offset, reset_tau);
            end
            if (RTOP && k >= 0 && reading != k) begin
                reading = k;
                sample = stored[k] - droop * ($realtime - written_at[k]) * 1e-3;
                move(offset + gain[k] * (sample - vb) + pedestal[k] + frozen_offset + normal(loop_noise), read_tau);
            end else if (!RTOP) begin
                // S_r open: Cf keeps its charge.
                reading = -1;
            end
        end
        reset_now = ARST || ARSTW;
    end

    // OUTPUT
    // VOUT is exact at every SCLK edge and within 0.5 ns elsewhere.
    always #(0.5) VOUT = level($realtime);

    always @(SCLK)
        VOUT = level($realtime);

endmodule
