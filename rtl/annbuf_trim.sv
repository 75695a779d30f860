// Offset trim search for annbuf.
//
// A rising edge of start raises trim, waits for the bias to settle in the fast
// range, then runs a successive-approximation search on the DAC code from bit 4
// down to bit 0. For each bit we set the trial bit, hold the loop closed so out
// restarts next to the slicer threshold, then open the loop and keep the bit if
// the synchronised cmp reads 1 at the end of the window. When bit 0 is decided,
// trim and open fall, done rises and code holds the result until the next search.

module annbuf_trim #(
    // The bias settles 0.3 us after trim rises from the slow range.
    parameter int SETTLE_CYCLES = 6,
    parameter int CLOSED_CYCLES = 2,
    // The decision reads cmp as it was two clocks before open falls, so out
    // integrates for OPEN_CYCLES - 2 clocks (2.4 us). A half-LSB residual takes
    // up to 1.71 us to reach the slicer's threshold at the slow corner.
    parameter int OPEN_CYCLES   = 26
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic       trim,
    output logic       open,
    output logic [4:0] code,
    output logic       done
);

    localparam logic [4:0] MID_SCALE = 5'd16;
    localparam int LONGEST = (SETTLE_CYCLES > OPEN_CYCLES) ?
        ((SETTLE_CYCLES > CLOSED_CYCLES) ? SETTLE_CYCLES : CLOSED_CYCLES) :
        ((OPEN_CYCLES > CLOSED_CYCLES) ? OPEN_CYCLES : CLOSED_CYCLES);
    localparam int COUNT_WIDTH = (LONGEST > 2) ? $clog2(LONGEST) : 1;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        CLOSED,
        OPEN
    } state_t;

    state_t state;
    logic [COUNT_WIDTH-1:0] count;
    logic [4:0] trial;
    logic start_meta, start_sync, start_last;
    logic cmp_meta, cmp_sync;
    logic start_rise;

    // Input synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
            cmp_meta   <= 1'b0;
            cmp_sync   <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
            cmp_meta   <= cmp;
            cmp_sync   <= cmp_meta;
        end
    end

    // A start held high through reset counts as a rising edge, because
    // start_last leaves reset at 0.
    assign start_rise = start_sync && !start_last;

    // Search sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            trial <= '0;
            code  <= MID_SCALE;
            trim  <= 1'b0;
            open  <= 1'b0;
            done  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_rise) begin
                        state <= SETTLE;
                        count <= COUNT_WIDTH'(SETTLE_CYCLES - 1);
                        trial <= 5'b10000;
                        code  <= MID_SCALE;
                        trim  <= 1'b1;
                        done  <= 1'b0;
                    end
                end

                SETTLE: begin
                    if (count == '0) begin
                        state <= CLOSED;
                        count <= COUNT_WIDTH'(CLOSED_CYCLES - 1);
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                CLOSED: begin
                    if (count == '0) begin
                        state <= OPEN;
                        count <= COUNT_WIDTH'(OPEN_CYCLES - 1);
                        open  <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                OPEN: begin
                    if (count != '0) begin
                        count <= count - 1'b1;
                    end else begin
                        open <= 1'b0;
                        if (trial[0]) begin
                            state <= IDLE;
                            code  <= cmp_sync ? code : code & ~trial;
                            trim  <= 1'b0;
                            done  <= 1'b1;
                        end else begin
                            state <= CLOSED;
                            count <= COUNT_WIDTH'(CLOSED_CYCLES - 1);
                            trial <= trial >> 1;
                            code  <= (cmp_sync ? code : code & ~trial) | (trial >> 1);
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
