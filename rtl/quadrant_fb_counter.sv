// Feedback edge counter, Gray-coded on fb_clk and captured into the ref_clk domain.

module quadrant_fb_counter (
    input  logic       fb_clk,
    input  logic       fb_rst_n,   // reset pin, not synchronised
    input  logic       ref_clk,
    input  logic       rst_n,
    output logic [9:0] fb_count
);

    logic [9:0] gray;
    logic [9:0] captured;

    function automatic logic [9:0] to_binary(input logic [9:0] code);
        logic [9:0] value;
        value = code;
        for (int shift = 1; shift < 10; shift++)
            value = value ^ (code >> shift);
        return value;
    endfunction

    function automatic logic [9:0] to_gray(input logic [9:0] value);
        return value ^ (value >> 1);
    endfunction

    // FEEDBACK DOMAIN
    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n)
            gray <= '0;
        else
            gray <= to_gray(to_binary(gray) + 10'd1);

    // CAPTURE
    // The falling edge of ref_clk lies half a cycle from the feedback edges once the loop is locked.
    // While the loop is open the capture can meet a change, but only one Gray bit moves per edge,
    // so it reads either the old or the new count.
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            captured <= '0;
        else
            captured <= gray;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            fb_count <= '0;
        else
            fb_count <= to_binary(captured);

endmodule
