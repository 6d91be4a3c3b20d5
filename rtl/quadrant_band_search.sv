// Binary search of the ring band with the loop open, then a recount of the two nearest bands.

module quadrant_band_search #(
    parameter int SETTLE_CYCLES = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       searching,
    input  logic       freeze,
    input  logic       band_write,
    input  logic [2:0] band_wdata,
    input  logic [9:0] fb_count,
    input  logic [8:0] window,        // cycles
    output logic [2:0] band,
    output logic       done
);

    localparam int STEP_WIDTH = $clog2(SETTLE_CYCLES + 257);

    typedef enum logic [1:0] {
        BISECT,
        RECOUNT_FIRST,
        RECOUNT_SECOND
    } step_t;

    step_t                 step, step_next;
    logic [1:0]            bit_index, bit_index_next;
    logic [2:0]            probe, probe_next;       // band under count
    logic [2:0]            result, result_next;
    logic [9:0]            snapshot;
    logic [9:0]            first_error;
    logic [STEP_WIDTH-1:0] count;
    logic [9:0]            edges;
    logic [9:0]            error;
    logic                  settle_end;
    logic                  step_end;
    logic [2:0]            kept;

    function automatic logic [9:0] magnitude(input logic [9:0] value);
        return value[9] ? -value : value;
    endfunction

    // COUNT OF ONE STEP
    assign edges      = fb_count - snapshot;
    assign error      = magnitude(edges - {1'b0, window});
    assign settle_end = count == STEP_WIDTH'(SETTLE_CYCLES - 1);
    assign step_end   = searching && (count >= STEP_WIDTH'(SETTLE_CYCLES - 1) + STEP_WIDTH'(window));

    // A trial band that counts at least the window is as fast as the target or faster
    assign kept = (edges >= {1'b0, window}) ? probe : result;

    // NEXT STEP
    always_comb begin
        step_next      = step;
        bit_index_next = bit_index;
        probe_next     = probe;
        result_next    = result;
        done           = 1'b0;

        case (step)
            BISECT: begin
                result_next = kept;
                if (bit_index != 2'd0) begin
                    bit_index_next = bit_index - 2'd1;
                    probe_next     = kept | (3'b001 << (bit_index - 2'd1));
                end else begin
                    step_next  = RECOUNT_FIRST;
                    probe_next = kept;
                end
            end

            RECOUNT_FIRST: begin
                if (result == 3'd7) begin
                    done = step_end;
                end else begin
                    step_next  = RECOUNT_SECOND;
                    probe_next = result + 3'd1;
                end
            end

            default: begin
                done       = step_end;
                probe_next = (error < first_error) ? result + 3'd1 : result;
            end
        endcase
    end

    // STEPS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step        <= BISECT;
            bit_index   <= 2'd2;
            probe       <= '0;
            result      <= '0;
            snapshot    <= '0;
            first_error <= '0;
            count       <= '0;
        end else if (start) begin
            step      <= BISECT;
            bit_index <= 2'd2;
            probe     <= 3'b100;
            result    <= '0;
            count     <= '0;
        end else if (searching) begin
            if (settle_end)
                snapshot <= fb_count;
            if (step_end) begin
                step      <= step_next;
                bit_index <= bit_index_next;
                probe     <= probe_next;
                result    <= result_next;
                count     <= '0;
                if (step == RECOUNT_FIRST)
                    first_error <= error;
            end else begin
                count <= count + STEP_WIDTH'(1);
            end
        end

    // BAND OUTPUT
    // A frozen band takes host writes only, so a search that is still running leaves it where it is.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            band <= '0;
        else if (freeze) begin
            if (band_write)
                band <= band_wdata;
        end else if (start)
            band <= 3'b100;
        else if (step_end)
            band <= probe_next;

endmodule
