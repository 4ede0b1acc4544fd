// ----------------------------------------------------------------------
// cal_tb.sv    ossra_cal against the model's bands, channel by channel
// ----------------------------------------------------------------------

`timescale 1ps/1fs

module cal_tb;

    // ---------------------------------------------------------------- conditions
    // Each code's frequency at the hold level comes from the model, one plusarg a code (f0 to f7, Hz).
    real    frequency [0:7];
    longint fref_hz, first_hz, last_hz, step_hz;
    int     limit_cycles;
    logic   ready = 0;

    // ---------------------------------------------------------------- device
    logic       clk_ref = 0, clk_div = 0, start = 0;
    logic       rst_n;

    // rst_n falls from unknown, so that the flops' asynchronous resets see an edge
    initial #1 rst_n = 0;
    logic [2:0] band;
    logic       hold, busy, done, out_of_range, count_error;

    ossra_cal dut (
        .clk_ref      (clk_ref),
        .clk_div      (clk_div),
        .rst_n        (rst_n),
        .start        (start),
        .manual       (1'b0),
        .band_in      (3'd0),
        .wait_sel     (2'd0),
        .band         (band),
        .hold         (hold),
        .busy         (busy),
        .done         (done),
        .out_of_range (out_of_range),
        .count_error  (count_error)
    );

    // ---------------------------------------------------------------- reference clock
    initial begin
        wait (ready);
        forever #(0.5e12 / fref_hz) clk_ref = ~clk_ref;
    end

    // ---------------------------------------------------------------- VCO and fractional-N divider
    // The divider counts VCO periods at the present code's frequency. A first-order accumulator
    // alternates N and N + 1 so that the mean ratio is the channel's over fref. Rather than one event
    // a period, each stretch of periods is waited in one delay, cut short by a code change, so the
    // VCO keeps its phase across the change.
    longint channel_hz;

    task automatic count_periods(input real periods);
        real        left, begun;
        logic [2:0] code;

        // stop once under a femtosecond is left, the time step
        left = periods;
        while (left / frequency[band] * 1.0e12 >= 0.001) begin
            begun = $realtime;
            code  = band;
            fork
                #(left / frequency[code] * 1.0e12);
                @(band);
            join_any
            disable fork;
            left -= ($realtime - begun) * 1.0e-12 * frequency[code];
        end
    endtask

    initial begin
        longint accumulator;
        int     modulus;

        wait (ready && rst_n);
        accumulator = 0;
        forever begin
            modulus = int'(channel_hz / fref_hz);
            accumulator += channel_hz % fref_hz;
            if (accumulator >= fref_hz) begin
                accumulator -= fref_hz;
                modulus++;
            end
            clk_div = 1;
            count_periods(modulus / 2);
            clk_div = 0;
            count_periods(modulus - modulus / 2);
        end
    end

    // ---------------------------------------------------------------- channels
    int  channels;
    int  cycles;
    real started;
    real value;

    initial begin
        for (int k = 0; k < 8; k++) begin
            if (!$value$plusargs($sformatf("f%0d=%%f", k), value)) begin
                $display("error: no frequency for code %0d", k);
                $finish;
            end
            frequency[k] = value;
        end
        if (!$value$plusargs("fref=%d", fref_hz) || !$value$plusargs("first=%d", first_hz)
                || !$value$plusargs("last=%d", last_hz) || !$value$plusargs("step=%d", step_hz)
                || !$value$plusargs("limit=%d", limit_cycles)) begin
            $display("error: fref, first, last, step and limit are all needed");
            $finish;
        end
        $display("calibration at fref %0d Hz, channels %0d to %0d Hz", fref_hz, first_hz, last_hz);

        channel_hz = first_hz;
        ready = 1;
        repeat (4) @(posedge clk_ref);
        rst_n = 1;
        repeat (4) @(posedge clk_ref);

        channels = 0;
        for (channel_hz = first_hz; channel_hz <= last_hz; channel_hz += step_hz) begin
            @(negedge clk_ref);
            start   = 1;
            started = $realtime;
            @(negedge clk_ref);
            start = 0;

            // done falls when the calibration starts and rises when it ends
            cycles = 0;
            while (!(busy || !done) && cycles < limit_cycles) begin
                @(negedge clk_ref);
                cycles++;
            end
            while (!(done && !busy) && cycles < limit_cycles) begin
                @(negedge clk_ref);
                cycles++;
            end

            if (cycles >= limit_cycles) begin
                $display("channel %.3f timeout", channel_hz / 1.0e6);
                rst_n = 0;
                repeat (4) @(posedge clk_ref);
                rst_n = 1;
                repeat (4) @(posedge clk_ref);
            end else
                $display("channel %.3f code %0d out_of_range %0d count_error %0d time_ns %.3f",
                         channel_hz / 1.0e6, band, out_of_range, count_error, ($realtime - started) / 1.0e3);
            channels++;
        end

        $display("channels = %0d", channels);
        $finish;
    end

endmodule
