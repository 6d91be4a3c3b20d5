// Frequency lock and loss of lock from free-running reference and feedback counts.

module quadrant_lock_detector #(
    parameter int LOSS_COUNT = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] fb_count,
    input  logic       start,         // loop closing
    input  logic       closed,
    input  logic [8:0] window,        // cycles
    input  logic [3:0] lock_windows,
    output logic       window_end,
    output logic       on_target,     // a window whose count lies within one of its target
    output logic       freq_lock,
    output logic       loss
);

    logic [9:0] ref_count;
    logic [9:0] difference;
    logic [9:0] start_difference;
    logic [9:0] lock_difference;
    logic [8:0] count;
    logic [3:0] good;
    logic [3:0] needed;
    logic       steady;
    logic       lock_event;

    // Magnitude of a signed 10-bit value, read as unsigned so that -512 gives 512
    function automatic logic [9:0] magnitude(input logic [9:0] value);
        return value[9] ? -value : value;
    endfunction

    // DIFFERENCE AND JUDGEMENTS
    assign difference = ref_count - fb_count;
    assign steady     = magnitude(difference - start_difference) <= 10'd1;
    assign needed     = (lock_windows == 4'd0) ? 4'd1 : lock_windows;
    assign window_end = closed && (count >= window - 9'd1);
    assign on_target  = window_end && steady;
    assign lock_event = window_end && steady && !freq_lock && ({1'b0, good} + 5'd1 >= {1'b0, needed});
    assign loss       = freq_lock && (magnitude(difference - lock_difference) >= 10'(LOSS_COUNT));

    // REFERENCE COUNTER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            ref_count <= '0;
        else
            ref_count <= ref_count + 10'd1;

    // WINDOWS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start_difference <= '0;
            lock_difference  <= '0;
            count            <= '0;
            good             <= '0;
            freq_lock        <= 1'b0;
        end else if (start) begin
            start_difference <= difference;
            count            <= '0;
            good             <= '0;
            freq_lock        <= 1'b0;
        end else if (!closed) begin
            count     <= '0;
            good      <= '0;
            freq_lock <= 1'b0;
        end else if (window_end) begin
            count <= '0;
            if (steady) begin
                if (good != 4'hf)
                    good <= good + 4'd1;
            end else begin
                start_difference <= difference;
                good             <= '0;
            end
            if (lock_event) begin
                freq_lock       <= 1'b1;
                lock_difference <= difference;
            end
        end else begin
            count <= count + 9'd1;
        end

endmodule
