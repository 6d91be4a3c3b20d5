// Quadrature integrator: trim search in both comparator input orders, then tracking of each trip code.

module quadrant_integrator #(
    parameter int DECISION_CYCLES = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_out,
    input  logic       start,
    input  logic       calibrating,
    input  logic       locked_state,
    input  logic       freeze,
    input  logic       clear,
    input  logic       trim_write,
    input  logic [7:0] trim_wdata,
    input  logic [8:0] window,        // cycles
    output logic [7:0] trimq,
    output logic       swap,
    output logic [7:0] applied,
    output logic [7:0] trip0,
    output logic [7:0] trip1,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       cal_end,
    output logic       cal_end_fail
);

    localparam logic [8:0] DECIDE_AT = 9'(DECISION_CYCLES);

    logic       order;
    logic [3:0] step;            // 0 to 7 trial bits from the MSB, 8 the end decision
    logic [8:0] count;
    logic [7:0] result;
    logic [7:0] kept;
    logic [7:0] next_trial;
    logic [7:0] mean;
    logic [7:0] tracked;
    logic       order0_out;
    logic       out_of_range;
    logic       decision;
    logic       decide;
    logic       tracking;

    function automatic logic [7:0] average(input logic [7:0] first, input logic [7:0] second);
        return 8'(({1'b0, first} + {1'b0, second} + 9'd1) >> 1);
    endfunction

    // DECISION
    // d = 1 reads Q late, so the code goes down
    assign decision = cmp_out ^ swap;
    assign decide   = count == DECIDE_AT - 9'd1;
    assign tracking = locked_state && cal_done && !cal_fail && !freeze;

    // SEARCH STEP
    assign kept         = decision ? result : trimq;
    assign next_trial   = (step < 4'd7) ? (kept | (8'h80 >> (step + 4'd1))) : kept;
    assign out_of_range = (result == 8'hff && !decision) || (result == 8'h00 && decision);
    assign cal_end      = calibrating && !freeze && decide && step == 4'd8 && order;
    assign cal_end_fail = order0_out || out_of_range;

    // TRACKING STEP
    always_comb begin
        tracked = order ? trip1 : trip0;
        if (decision) begin
            if (tracked != 8'h00)
                tracked = tracked - 8'd1;
        end else if (tracked != 8'hff) begin
            tracked = tracked + 8'd1;
        end
    end

    // MEAN
    // One adder serves the end of the search (order 1, result) and each tracking step
    assign mean = order ? average(trip0, calibrating ? result : tracked) : average(tracked, trip1);

    // CODES
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trimq      <= 8'd128;
            applied    <= 8'd128;
            trip0      <= '0;
            trip1      <= '0;
            swap       <= 1'b0;
            order      <= 1'b0;
            step       <= '0;
            count      <= '0;
            result     <= '0;
            order0_out <= 1'b0;
            cal_done   <= 1'b0;
            cal_fail   <= 1'b0;
        end else begin
            if (freeze) begin
                if (trim_write) begin
                    trimq   <= trim_wdata;
                    applied <= trim_wdata;
                end else begin
                    trimq <= applied;
                end
                count <= '0;
                order <= 1'b0;
            end else if (start) begin
                trimq    <= 8'd128;
                applied  <= 8'd128;
                swap     <= 1'b0;
                order    <= 1'b0;
                step     <= '0;
                count    <= '0;
                result   <= '0;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end else if (calibrating) begin
                if (!decide) begin
                    count <= count + 9'd1;
                end else if (step != 4'd8) begin
                    result  <= kept;
                    trimq   <= next_trial;
                    applied <= next_trial;
                    step    <= step + 4'd1;
                    count   <= '0;
                end else if (!order) begin
                    trip0      <= result;
                    order0_out <= out_of_range;
                    order      <= 1'b1;
                    swap       <= 1'b1;
                    step       <= '0;
                    result     <= '0;
                    trimq      <= 8'd128;
                    applied    <= 8'd128;
                    count      <= '0;
                end else begin
                    trip1    <= result;
                    trimq    <= mean;
                    applied  <= mean;
                    cal_done <= 1'b1;
                    cal_fail <= cal_end_fail;
                    order    <= 1'b0;
                    swap     <= 1'b0;
                    count    <= '0;
                end
            end else if (tracking) begin
                // Q sits at this order's trip code for the decision, then returns to the mean
                if (count == 9'd0) begin
                    swap  <= order;
                    trimq <= order ? trip1 : trip0;
                end
                if (count == DECIDE_AT) begin
                    if (order)
                        trip1 <= tracked;
                    else
                        trip0 <= tracked;
                    trimq   <= mean;
                    applied <= mean;
                end
                if (count >= window - 9'd1) begin
                    count <= '0;
                    order <= !order;
                end else begin
                    count <= count + 9'd1;
                end
            end else begin
                trimq <= applied;
                count <= '0;
                order <= 1'b0;
            end

            if (clear) begin
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end
        end

endmodule
