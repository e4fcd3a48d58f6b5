// Replays a schedule of control and input events into the channel model and prints VOUT at each sample.

`timescale 1ns/1ps

module model_tb;

    real         vin = 0.6;
    real         vout;
    logic        sclk = 1'b0;
    logic [15:0] wsel = '0;
    logic [15:0] rsel = '0;
    logic        rtop = 1'b0;
    logic        arst = 1'b0;
    logic        arstw = 1'b0;

    dp_channel_model channel (
        .VIN   (vin),
        .SCLK  (sclk),
        .WSEL  (wsel),
        .RSEL  (rsel),
        .RTOP  (rtop),
        .ARST  (arst),
        .ARSTW (arstw),
        .VOUT  (vout)
    );

    // EVENTS
    // One "time_ns line value" a line, in time order. A sample line prints VOUT 1 ps after its time,
    // so that an edge at the same instant has acted.
    initial begin
        string path;
        string name;
        int file;
        int found;
        int index;
        real instant;
        real value;

        if (!$value$plusargs("events=%s", path))
            $fatal(1, "model_tb: no +events=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_tb: cannot open %s", path);
        while (!$feof(file)) begin
            found = $fscanf(file, "%f %s %f\n", instant, name, value);
            if (found != 3)
                $fatal(1, "model_tb: unreadable line in %s", path);
            if (instant < $realtime)
                $fatal(1, "model_tb: event at %f ns is out of order", instant);
            #(instant - $realtime);
            if ($sscanf(name, "wsel%d", index) == 1)
                wsel[index] = value != 0.0;
            else if ($sscanf(name, "rsel%d", index) == 1)
                rsel[index] = value != 0.0;
            else if (name == "vin")
                vin = value;
            else if (name == "sclk")
                sclk = value != 0.0;
            else if (name == "rtop")
                rtop = value != 0.0;
            else if (name == "arst")
                arst = value != 0.0;
            else if (name == "arstw")
                arstw = value != 0.0;
            else if (name == "sample") begin
                #0.001;
                $display("sample %.4f %.9f", $realtime, vout);
            end else if (name == "end")
                $finish;
            else
                $fatal(1, "model_tb: unknown line %s", name);
        end
        $fatal(1, "model_tb: no end event in %s", path);
    end

endmodule
