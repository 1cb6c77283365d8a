`timescale 1ns / 1ps

// Reset test for row_sequencer: unknown outputs from an unknown start
module row_sequencer_reset_tb;

    localparam real PERIOD = 25.0;
    localparam int  SEED = 29;
    localparam int  RESET_CLOCKS = 8;
    localparam int  STOPPED_CLOCKS = 4;
    localparam int  RUN_CLOCKS = 64;
    localparam int  COPIES = 4;
    localparam int  OUTPUTS = 8;

    function automatic string clock_name(input int copy);
        case (copy)
            0:       return "running";
            1:       return "stopped low";
            2:       return "stopped high";
            default: return "stopped unknown";
        endcase
    endfunction

    logic [COPIES-1:0]      clk = 'x;
    logic                   rst_n = 1'bx;
    logic [COPIES-1:0]      start = 'x;
    logic [7:0]             tch [COPIES];
    wire  [OUTPUTS*COPIES-1:0] outputs;

    int  unknowns = 0;
    int  seed = SEED;
    bit  running = 1'b0;
    bit  released = 1'b0;

    // One copy of the design for each clock during reset
    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        row_sequencer dut (
            .clk    (clk[copy]),
            .rst_n  (rst_n),
            .start  (start[copy]),
            .tch    (tch[copy]),
            .rst    (outputs[OUTPUTS * copy + 7]),
            .tg     (outputs[OUTPUTS * copy + 6]),
            .caprst (outputs[OUTPUTS * copy + 5]),
            .shr    (outputs[OUTPUTS * copy + 4]),
            .shs    (outputs[OUTPUTS * copy + 3]),
            .az     (outputs[OUTPUTS * copy + 2]),
            .azhold (outputs[OUTPUTS * copy + 1]),
            .busy   (outputs[OUTPUTS * copy + 0])
        );
    end

    // Clocks
    // The first copy is clocked from the start, through the unknown inputs and the
    // whole reset. The others are held until STOPPED_CLOCKS after rst_n rises.
    initial begin
        #(PERIOD) clk[0] = 1'b0;
        forever #(PERIOD / 2) clk[0] = ~clk[0];
    end

    always @(clk[0])
        if (running)
            clk[COPIES-1:1] = {(COPIES - 1){clk[0]}};

    // Inputs
    // Only the running copy gets random inputs before release, and the stopped ones
    // keep x. After release every input is known, since an unknown start would
    // rightly make the outputs unknown.
    always @(negedge clk[0])
        if (!released) begin
            start[0] = 1'($urandom);
            tch[0] = 8'($urandom);
        end else begin
            for (int copy = 0; copy < COPIES; copy++) begin
                start[copy] = 1'($urandom_range(0, 3) == 0);
                tch[copy] = 8'($urandom);
            end
        end

    task automatic count_unknowns(input string when);
        int count;
        for (int copy = 0; copy < COPIES; copy++) begin
            count = 0;
            for (int index = 0; index < OUTPUTS; index++)
                if (outputs[OUTPUTS * copy + index] !== 1'b0 && outputs[OUTPUTS * copy + index] !== 1'b1)
                    count++;
            if (count > 0)
                $display("UNKNOWN: %s, clock %s, at %0t: rst tg caprst shr shs az azhold busy = %b",
                         when, clock_name(copy), $time, outputs[OUTPUTS * copy +: OUTPUTS]);
            unknowns += count;
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        void'($urandom(seed));
        for (int copy = 0; copy < COPIES; copy++)
            tch[copy] = 'x;

        // Stopped clocks: low, high and unknown
        #(2 * PERIOD + 3);
        clk[1] = 1'b0;
        clk[2] = 1'b1;

        // Reset
        #(PERIOD) rst_n = 1'b0;
        #1 count_unknowns("reset asserted");
        repeat (RESET_CLOCKS) begin
            @(negedge clk[0]);
            #1 count_unknowns("in reset");
        end

        // Release with the clocks still stopped, then start them
        #3 rst_n = 1'b1;
        released = 1'b1;
        repeat (STOPPED_CLOCKS) begin
            @(negedge clk[0]);
            #1 count_unknowns("released, clocks stopped");
        end
        @(posedge clk[0]);
        #2 running = 1'b1;
        clk[COPIES-1:1] = {(COPIES - 1){clk[0]}};
        repeat (RUN_CLOCKS) begin
            @(negedge clk[0]);
            #1 count_unknowns("released, clocks running");
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
