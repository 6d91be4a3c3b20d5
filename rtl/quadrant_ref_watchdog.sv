// Loss-of-reference watchdog: a reference toggle sampled on the falling edge of fb_clk while frequency lock holds.

module quadrant_ref_watchdog #(
    parameter int QUIET_CYCLES = 3
) (
    input  logic ref_clk,
    input  logic rst_n,         // synchronised to ref_clk
    input  logic fb_clk,
    input  logic fb_rst_n,      // reset pin, not synchronised
    input  logic watch,         // ref_clk domain, frequency lock held in CAL, LOCKED or CAL_FAIL
    output logic alarm,         // fb_clk domain
    output logic missing        // alarm synchronised to ref_clk
);

    localparam int QUIET_WIDTH = $clog2(QUIET_CYCLES);

    logic                   toggle;
    logic [1:0]             toggle_sync;
    logic                   toggle_last;
    logic [1:0]             watch_sync;
    logic [QUIET_WIDTH-1:0] quiet;          // fb_clk cycles in a row without a reference toggle
    logic [1:0]             alarm_sync;
    logic                   armed;
    logic                   change;

    // REFERENCE TOGGLE
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            toggle <= 1'b0;
        else
            toggle <= !toggle;

    // FEEDBACK DOMAIN
    // In lock the rising edges of the two clocks lie tens of picoseconds apart in either order, so the toggle is
    // sampled on the falling edge of fb_clk, half a feedback period from both.
    assign armed  = watch_sync[1];
    assign change = toggle_sync[1] != toggle_last;

    always_ff @(negedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            toggle_sync <= '0;
            toggle_last <= 1'b0;
            watch_sync  <= '0;
            quiet       <= '0;
            alarm       <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[0], toggle};
            toggle_last <= toggle_sync[1];
            watch_sync  <= {watch_sync[0], watch};

            if (!armed || change)
                quiet <= '0;
            else if (quiet != QUIET_WIDTH'(QUIET_CYCLES - 1))
                quiet <= quiet + QUIET_WIDTH'(1);

            // The alarm holds until the reference domain has left lock and dropped watch, so that locked cannot
            // rise again in the cycles before that domain sees the loss.
            alarm <= armed && (alarm || (!change && quiet == QUIET_WIDTH'(QUIET_CYCLES - 1)));
        end

    // BACK TO THE REFERENCE DOMAIN
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            alarm_sync <= '0;
        else
            alarm_sync <= {alarm_sync[0], alarm};

    assign missing = alarm_sync[1];

endmodule
