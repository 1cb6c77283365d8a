`timescale 1ns / 1ps

// Self-checking testbench for row_sequencer
module row_sequencer_tb;

    localparam real PERIOD = 25.0;
    localparam int  WATCHDOG_CLOCKS = 20000;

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
    int seed = 17;
    bit reset_seen = 1'b0;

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

    // Unknown outputs
    always @(pattern or busy or posedge reset_seen or negedge clk)
        if (reset_seen && ^{pattern, busy} === 1'bx) begin
            $display("FAIL: unknown output at %0t (rst tg caprst shr shs busy = %b %b %b %b %b %b)",
                     $time, rst, tg, caprst, shr, shs, busy);
            failures++;
        end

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
        if (reset_seen && rst_n) begin
            if (busy !== (pattern != HOLD_P)) begin
                $display("FAIL: busy = %b with outputs %b at %0t", busy, pattern, $time);
                failures++;
            end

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

    task automatic expect_hold(input string where);
        if (pattern !== HOLD_P || busy !== 1'b0) begin
            $display("FAIL: %s, outputs %b busy %b instead of Hold at %0t", where, pattern, busy, $time);
            failures++;
        end
    endtask

    // Start a row after idle clocks of Hold, from a negedge in Hold
    task automatic start_row(input logic [7:0] count, input int idle);
        repeat (idle) @(negedge clk);
        start = 1'b1;
        tch = count;
        @(negedge clk);
        if (pattern !== RESET_P || busy !== 1'b1) begin
            $display("FAIL: start at tch = %0d not accepted, outputs %b busy %b", count, pattern, busy);
            failures++;
        end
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
        #1;
    endtask

    // Row table, phase by phase
    function automatic logic [4:0] phase_pattern(input int index);
        case (index)
            0:       return RESET_P;
            2:       return CLAMP_R_P;
            3:       return INTEGRATE_R_P;
            5, 7:    return CLAMP_S_P;
            6:       return TRANSFER_P;
            8:       return INTEGRATE_S_P;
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
        expect_hold("start in the first clock after reset");
        @(negedge clk);
        if (pattern !== RESET_P || busy !== 1'b1) begin
            $display("FAIL: start after one Hold clock not accepted, outputs %b busy %b", pattern, busy);
            failures++;
        end
        start = 1'b0;
        tch = 8'($urandom);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        void'($urandom(seed));

        // Reset with the clock running
        #3 rst_n = 1'b0;
        #1 reset_seen = 1'b1;
        expect_hold("in reset");
        repeat (3) @(posedge clk);
        #1 expect_hold("in reset after clocks");

        release_and_start(8'd4);
        finish_row(1'b0);
        check_row(8'd4, 0);

        // Rows with start pulses and tch changes while busy
        read_row(8'd40, 2, 1'b1);
        read_row(8'd2, 0, 1'b1);
        read_row(8'd0, 0, 1'b1);
        read_row(8'd3, 4, 1'b1);
        read_row(8'd5, 0, 1'b0);
        read_row(8'd255, 1, 1'b1);

        // Reset in the middle of a row
        start_row(8'd40, 0);
        repeat (30) @(negedge clk);
        #3 rst_n = 1'b0;
        #1 expect_hold("after reset in a row");
        release_and_start(8'd6);
        finish_row(1'b1);
        check_row(8'd6, 0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
