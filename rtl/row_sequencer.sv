`timescale 1ns / 1ps

// Row sequencer for one pixel-row read of the charge-domain column.
// A phase register and a down counter step from Reset through the column's Zero
// and both integrations to Hold, and every switch output is a flop loaded from the
// decode of the next phase. The clamp closes in Hold and opens one clock into
// Reset, so col and the selected fd enter the reset loop from vrst, and azhold
// keeps the sink's output gates off their reference from the Gap after Reset
// until Hold. tch is sampled when a start is accepted and raised to 4 if smaller.
// The rising edge that samples start high in Hold sets rst, so rst is high for
// the 16 clocks that follow that edge.
module row_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] tch,
    output logic       rst,
    output logic       tg,
    output logic       caprst,
    output logic       shr,
    output logic       shs,
    output logic       az,
    output logic       azhold,
    output logic       busy
);

    typedef enum logic [3:0] {
        RESET,
        GAP_RESET,
        ZERO,
        GAP_ZERO,
        CLAMP_R,
        INTEGRATE_R,
        GAP_R,
        CLAMP_S,
        TRANSFER,
        SETTLE,
        INTEGRATE_S,
        GAP_S,
        HOLD
    } phase_t;

    localparam logic [7:0] TCH_MIN = 8'd4;
    localparam logic [7:0] ZERO_CLOCKS = 8'd10;

    phase_t     phase, phase_next;
    logic [7:0] count, count_next;
    logic [7:0] tch_row, tch_row_next;
    logic [7:0] length_next;
    logic       accept;

    // Start handling
    // In Hold the counter holds the clocks still needed before a start counts.
    // It is 0 after one Hold clock, and reset loads 1 so that the partial clock
    // after rst_n rises is not taken as the Hold clock.
    assign accept = (phase == HOLD) && (count == 8'd0) && start;

    // Phase lengths
    always_comb begin
        case (phase_next)
            RESET:       length_next = 8'd16;
            GAP_RESET:   length_next = 8'd2;
            ZERO:        length_next = ZERO_CLOCKS;
            CLAMP_R:     length_next = 8'd4;
            INTEGRATE_R: length_next = tch_row_next;
            CLAMP_S:     length_next = 8'd4;
            TRANSFER:    length_next = 8'd12;
            SETTLE:      length_next = 8'd4;
            INTEGRATE_S: length_next = tch_row_next;
            default:     length_next = 8'd1;
        endcase
    end

    // Next phase
    always_comb begin
        phase_next   = phase;
        tch_row_next = tch_row;

        if (phase == HOLD) begin
            if (accept) begin
                phase_next   = RESET;
                tch_row_next = (tch < TCH_MIN) ? TCH_MIN : tch;
            end
        end else if (count == 8'd0) begin
            case (phase)
                RESET:       phase_next = GAP_RESET;
                GAP_RESET:   phase_next = ZERO;
                ZERO:        phase_next = GAP_ZERO;
                GAP_ZERO:    phase_next = CLAMP_R;
                CLAMP_R:     phase_next = INTEGRATE_R;
                INTEGRATE_R: phase_next = GAP_R;
                GAP_R:       phase_next = CLAMP_S;
                CLAMP_S:     phase_next = TRANSFER;
                TRANSFER:    phase_next = SETTLE;
                SETTLE:      phase_next = INTEGRATE_S;
                INTEGRATE_S: phase_next = GAP_S;
                default:     phase_next = HOLD;
            endcase
        end
    end

    // Counter
    always_comb begin
        if (phase_next != phase)
            count_next = length_next - 8'd1;
        else if (count != 8'd0)
            count_next = count - 8'd1;
        else
            count_next = count;
    end

    // State and output flops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= HOLD;
            count   <= 8'd1;
            tch_row <= TCH_MIN;
            rst     <= 1'b0;
            tg      <= 1'b0;
            caprst  <= 1'b1;
            shr     <= 1'b0;
            shs     <= 1'b0;
            az      <= 1'b0;
            azhold  <= 1'b0;
            busy    <= 1'b0;
        end else begin
            phase   <= phase_next;
            count   <= count_next;
            tch_row <= tch_row_next;
            rst     <= (phase_next == RESET);
            tg      <= (phase_next == TRANSFER);
            caprst  <= (phase_next == CLAMP_R) || (phase_next == CLAMP_S) ||
                       (phase_next == TRANSFER) || (phase_next == SETTLE) ||
                       (phase_next == HOLD) || (phase == HOLD);
            shr     <= (phase_next == CLAMP_R) || (phase_next == INTEGRATE_R);
            shs     <= (phase_next == CLAMP_S) || (phase_next == TRANSFER) ||
                       (phase_next == SETTLE) || (phase_next == INTEGRATE_S);
            az      <= (phase_next == ZERO);
            azhold  <= (phase_next != RESET) && (phase_next != HOLD);
            busy    <= (phase_next != HOLD);
        end
    end

endmodule
