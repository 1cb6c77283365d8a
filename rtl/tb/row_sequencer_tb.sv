`timescale 1ns / 1ps

// Self-checking testbench for row_sequencer against a clock-by-clock reference model
module row_sequencer_tb;

    localparam real PERIOD = 25.0;
    localparam int  WATCHDOG_CLOCKS = 40000;
    localparam int  SEED = 17;
    localparam int  RANDOM_ROWS = 12;

    // Output patterns as {rst, shr, shs, caprst, tg}
    localparam logic [4:0] RESET_P       = 5'b10000;
    localparam logic [4:0] GAP_P         = 5'b00000;
    localparam logic [4:0] CLAMP_R_P     = 5'b01010;
    localparam logic [4:0] INTEGRATE_R_P = 5'b01000;
    localparam logic [4:0] CLAMP_S_P     = 5'b00110;
    localparam logic [4:0] TRANSFER_P    = 5'b00111;
    localparam logic [4:0] INTEGRATE_S_P = 5'b00100;
    localparam logic [4:0] HOLD_P        = 5'b00010;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [7:0] tch = 8'd4;
    logic       rst, tg, caprst, shr, shs, busy;
    logic [4:0] pattern;

    int failures = 0;
    int seed = SEED;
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
        .busy   (busy)
    );

    assign pattern = {rst, shr, shs, caprst, tg};

    always #(PERIOD / 2) clk = ~clk;

    // Row table, phase by phase
    function automatic string phase_name(input int index);
        case (index)
            0:       return "reset";
            2:       return "clamp_r";
            3:       return "integrate_r";
            5:       return "clamp_s";
            6:       return "transfer";
            7:       return "settle";
            8:       return "integrate_s";
            10:      return "hold";
            default: return "gap";
        endcase
    endfunction

    function automatic logic [4:0] phase_pattern(input int index);
        case (index)
            0:       return RESET_P;
            2:       return CLAMP_R_P;
            3:       return INTEGRATE_R_P;
            5, 7:    return CLAMP_S_P;
            6:       return TRANSFER_P;
            8:       return INTEGRATE_S_P;
            10:      return HOLD_P;
            default: return GAP_P;
        endcase
    endfunction

    function automatic int phase_length(input int index, input int tch_row);
        case (index)
            0:       return 16;
            1:       return 2;
            2:       return 6;
            3, 8:    return tch_row;
            5, 7:    return 4;
            6:       return 12;
            default: return 1;
        endcase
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
            if (model_clock == 46 + 2 * model_tch) begin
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
            return 10;
        for (int i = 0; i < 10; i++) begin
            boundary += phase_length(i, model_tch);
            if (model_clock < boundary)
                return i;
        end
        return -1;
    endfunction

    // Compare the design with the model
    task automatic compare(input string where);
        int phase;
        logic [4:0] expected;

        phase = model_phase();
        expected = phase_pattern(phase);
        if (pattern !== expected || busy !== model_busy) begin
            $display("FAIL: %s at %0t in %s (row clock %0d, tch %0d): rst tg caprst shr shs busy = %b %b %b %b %b %b, expected %b %b %b %b %b %b",
                     where, $time, phase_name(phase), model_clock, model_tch,
                     rst, tg, caprst, shr, shs, busy,
                     expected[4], expected[0], expected[1], expected[3], expected[2], model_busy);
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
    // Reset, the r sample and the s sample each begin only after an all-open
    // clock, except Reset straight after Hold.
    int last_group = 4;

    function automatic int switch_group(input logic [4:0] outputs);
        case (outputs)
            GAP_P:                                return 0;
            RESET_P:                              return 1;
            CLAMP_R_P, INTEGRATE_R_P:             return 2;
            CLAMP_S_P, TRANSFER_P, INTEGRATE_S_P: return 3;
            HOLD_P:                               return 4;
            default:                              return -1;
        endcase
    endfunction

    always @(negedge clk)
        if (checking && rst_n) begin
            int group;
            group = switch_group(pattern);
            if (group < 0) begin
                $display("FAIL: switch pattern %b (rst shr shs caprst tg) is not in the row table at %0t", pattern, $time);
                failures++;
            end else if (group != 0 && last_group != 0 && group != last_group &&
                         !(last_group == 4 && group == 1)) begin
                $display("FAIL: no all-open clock between switch groups %0d and %0d at %0t", last_group, group, $time);
                failures++;
            end
            last_group = group;
        end

    always @(negedge rst_n)
        last_group = 4;

    // Run lengths of the output patterns, sampled mid-clock
    logic [4:0] run_pattern = HOLD_P;
    int         run_length = 0;
    logic [4:0] pattern_queue[$];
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
        int length [0:9];
        int total;
        logic [4:0] hold_pattern;
        int hold_length;

        tch_row = (count < 4) ? 4 : count;

        if (pattern_queue.size() != 11) begin
            $display("FAIL: tch = %0d gave %0d runs instead of Hold and 10 phases",
                     count, pattern_queue.size());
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
            for (int i = 0; i < 10; i++) begin
                length[i] = length_queue.pop_front();
                total += length[i];
                if (pattern_queue.pop_front() !== phase_pattern(i) || length[i] != phase_length(i, tch_row)) begin
                    $display("FAIL: tch = %0d phase %0d expected %b for %0d clocks, got %0d clocks",
                             count, i, phase_pattern(i), phase_length(i, tch_row), length[i]);
                    failures++;
                end
            end

            if (total != 46 + 2 * tch_row) begin
                $display("FAIL: tch = %0d row took %0d clocks, expected %0d", count, total, 46 + 2 * tch_row);
                failures++;
            end

            $display("phases tch=%0d: hold %0d reset %0d gap %0d clamp_r %0d integrate_r %0d gap %0d clamp_s %0d transfer %0d settle %0d integrate_s %0d gap %0d row %0d",
                     count, hold_length, length[0], length[1], length[2], length[3], length[4],
                     length[5], length[6], length[7], length[8], length[9], total);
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

    initial begin
        $timeformat(-9, 1, " ns", 0);
        void'($urandom(seed));

        // Reset with the clock running
        checking = 1'b1;
        #3 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        release_and_start(8'd4);
        finish_row(1'b0);
        check_row(8'd4, 0);

        // Phase lengths, with start pulses and tch changes while busy
        read_row(8'd40, 2, 1'b1);
        read_row(8'd2, 0, 1'b1);
        read_row(8'd0, 0, 1'b1);
        read_row(8'd1, 1, 1'b0);
        read_row(8'd3, 4, 1'b1);
        read_row(8'd4, 0, 1'b1);
        read_row(8'd5, 0, 1'b0);
        read_row(8'd255, 1, 1'b1);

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

        // rst_n asserted in every phase of a row at tch = 10, then near clock edges
        reset_in_row(8'd10, 0, 3);
        reset_in_row(8'd10, 3, 3);
        reset_in_row(8'd10, 16, 3);
        reset_in_row(8'd10, 17, 3);
        reset_in_row(8'd10, 20, 3);
        reset_in_row(8'd10, 28, 3);
        reset_in_row(8'd10, 34, 3);
        reset_in_row(8'd10, 37, 3);
        reset_in_row(8'd10, 42, 3);
        reset_in_row(8'd10, 52, 3);
        reset_in_row(8'd10, 60, 3);
        reset_in_row(8'd10, 65, 3);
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
