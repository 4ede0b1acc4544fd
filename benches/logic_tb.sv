// ----------------------------------------------------------------------
// logic_tb.sv    self-checking testbench of ossra_cal
// ----------------------------------------------------------------------

`timescale 1ps / 1fs

module logic_tb;

    // ---------------------------------------------------------------- settings

    localparam real REF_MHZ      = 32.0;
    localparam real REF_PS       = 1.0e6 / REF_MHZ;
    localparam real CODE0_MHZ    = 2573.0;   // code 0, the fastest
    localparam real STEP_MHZ     = 38.0;     // fall from one code to the next
    localparam int  SHORT_WINDOW = 128;
    localparam int  LONG_WINDOW  = 512;
    localparam int  HOLD_COARSE  = 128;
    localparam int  HOLD_WAIT    = 416;
    localparam int  BUDGET       = 1920;     // 60 us at 32 MHz, wait_sel 0
    localparam int  WATCHDOG     = 20000;    // clk_ref cycles
    localparam int  RANDOM_CASES = 8;
    localparam real CHANNEL_MHZ  = 2450.0;   // nearest code 3, clear of a tie

    // Longest calibration at each wait_sel, in clk_ref periods, as the datasheet states it
    localparam int LONGEST_0 = 1620;
    localparam int LONGEST_1 = 1890;
    localparam int LONGEST_2 = 2720;
    localparam int LONGEST_3 = 4390;

    // A clk_div gap of 5 clk_ref periods or more inside a window is always
    // seen; the gaps below start just over it and end beyond the time-out.
    localparam real UNSEEN_GAP = 5.0;
    localparam int  GAPS       = 5;
    real gap_periods [GAPS] = '{UNSEEN_GAP + 0.05, 7.3, 32.0, 128.0, 2.0 * LONG_WINDOW + 100.0};

    // ---------------------------------------------------------------- design

    logic       clk_ref  = 1'b0;
    logic       clk_div  = 1'b0;
    logic       rst_n;
    logic       start    = 1'b0;
    logic       manual   = 1'b0;
    logic [2:0] band_in  = 3'd0;
    logic [1:0] wait_sel = 2'd0;
    logic [2:0] band;
    logic       hold;
    logic       busy;
    logic       done;
    logic       out_of_range;
    logic       count_error;

    ossra_cal dut (
        .clk_ref      (clk_ref),
        .clk_div      (clk_div),
        .rst_n        (rst_n),
        .start        (start),
        .manual       (manual),
        .band_in      (band_in),
        .wait_sel     (wait_sel),
        .band         (band),
        .hold         (hold),
        .busy         (busy),
        .done         (done),
        .out_of_range (out_of_range),
        .count_error  (count_error)
    );

    // ---------------------------------------------------------------- reference clock

    always #(REF_PS / 2.0) clk_ref = ~clk_ref;

    // ---------------------------------------------------------------- VCO and divider

    real vco_shift_mhz = 0.0;

    function automatic real code_mhz(input logic [2:0] code);
        if ($isunknown(code)) return CODE0_MHZ - 4.0 * STEP_MHZ + vco_shift_mhz;
        return CODE0_MHZ - STEP_MHZ * code + vco_shift_mhz;
    endfunction

    bit  running        = 1'b1;
    int  ratio_integer  = 76;
    real ratio_fraction = 0.0;
    real accumulator    = 0.0;
    int  modulus        = 76;
    int  plain_moduli   = 0;
    int  raised_moduli  = 0;

    // The divider adds up the VCO's periods at the band of the moment, one
    // output half-period at a time, rather than toggling at 2.4 GHz, which
    // keeps the run short. A first-order accumulator picks N or N + 1.
    // Stopped, it finishes its half-period and then waits, so a stop of t
    // leaves a gap of at least t between rising edges.
    always begin
        wait (running);
        accumulator = accumulator + ratio_fraction;
        if (accumulator >= 1.0) begin
            accumulator   = accumulator - 1.0;
            modulus       = ratio_integer + 1;
            raised_moduli = raised_moduli + 1;
        end else begin
            modulus      = ratio_integer;
            plain_moduli = plain_moduli + 1;
        end
        clk_div <= 1'b1;
        #((modulus / 2) * 1.0e6 / code_mhz(band));
        wait (running);
        clk_div <= 1'b0;
        #((modulus - modulus / 2) * 1.0e6 / code_mhz(band));
    end

    task automatic set_channel(input real channel_mhz);
        ratio_integer  = $rtoi(channel_mhz / REF_MHZ);
        ratio_fraction = channel_mhz / REF_MHZ - ratio_integer;
        accumulator    = 0.0;
        plain_moduli   = 0;
        raised_moduli  = 0;
    endtask

    // ---------------------------------------------------------------- window watch

    // Edges at which hold rose and each window of the present calibration began
    int hold_edge     = 0;
    int short_edge    = 0;
    int long_edge     = 0;
    int windows_begun = 0;

    // ---------------------------------------------------------------- monitor

    int ref_edges       = 0;
    int reset_unknowns  = 0;
    int sequence_errors = 0;
    int manual_errors   = 0;
    bit done_before     = 1'b0;
    bit hold_before     = 1'b0;
    bit enable_before   = 1'b0;

    // Every output is counted at every clk_ref edge from the first, to the end of the run.
    always @(posedge clk_ref) begin
        ref_edges = ref_edges + 1;
        reset_unknowns = reset_unknowns + $isunknown(band) + $isunknown(hold) + $isunknown(busy)
                                        + $isunknown(done) + $isunknown(out_of_range) + $isunknown(count_error);
        if (hold !== busy || (busy === 1'b1 && done === 1'b1))
            sequence_errors = sequence_errors + 1;
        if (done_before && done === 1'b0 && busy !== 1'b1 && rst_n === 1'b1)
            sequence_errors = sequence_errors + 1;
        if (count_error === 1'b1 && (done !== 1'b1 || out_of_range !== 1'b0))
            sequence_errors = sequence_errors + 1;
        if (manual && (band !== band_in || busy !== 1'b0 || hold !== 1'b0))
            manual_errors = manual_errors + 1;
        done_before = done === 1'b1;
    end

    // Window starts, read from the design's own count enable, and hold's rise
    always @(posedge clk_ref) begin
        #1;
        if (hold === 1'b1 && !hold_before) begin
            hold_edge     = ref_edges;
            windows_begun = 0;
        end
        if (dut.count_enable === 1'b1 && !enable_before) begin
            windows_begun = windows_begun + 1;
            if (windows_begun == 1) short_edge = ref_edges;
            if (dut.long_window === 1'b1 && long_edge < hold_edge) long_edge = ref_edges;
        end
        hold_before   = hold === 1'b1;
        enable_before = dut.count_enable === 1'b1;
    end

    // ---------------------------------------------------------------- checks

    int    failures     = 0;
    int    checks       = 0;
    int    cases        = 0;
    int    longest [4]  = '{0, 0, 0, 0};
    int    start_edges  = 0;
    int    seed         = 1;
    int    flagged      = 0;
    int    gap_cases    = 0;
    string case_name    = "";
    logic [2:0] last_calibrated = 3'd4;

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("failed: %s: %s", case_name, what);
        end
    endtask

    task automatic open_case(input string name);
        case_name       = name;
        cases           = cases + 1;
        sequence_errors = 0;
        manual_errors   = 0;
    endtask

    task automatic close_case();
        check(sequence_errors == 0, $sformatf("hold, busy, done and the flags out of sequence at %0d edges", sequence_errors));
        check(manual_errors == 0, $sformatf("manual mode not followed at %0d edges", manual_errors));
    endtask

    function automatic int random_range(input int low, input int high);
        return low + int'($urandom(seed) % (high - low + 1));
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int longest_allowed(input logic [1:0] setting);
        case (setting)
            2'd0:    return LONGEST_0;
            2'd1:    return LONGEST_1;
            2'd2:    return LONGEST_2;
            default: return LONGEST_3;
        endcase
    endfunction

    // nearest code, and whether a code lies within two final counts of it
    function automatic int nearest_code(input real channel_mhz);
        int best = 0;
        for (int code = 1; code < 8; code++)
            if (magnitude(code_mhz(code) - channel_mhz) < magnitude(code_mhz(best) - channel_mhz)) best = code;
        return best;
    endfunction

    function automatic bit code_right(input logic [2:0] code, input real channel_mhz);
        real tolerance = 2.0 * channel_mhz / LONG_WINDOW;
        if ($isunknown(code)) return 1'b0;
        return magnitude(code_mhz(code) - channel_mhz) <= magnitude(code_mhz(nearest_code(channel_mhz)) - channel_mhz) + tolerance;
    endfunction

    // out_of_range is judged only farther than two final counts from an end code
    function automatic bit range_right(input logic flag, input real channel_mhz);
        real tolerance = 2.0 * channel_mhz / LONG_WINDOW;
        if ($isunknown(flag)) return 1'b0;
        if (magnitude(channel_mhz - code_mhz(0)) <= tolerance || magnitude(channel_mhz - code_mhz(7)) <= tolerance) return 1'b1;
        return flag == (channel_mhz > code_mhz(0) || channel_mhz < code_mhz(7));
    endfunction

    // ---------------------------------------------------------------- calibration steps

    task automatic pulse_start();
        @(negedge clk_ref);
        start       = 1'b1;
        start_edges = ref_edges;
        @(negedge clk_ref);
        start = 1'b0;
        check(busy === 1'b1 && hold === 1'b1 && done === 1'b0 && out_of_range === 1'b0 && count_error === 1'b0,
              "start did not raise busy and hold and clear done and both flags");
    endtask

    // cycles run from the clk_ref edge that took start to the edge that raised done
    task automatic wait_done(output int cycles, output bit finished);
        bit dropped = 1'b0;
        finished = 1'b0;
        for (int cycle = 0; cycle < WATCHDOG && !finished; cycle++) begin
            @(negedge clk_ref);
            if (done === 1'b1)      finished = 1'b1;
            else if (busy !== 1'b1) dropped  = 1'b1;
        end
        cycles = ref_edges - start_edges - 1;
        check(finished, $sformatf("done did not rise within %0d clk_ref cycles", WATCHDOG));
        check(!dropped, "busy fell before done rose");
    endtask

    task automatic check_end(input int cycles, input bit timed);
        logic [2:0] final_band;
        check(hold === 1'b0 && busy === 1'b0, "hold or busy still high after done");
        if (timed) begin
            check(cycles <= longest_allowed(wait_sel),
                  $sformatf("took %0d clk_ref cycles, over %0d at wait_sel %0d", cycles, longest_allowed(wait_sel), wait_sel));
            if (wait_sel == 2'd0)
                check(cycles <= BUDGET, $sformatf("took %0d clk_ref cycles, over %0d", cycles, BUDGET));
            if (cycles > longest[wait_sel]) longest[wait_sel] = cycles;
        end
        final_band = band;
        repeat (8) @(negedge clk_ref);
        check(done === 1'b1 && band === final_band, "done or band did not hold after the end");
    endtask

    task automatic check_channel(input real channel_mhz);
        check(count_error === 1'b0, $sformatf("count_error for %.1f MHz with clk_div running", channel_mhz));
        check(code_right(band, channel_mhz),
              $sformatf("band %0d for %.1f MHz, nearest code %0d", band, channel_mhz, nearest_code(channel_mhz)));
        check(range_right(out_of_range, channel_mhz),
              $sformatf("out_of_range %b for %.1f MHz", out_of_range, channel_mhz));
        if (count_error === 1'b0) last_calibrated = band;
    endtask

    // count_error, and the band back on the last calibrated code
    task automatic check_flagged();
        check(count_error === 1'b1 && out_of_range === 1'b0,
              $sformatf("count_error %b and out_of_range %b, expected count_error alone", count_error, out_of_range));
        check(band === last_calibrated,
              $sformatf("band %0d after count_error, last calibrated code %0d", band, last_calibrated));
    endtask

    task automatic calibrate(input string name, input real channel_mhz);
        int cycles;
        bit finished;
        open_case(name);
        set_channel(channel_mhz);
        pulse_start();
        wait_done(cycles, finished);
        if (finished) begin
            check_end(cycles, 1'b1);
            check_channel(channel_mhz);
        end
        close_case();
    endtask

    // clk_div stopped before start or some cycles after it, and running again once the case has
    // ended, or left stopped for the next case
    task automatic calibrate_stopped(input string name, input int stop_after, input bit resume = 1'b1);
        int cycles;
        bit finished;
        open_case(name);
        set_channel(CHANNEL_MHZ);
        if (stop_after < 0) running = 1'b0;
        pulse_start();
        if (stop_after >= 0) begin
            repeat (stop_after) @(negedge clk_ref);
            #(random_range(0, 31000));
            running = 1'b0;
        end
        wait_done(cycles, finished);
        if (finished) begin
            check_end(cycles, 1'b0);
            check_flagged();
        end
        if (resume) running = 1'b1;
        close_case();
    endtask

    // clk_div stopped for gap clk_ref periods inside window (1 to 5), then running again. The
    // calibration ends with count_error or the right code, never a wrong code unflagged.
    task automatic calibrate_gap(input string name, input real channel_mhz, input int window, input real gap);
        int  cycles;
        bit  finished;
        bit  stopped = 1'b0;
        real offset;
        open_case(name);
        set_channel(channel_mhz);
        offset = random_range(16, (window <= 3 ? SHORT_WINDOW : LONG_WINDOW) - 32) * REF_PS
                 + random_range(0, 31249);
        pulse_start();
        fork
            begin
                wait (windows_begun == window || done === 1'b1);
                if (done !== 1'b1) #(offset);
                if (done !== 1'b1) begin
                    running = 1'b0;
                    stopped = 1'b1;
                    #(gap * REF_PS);
                    running = 1'b1;
                end
            end
        join_none
        wait_done(cycles, finished);
        if (finished) begin
            check(stopped, $sformatf("the calibration ended before window %0d", window));
            check_end(cycles, 1'b0);
            if (count_error === 1'b1) begin
                flagged = flagged + 1;
                check_flagged();
            end else begin
                check_channel(channel_mhz);
            end
        end
        wait fork;
        gap_cases = gap_cases + 1;
        close_case();
    endtask

    // ---------------------------------------------------------------- cases

    int  cycles;
    bit  finished;
    int  coarse_cycles;
    real restart_at;

    initial begin

        // reset test: both clocks run while rst_n is low from the start
        #(100.0) rst_n = 1'b0;
        open_case("reset_test");
        set_channel(CHANNEL_MHZ);
        repeat (12) @(negedge clk_ref);
        #(7777.0) rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        check(band === 3'd4 && hold === 1'b0 && busy === 1'b0 && done === 1'b0 && out_of_range === 1'b0
              && count_error === 1'b0, "outputs not at their reset values after reset");
        close_case();
        calibrate("reset_calibration", CHANNEL_MHZ);

        // a channel at every code
        for (int code = 0; code < 8; code++)
            calibrate($sformatf("at_code_%0d", code), code_mhz(code));

        // between each pair of codes, a third of a step from the nearer one
        for (int code = 0; code < 7; code++)
            calibrate($sformatf("between_%0d_%0d", code, code + 1),
                      code_mhz(code) - STEP_MHZ * (code % 2 == 0 ? 1.0 : 2.0) / 3.0);

        // beyond the end codes
        calibrate("beyond_code_0", code_mhz(0) + STEP_MHZ / 2.0);
        calibrate("beyond_code_7", code_mhz(7) - STEP_MHZ / 2.0);

        // clk_div at least 15% fast, then at least 15% slow, at every code
        calibrate("div_fast_15", code_mhz(7) / 1.15);
        calibrate("div_slow_15", code_mhz(0) / 0.85);

        // An exact tie: with the VCO 8 MHz down, codes 3 and 4 run at 2451 and 2413 MHz,
        // and at 2432 MHz (N = 76) their long counts are 516 and 508, four either side.
        vco_shift_mhz = -8.0;
        calibrate("tie_3_4", 2432.0);
        open_case("tie_3_4_keeps_c");
        check(band === 3'd3, $sformatf("band %0d at an exact tie of codes 3 and 4, c is 3", band));
        close_case();
        vco_shift_mhz = 0.0;

        // each wait_sel, its waits counted from the edge that raised hold
        for (int setting = 0; setting < 4; setting++) begin
            wait_sel = 2'(setting);
            calibrate($sformatf("wait_sel_%0d", setting), code_mhz(5) + 11.0);
            open_case($sformatf("wait_sel_%0d_waits", setting));
            check(long_edge - hold_edge >= HOLD_WAIT << setting,
                  $sformatf("first long window %0d clk_ref periods after hold rose, under %0d",
                            long_edge - hold_edge, HOLD_WAIT << setting));
            check(short_edge - hold_edge >= HOLD_COARSE,
                  $sformatf("first short window %0d clk_ref periods after hold rose, under %0d",
                            short_edge - hold_edge, HOLD_COARSE));
            $display("# wait_sel %0d: first short window %0d and first long window %0d periods after hold",
                     setting, short_edge - hold_edge, long_edge - hold_edge);
            close_case();
            if (setting == 0) coarse_cycles = short_edge - start_edges;
            calibrate($sformatf("wait_sel_%0d_at_code_0", setting), code_mhz(0));
            calibrate($sformatf("wait_sel_%0d_between_6_7", setting), code_mhz(6) - STEP_MHZ / 3.0);
        end
        wait_sel = 2'd0;

        // clk_div stopped and not running again until the case has ended: before start,
        // inside a short window, inside the first long window, and as the last long
        // window's count ends, where only the time-out can see it
        calibrate_stopped("stopped_before", -1);
        calibrate_stopped("stopped_short_window", HOLD_COARSE + SHORT_WINDOW / 2);
        calibrate_stopped("stopped_long_window", HOLD_COARSE + 3 * (SHORT_WINDOW + 16) + LONG_WINDOW / 2);
        calibrate("after_stopped", CHANNEL_MHZ);

        open_case("stopped_at_last_count_end");
        set_channel(CHANNEL_MHZ);
        pulse_start();
        wait (windows_begun == 5 || done === 1'b1);
        check(done !== 1'b1, "the calibration ended before its fifth window");
        if (done !== 1'b1) @(negedge dut.count_enable or posedge done);
        running = 1'b0;
        wait_done(cycles, finished);
        if (finished) begin
            check_end(cycles, 1'b0);
            check_flagged();
        end
        running = 1'b1;
        close_case();
        calibrate("after_stopped_at_count_end", CHANNEL_MHZ);

        // clk_div gaps inside each of the five windows, each followed by a calibration
        for (int window = 1; window <= 5; window++)
            for (int gap = 0; gap < GAPS; gap++) begin
                real channel_mhz;
                channel_mhz = window % 2 ? code_mhz(6) + 4.0 : CHANNEL_MHZ;
                calibrate_gap($sformatf("gap_window_%0d_%.2f_periods", window, gap_periods[gap]),
                              channel_mhz, window, gap_periods[gap]);
                calibrate($sformatf("after_gap_window_%0d_%.2f_periods", window, gap_periods[gap]), channel_mhz);
            end

        // clk_div stopped inside a window and left with its side of the crossing mid-count, then
        // running again around the first window of the next calibration, from 8 periods before it
        // to 4 periods after, in quarter periods. These are the cases that a reset of the clk_div
        // side after a failed window would serve, and the logic has none.
        for (int step = -32; step <= 16; step++) begin
            calibrate_stopped($sformatf("restart_stop_%0d", step + 32), HOLD_COARSE + SHORT_WINDOW / 2, 1'b0);
            open_case($sformatf("restart_%+.2f_periods", step / 4.0));
            set_channel(code_mhz(2) - 9.0);
            running = 1'b0;
            pulse_start();
            restart_at = $realtime + (coarse_cycles - 1.5 + step / 4.0) * REF_PS;
            #(restart_at - $realtime);
            running = 1'b1;
            wait_done(cycles, finished);
            if (finished) begin
                check_end(cycles, 1'b0);
                if (count_error === 1'b1) check_flagged();
                else check_channel(code_mhz(2) - 9.0);
            end
            close_case();
        end
        calibrate("after_restarts", code_mhz(2) - 9.0);

        // start again while busy
        open_case("start_while_busy");
        set_channel(CHANNEL_MHZ);
        pulse_start();
        repeat (700) @(negedge clk_ref);
        start = 1'b1;
        @(negedge clk_ref);
        start = 1'b0;
        wait_done(cycles, finished);
        if (finished) begin
            check_end(cycles, 1'b1);
            check_channel(CHANNEL_MHZ);
        end
        close_case();

        // rst_n in mid-calibration
        open_case("reset_mid_calibration");
        set_channel(code_mhz(6));
        pulse_start();
        repeat (500) @(negedge clk_ref);
        #(random_range(0, 31000)) rst_n = 1'b0;
        #(1000.0);
        check(band === 3'd4 && hold === 1'b0 && busy === 1'b0 && done === 1'b0 && out_of_range === 1'b0
              && count_error === 1'b0, "outputs not at their reset values 1 ns after rst_n fell");
        repeat (6) @(negedge clk_ref);
        check(band === 3'd4 && hold === 1'b0 && busy === 1'b0 && done === 1'b0 && out_of_range === 1'b0
              && count_error === 1'b0, "outputs left their reset values while rst_n was low");
        #(random_range(0, 31000)) rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        check(band === 3'd4 && busy === 1'b0 && done === 1'b0, "outputs moved after rst_n rose");
        last_calibrated = 3'd4;
        close_case();
        calibrate("after_reset", code_mhz(6));

        // manual mode around a calibration; the last calibrated code is 3
        calibrate("manual_before", CHANNEL_MHZ);
        open_case("manual_idle");
        @(negedge clk_ref);
        manual  = 1'b1;
        band_in = 3'd6;
        #(1000.0);
        check(band === 3'd6 && hold === 1'b0 && busy === 1'b0, "band did not follow band_in at once");
        @(negedge clk_ref);
        start = 1'b1;
        @(negedge clk_ref);
        start = 1'b0;
        repeat (20) @(negedge clk_ref);
        check(busy === 1'b0 && done === 1'b1, "start in manual mode was not ignored");
        band_in = 3'd1;
        #(1000.0);
        check(band === 3'd1, "band did not follow a new band_in");
        manual = 1'b0;
        #(1000.0);
        check(band === 3'd3, $sformatf("band %0d after manual fell, last calibrated code 3", band));
        close_case();

        open_case("manual_mid_calibration");
        set_channel(code_mhz(5));
        pulse_start();
        repeat (600) @(negedge clk_ref);
        manual  = 1'b1;
        band_in = 3'd2;
        #(1000.0);
        check(band === 3'd2 && hold === 1'b0 && busy === 1'b0 && done === 1'b0,
              "manual did not abandon the calibration at once");
        repeat (20) @(negedge clk_ref);
        manual = 1'b0;
        repeat (20) @(negedge clk_ref);
        check(band === 3'd3 && hold === 1'b0 && busy === 1'b0 && done === 1'b0,
              $sformatf("band %0d after the abandoned calibration, last calibrated code 3", band));
        close_case();
        calibrate("manual_after", code_mhz(5));

        // fractional N: N + 1/2 alternates N and N + 1, and an integer ratio uses N alone
        calibrate("fractional_half", 76.5 * REF_MHZ);
        open_case("fractional_half_divider");
        check(plain_moduli > 0 && raised_moduli > 0 && magnitude(plain_moduli - raised_moduli) <= 1,
              $sformatf("divider used N %0d and N + 1 %0d times", plain_moduli, raised_moduli));
        close_case();
        calibrate("integer_n", 76.0 * REF_MHZ);
        open_case("integer_n_divider");
        check(plain_moduli > 0 && raised_moduli == 0,
              $sformatf("divider used N %0d and N + 1 %0d times", plain_moduli, raised_moduli));
        close_case();

        // random channels and random phases between the clocks, fixed seed
        seed = 1;
        for (int trial = 0; trial < RANDOM_CASES; trial++) begin
            real channel_mhz;
            channel_mhz = code_mhz(7) + (code_mhz(0) - code_mhz(7)) * random_range(0, 10000) / 10000.0;
            @(negedge clk_ref);
            running = 1'b0;
            #(random_range(0, 31249));
            running = 1'b1;
            repeat (random_range(0, 40)) @(negedge clk_ref);
            calibrate($sformatf("random_phase_%0d", trial), channel_mhz);
        end

        // ---------------------------------------------------------------- summary

        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("gap_cases = %0d", gap_cases);
        $display("gap_flagged = %0d", flagged);
        for (int setting = 0; setting < 4; setting++)
            $display("longest_cycles_%0d = %0d", setting, longest[setting]);
        $display("longest_us = %.3f", longest[0] / REF_MHZ);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);
    end

endmodule
