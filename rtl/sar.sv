// ============================================================================
// sar.sv : quiescent-current calibration search
// ============================================================================
`timescale 1ns / 1ps

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic       comp,
    input  logic       inj_en,
    output logic [5:0] code,
    output logic       cal,
    output logic       inj_on,
    output logic       cal_done
);

    // ------------------------------------------------------------------------
    // States and timing
    // ------------------------------------------------------------------------
    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] FINISH = 3'd3;
    localparam logic [2:0] DONE   = 3'd4;
    localparam logic [2:0] HALT   = 3'd5;

    localparam logic [3:0] SETTLE_CYCLES = 4'd8;
    localparam logic [3:0] BIT_CYCLES    = 4'd12;
    localparam logic [3:0] FINISH_CYCLES = 4'd4;

    localparam logic [5:0] RESET_CODE = 6'b100000;

    logic       ready_meta, ready_sync;
    logic       inj_meta, inj_sync;
    logic [2:0] state, state_next;
    logic [3:0] count, count_next;
    logic [2:0] bit_index, bit_index_next;
    logic [5:0] code_next;
    logic       cal_next, cal_done_next, inj_on_next;

    // ------------------------------------------------------------------------
    // Synchronisers for ready and the inj_en pin
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready_meta <= 1'b0;
            ready_sync <= 1'b0;
            inj_meta   <= 1'b0;
            inj_sync   <= 1'b0;
        end else begin
            ready_meta <= ready;
            ready_sync <= ready_meta;
            inj_meta   <= inj_en;
            inj_sync   <= inj_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    always_comb begin
        state_next     = state;
        count_next     = count + 4'd1;
        bit_index_next = bit_index;
        code_next      = code;

        case (state)
            IDLE: begin
                count_next = 4'd0;
                if (ready_sync) state_next = SETTLE;
            end

            SETTLE: begin
                if (count == SETTLE_CYCLES - 4'd1) begin
                    state_next     = SEARCH;
                    count_next     = 4'd0;
                    bit_index_next = 3'd5;
                    code_next      = RESET_CODE;
                end
            end

            SEARCH: begin
                if (count == BIT_CYCLES - 4'd1) begin
                    count_next = 4'd0;
                    // comp high means the current is still below target
                    if (!comp) code_next[bit_index] = 1'b0;
                    if (bit_index == 3'd0) begin
                        state_next = FINISH;
                    end else begin
                        bit_index_next            = bit_index - 3'd1;
                        code_next[bit_index - 1]  = 1'b1;
                    end
                end
            end

            FINISH: begin
                if (count == FINISH_CYCLES - 4'd1) begin
                    state_next = DONE;
                    count_next = 4'd0;
                end
            end

            DONE: begin
                count_next = 4'd0;
            end

            default: begin
                count_next = 4'd0;
            end
        endcase

        // A supply fault parks the block until the next rst_n pulse, because
        // a search restarted on a rising supply could trim out of range.
        if (!ready_sync && state != IDLE) state_next = HALT;

        if (state_next == IDLE || state_next == HALT) begin
            count_next     = 4'd0;
            bit_index_next = 3'd5;
            code_next      = RESET_CODE;
        end

        cal_next      = (state_next == SETTLE) || (state_next == SEARCH);
        cal_done_next = (state_next == DONE);
        inj_on_next   = cal_done_next && inj_sync;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            count     <= 4'd0;
            bit_index <= 3'd5;
            code      <= RESET_CODE;
            cal       <= 1'b0;
            cal_done  <= 1'b0;
            inj_on    <= 1'b0;
        end else begin
            state     <= state_next;
            count     <= count_next;
            bit_index <= bit_index_next;
            code      <= code_next;
            cal       <= cal_next;
            cal_done  <= cal_done_next;
            inj_on    <= inj_on_next;
        end
    end

endmodule
