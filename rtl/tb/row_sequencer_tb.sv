`timescale 1ns / 1ps

// Self-checking testbench for row_sequencer against a clock-by-clock reference model
module row_sequencer_tb;

    localparam real PERIOD = 25.0;
    localparam int  WATCHDOG_CLOCKS = 200000;
    localparam int  SEED = 17;
    localparam int  RANDOM_ROWS = 12;
    localparam int  ZERO_MIN = 8;
    localparam int  ZERO_MAX = 12;
    localparam int  HOLD = 13;

    // Output patterns as {rst, az, azhold, shr, shs, caprst, tg}
    localparam logic [6:0] RESET_CLAMP_P = 7'b1000010;
    localparam logic [6:0] RESET_P       = 7'b1000000;
    localparam logic [6:0] GAP_P         = 7'b0010000;
    localparam logic [6:0] ZERO_P        = 7'b0110000;
    localparam logic [6:0] CLAMP_R_P     = 7'b0011010;
    localparam logic [6:0] INTEGRATE_R_P = 7'b0011000;
    localparam logic [6:0] CLAMP_S_P     = 7'b0010110;
    localparam logic [6:0] TRANSFER_P    = 7'b0010111;
    localparam logic [6:0] INTEGRATE_S_P = 7'b0010100;
    localparam logic [6:0] HOLD_P        = 7'b0000010;
    localparam logic [6:0] SWITCHES      = 7'b1101111;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [7:0] tch = 8'd4;
    logic       rst, tg, caprst, shr, shs, az, azhold, busy;
    logic [6:0] pattern;

    int failures = 0;
    int seed = SEED;
    int zero_clocks;
    bit checking = 1'b0;

    row_sequencer dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .tch    (tch),
        .rst    (rst),
        .tg     (tg),
        .caprst (caprst),
        .shr    (shr),
        .shs    (shs),
        .az     (az),
        .azhold (azhold),
        .busy   (busy)
    );

    assign pattern = {rst, az, azhold, shr, shs, caprst, tg};

    always #(PERIOD / 2) clk = ~clk;

    // Row table, phase by phase. Reset opens with one clock in which the clamp
    // is still closed.
    function automatic string phase_name(input int index);
        case (index)
            0:       return "reset_clamp";
            1:       return "reset";
            3:       return "zero";
            5:       return "clamp_r";
            6:       return "integrate_r";
            8:       return "clamp_s";
            9:       return "transfer";
            10:      return "settle";
            11:      return "integrate_s";
            HOLD:    return "hold";
            default: return "gap";
        endcase
    endfunction

    function automatic logic [6:0] phase_pattern(input int index);
        case (index)
            0:       return RESET_CLAMP_P;
            1:       return RESET_P;
            3:       return ZERO_P;
            5:       return CLAMP_R_P;
            6:       return INTEGRATE_R_P;
            8, 10:   return CLAMP_S_P;
            9:       return TRANSFER_P;
            11:      return INTEGRATE_S_P;
            HOLD:    return HOLD_P;
            default: return GAP_P;
        endcase
    endfunction

    function automatic int phase_length(input int index, input int tch_row);
        case (index)
            0:        return 1;
            1:        return 15;
            2:        return 2;
            3:        return zero_clocks;
            5, 8, 10: return 4;
            6, 11:    return tch_row;
            9:        return 12;
            default:  return 1;
        endcase
    endfunction

    function automatic int row_length(input int tch_row);
        int total = 0;
        for (int index = 0; index < HOLD; index++)
            total += phase_length(index, tch_row);
        return total;
    endfunction

    // Reference model
    // It counts the clocks since the row was accepted and finds the phase from the
    // row table, so it shares no state encoding with the design. A start counts only
    // in Hold after one whole Hold clock, and the clock in which rst_n rises is not one.
    bit model_busy;
    bit model_ready;
    int model_clock;
    int model_tch;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            model_busy  = 1'b0;
            model_ready = 1'b0;
            model_clock = 0;
        end else if (model_busy) begin
            model_clock++;
            if (model_clock == row_length(model_tch)) begin
                model_busy  = 1'b0;
                model_ready = 1'b1;
            end
        end else if (model_ready && start === 1'b1) begin
            model_busy  = 1'b1;
            model_clock = 0;
            model_tch   = (tch < 4) ? 4 : int'(tch);
        end else begin
            model_ready = 1'b1;
        end

    function automatic int model_phase();
        int boundary = 0;
        if (!model_busy)
            return HOLD;
        for (int index = 0; index < HOLD; index++) begin
            boundary += phase_length(index, model_tch);
            if (model_clock < boundary)
                return index;
        end
        return -1;
    endfunction

    // Compare the design with the model
    task automatic compare(input string where);
        int phase;
        logic [6:0] expected;

        phase = model_phase();
        expected = phase_pattern(phase);
        if (pattern !== expected || busy !== model_busy) begin
            $display("FAIL: %s at %0t in %s (row clock %0d, tch %0d): rst az azhold shr shs caprst tg busy = %b %b, expected %b %b",
                     where, $time, phase_name(phase), model_clock, model_tch,
                     pattern, busy, expected, model_busy);
            failures++;
        end
    endtask

    always @(negedge clk)
        if (checking)
            compare("clock");

    always @(negedge rst_n)
        if (checking)
            #1 compare("reset");

    // Break before make
    // Reset, Zero, the r sample and the s sample each begin only after an
    // all-open clock, except Reset straight after Hold. azhold is left out of
    // the all-open test because it stays high through the gaps.
    int last_group = 5;

    function automatic int switch_group(input logic [6:0] outputs);
        case (outputs)
            GAP_P:                                return 0;
            RESET_CLAMP_P, RESET_P:               return 1;
            ZERO_P:                               return 2;
            CLAMP_R_P, INTEGRATE_R_P:             return 3;
            CLAMP_S_P, TRANSFER_P, INTEGRATE_S_P: return 4;
            HOLD_P:                               return 5;
            default:                              return -1;
        endcase
    endfunction

    always @(negedge clk)
        if (checking && rst_n) begin
            int group;
            group = switch_group(pattern);
            if (group < 0) begin
                $display("FAIL: switch pattern %b (rst az azhold shr shs caprst tg) is not in the row table at %0t", pattern, $time);
                failures++;
            end else if (group != 0 && last_group != 0 && group != last_group &&
                         !(last_group == 5 && group == 1)) begin
                $display("FAIL: no all-open clock between switch groups %0d and %0d at %0t", last_group, group, $time);
                failures++;
            end
            last_group = group;
        end

    always @(negedge rst_n)
        last_group = 5;

    // Open clocks around az
    // az closes a loop through the sink and must never overlap rst or the
    // clamp. An all-open clock must lie between rst falling and az rising, and
    // between az falling and caprst or shr rising.
    logic [6:0] last_pattern = HOLD_P;
    bit         open_after_rst = 1'b1;
    bit         open_after_az = 1'b1;

    always @(negedge rst_n) begin
        last_pattern = HOLD_P;
        open_after_rst = 1'b1;
        open_after_az = 1'b1;
    end

    always @(negedge clk)
        if (checking && rst_n) begin
            if (az === 1'b1 && last_pattern[5] !== 1'b1 && !open_after_rst) begin
                $display("FAIL: az rose with no all-open clock after rst at %0t", $time);
                failures++;
            end
            if (((caprst === 1'b1 && last_pattern[1] !== 1'b1) || (shr === 1'b1 && last_pattern[3] !== 1'b1)) &&
                !open_after_az) begin
                $display("FAIL: caprst or shr rose with no all-open clock after az at %0t", $time);
                failures++;
            end

            if ((pattern & SWITCHES) === 7'b0) begin
                open_after_rst = 1'b1;
                open_after_az = 1'b1;
            end
            if (rst !== 1'b0)
                open_after_rst = 1'b0;
            if (az !== 1'b0)
                open_after_az = 1'b0;
            last_pattern = pattern;
        end

    // Run lengths of the output patterns, sampled mid-clock
    logic [6:0] run_pattern = HOLD_P;
    int         run_length = 0;
    logic [6:0] pattern_queue[$];
    int         length_queue[$];

    always @(negedge rst_n) begin
        pattern_queue.delete();
        length_queue.delete();
        run_pattern = HOLD_P;
        run_length = 0;
    end

    always @(negedge clk)
        if (checking && rst_n) begin
            if (pattern === run_pattern) begin
                run_length++;
            end else begin
                if (run_length > 0) begin
                    pattern_queue.push_back(run_pattern);
                    length_queue.push_back(run_length);
                end
                run_pattern = pattern;
                run_length = 1;
            end
        end

    // Watchdog
    initial begin
        repeat (WATCHDOG_CLOCKS) @(posedge clk);
        $display("FAIL: watchdog expired after %0d clocks", WATCHDOG_CLOCKS);
        failures++;
        $display("failures = %0d", failures);
        $finish;
    end

    // Start a row after idle clocks of Hold, from a negedge in Hold
    task automatic start_row(input logic [7:0] count, input int idle);
        repeat (idle) @(negedge clk);
        start = 1'b1;
        tch = count;
        @(negedge clk);
        start = 1'b0;
        tch = 8'($urandom);
    endtask

    // Wait for Hold, raising start in every gap and on random clocks if asked
    task automatic finish_row(input bit chatter);
        do begin
            @(negedge clk);
            if (chatter && busy) begin
                start = (pattern == GAP_P) ? 1'b1 : 1'($urandom);
                tch = 8'($urandom);
            end
        end while (busy);
        start = 1'b0;
    endtask

    // Compare the recorded runs of one row with the table
    task automatic check_row(input logic [7:0] count, input int hold_expected);
        int tch_row;
        int length [0:HOLD-1];
        int total;
        logic [6:0] hold_pattern;
        int hold_length;
        string line;

        tch_row = (count < 4) ? 4 : count;

        if (pattern_queue.size() != HOLD + 1) begin
            $display("FAIL: tch = %0d gave %0d runs instead of Hold and %0d phases",
                     count, pattern_queue.size(), HOLD);
            failures++;
            pattern_queue.delete();
            length_queue.delete();
        end else begin
            hold_pattern = pattern_queue.pop_front();
            hold_length = length_queue.pop_front();
            if (hold_pattern !== HOLD_P || hold_length < 1 ||
                (hold_expected > 0 && hold_length != hold_expected)) begin
                $display("FAIL: Hold before tch = %0d was %b for %0d clocks, expected %0d",
                         count, hold_pattern, hold_length, hold_expected);
                failures++;
            end

            total = 0;
            line = $sformatf("phases tch=%0d: hold %0d", count, hold_length);
            for (int index = 0; index < HOLD; index++) begin
                length[index] = length_queue.pop_front();
                total += length[index];
                line = {line, $sformatf(" %s %0d", phase_name(index), length[index])};
                if (pattern_queue.pop_front() !== phase_pattern(index) ||
                    length[index] != phase_length(index, tch_row)) begin
                    $display("FAIL: tch = %0d phase %0d expected %b for %0d clocks, got %0d clocks",
                             count, index, phase_pattern(index), phase_length(index, tch_row), length[index]);
                    failures++;
                end
            end

            if (total != row_length(tch_row)) begin
                $display("FAIL: tch = %0d row took %0d clocks, expected %0d", count, total, row_length(tch_row));
                failures++;
            end

            $display("%s row %0d", line, total);
        end
    endtask

    // One row from Hold: idle clocks, the row, then its check
    task automatic read_row(input logic [7:0] count, input int idle, input bit chatter);
        start_row(count, idle);
        finish_row(chatter);
        check_row(count, idle + 1);
    endtask

    // Release rst_n mid-clock with start already high, so that the first edge
    // after release must ignore it and the second must accept it
    task automatic release_and_start(input logic [7:0] count);
        @(negedge clk);
        #5 rst_n = 1'b1;
        start = 1'b1;
        tch = count;
        @(negedge clk);
        @(negedge clk);
        start = 1'b0;
        tch = 8'($urandom);
    endtask

    // Assert rst_n a given number of clocks into a row, then read the next row
    task automatic reset_in_row(input logic [7:0] count, input int clocks, input int delay);
        start_row(count, 0);
        repeat (clocks) @(negedge clk);
        #(delay) rst_n = 1'b0;
        repeat (2) @(posedge clk);
        release_and_start(8'd9);
        finish_row(1'b1);
        check_row(8'd9, 0);
    endtask

    logic [7:0] next_count;
    int first;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        void'($urandom(seed));

        // Zero length of the design
        // It may be set anywhere in its range, so the table takes it from the design.
        zero_clocks = dut.ZERO_CLOCKS;
        if (zero_clocks < ZERO_MIN || zero_clocks > ZERO_MAX) begin
            $display("FAIL: Zero lasts %0d clocks, outside %0d to %0d", zero_clocks, ZERO_MIN, ZERO_MAX);
            failures++;
        end

        // Reset with the clock running
        checking = 1'b1;
        #3 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        release_and_start(8'd4);
        finish_row(1'b0);
        check_row(8'd4, 0);

        // Phase lengths at every tch, with start pulses and tch changes while busy
        for (int count = 0; count < 256; count++)
            read_row(8'(count), count % 4, count % 8 != 5);

        // Back-to-back rows with start held high on every clock
        start = 1'b1;
        tch = 8'd5;
        @(negedge clk);
        next_count = 8'd5;
        for (int row = 0; row < 4; row++) begin
            do begin
                @(negedge clk);
                if (busy)
                    tch = 8'($urandom);
            end while (busy);
            check_row(next_count, (row == 0) ? 0 : 1);
            next_count = (row == 1) ? 8'd2 : 8'(4 + row * 7);
            tch = next_count;
        end
        @(negedge clk);
        start = 1'b0;
        finish_row(1'b0);
        check_row(next_count, 1);

        // Random rows
        for (int row = 0; row < RANDOM_ROWS; row++)
            read_row(8'($urandom), $urandom_range(0, 3), 1'b1);

        // rst_n asserted in the first and last clock of every phase at tch = 10,
        // in the Hold after the row, then near clock edges
        first = 0;
        for (int index = 0; index < HOLD; index++) begin
            reset_in_row(8'd10, first, 3);
            reset_in_row(8'd10, first + phase_length(index, 10) - 1, 3);
            first += phase_length(index, 10);
        end
        reset_in_row(8'd10, first, 3);
        reset_in_row(8'd200, 100, 13);
        reset_in_row(8'd200, 300, 11);

        // rst_n asserted in Hold
        @(negedge clk);
        #3 rst_n = 1'b0;
        @(negedge clk);
        release_and_start(8'd7);
        finish_row(1'b1);
        check_row(8'd7, 0);

        // Let the checks of this negedge finish before the count
        #1 $display("failures = %0d", failures);
        $finish;
    end

endmodule
