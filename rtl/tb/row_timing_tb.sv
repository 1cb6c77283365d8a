`timescale 1ns / 1ps

// One row of row_sequencer, printed clock by clock for the timing plot
module row_timing_tb;

    localparam real PERIOD = 25.0;
    localparam int  IDLE_CLOCKS = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [7:0] tch = 8'd8;
    logic       rst, tg, caprst, shr, shs, az, azhold, busy;
    int         clock = 0;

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

    always #(PERIOD / 2) clk = ~clk;

    // Outputs of each clock, read just after its rising edge
    task automatic print_clock();
        @(posedge clk);
        #1 $display("clock %0d rst %b tg %b caprst %b shr %b shs %b az %b azhold %b busy %b",
                    clock, rst, tg, caprst, shr, shs, az, azhold, busy);
        clock++;
    endtask

    initial begin
        void'($value$plusargs("tch=%d", tch));

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // Hold, one row, Hold
        repeat (IDLE_CLOCKS) print_clock();
        start = 1'b1;
        print_clock();
        start = 1'b0;
        do print_clock(); while (busy);
        repeat (IDLE_CLOCKS - 1) print_clock();
        $finish;
    end

endmodule
