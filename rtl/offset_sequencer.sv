// Successive-approximation search of the read path's offset in test mode.
// After reset the sequencer holds one normal low phase, raises tm, and then
// strobes five levels of the injector, each after a 50 ns low phase, halving
// the interval [lo, hi] on q. It reports lo + hi in 1.25 mV units and flags a
// search that never left an end of the range.

`timescale 1ns/1ps

module offset_sequencer (
    input  logic       tck,
    input  logic       rst_n,
    input  logic       q,
    output logic       clk,
    output logic       tm,
    output logic [4:0] code,
    output logic       done,
    output logic       range_flag,
    output logic [6:0] offset
);

    // Phase lengths in tck periods
    localparam logic [2:0] PRELUDE_PERIODS = 3'd5;
    localparam logic [2:0] SETTLE_PERIODS  = 3'd5;
    localparam logic [2:0] STROBES         = 3'd5;

    localparam logic [1:0] PRELUDE  = 2'd0;
    localparam logic [1:0] SETTLE   = 2'd1;
    localparam logic [1:0] STROBE   = 2'd2;
    localparam logic [1:0] FINISHED = 2'd3;

    localparam logic signed [5:0] BOTTOM = -6'sd16;
    localparam logic signed [5:0] TOP    = 6'sd16;

    logic [1:0]        state;
    logic [2:0]        count;
    logic [2:0]        strobe;
    logic signed [5:0] lo, hi;

    // Interval after this strobe's answer
    logic signed [5:0] level, lo_next, hi_next, level_next;
    logic signed [6:0] sum_next;

    assign level      = 6'((7'(lo) + 7'(hi)) >>> 1);
    assign lo_next    = q ? lo : level;
    assign hi_next    = q ? level : hi;
    assign sum_next   = 7'(lo_next) + 7'(hi_next);
    assign level_next = 6'(sum_next >>> 1);

    // Sign and magnitude of a level, which never leaves -15 to 15
    function automatic logic [4:0] level_code(input logic signed [5:0] n);
        logic [3:0] magnitude;
        magnitude  = n[5] ? 4'(-n[3:0]) : n[3:0];
        level_code = {!n[5] && (n != 6'sd0), magnitude};
    endfunction

    always_ff @(posedge tck or negedge rst_n) begin
        if (!rst_n) begin
            state      <= PRELUDE;
            count      <= 3'd0;
            strobe     <= 3'd0;
            lo         <= BOTTOM;
            hi         <= TOP;
            clk        <= 1'b0;
            tm         <= 1'b0;
            code       <= 5'd0;
            done       <= 1'b0;
            range_flag <= 1'b0;
            offset     <= 7'd0;
        end else begin
            case (state)

                // Normal low phase, so the replica and latch precharge.
                // It ends on the sixth edge after reset, which leaves five
                // whole periods whenever reset is released.
                PRELUDE: begin
                    if (count == PRELUDE_PERIODS) begin
                        state <= SETTLE;
                        count <= 3'd0;
                        tm    <= 1'b1;
                        code  <= level_code(level);
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                // Low phase with the level applied
                SETTLE: begin
                    if (count == SETTLE_PERIODS - 3'd1) begin
                        state <= STROBE;
                        count <= 3'd0;
                        clk   <= 1'b1;
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                // One period high; q is taken at the edge that ends it
                STROBE: begin
                    clk <= 1'b0;
                    lo  <= lo_next;
                    hi  <= hi_next;
                    if (strobe == STROBES - 3'd1) begin
                        state      <= FINISHED;
                        tm         <= 1'b0;
                        code       <= 5'd0;
                        done       <= 1'b1;
                        offset     <= sum_next;
                        range_flag <= (lo_next == BOTTOM) || (hi_next == TOP);
                    end else begin
                        state  <= SETTLE;
                        strobe <= strobe + 3'd1;
                        code   <= level_code(level_next);
                    end
                end

                default: ;

            endcase
        end
    end

endmodule
