// Quadrature integrator: duty and phase trim searches in both comparator input orders, then tracking of the phase.

module quadrant_integrator #(
    parameter int DECISION_CYCLES      = 12,
    parameter int DUTY_DECISION_CYCLES = 8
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
    input  logic       freeze_duty,
    input  logic [3:0] duty_write,
    input  logic [4:0] duty_wdata,
    output logic [7:0] trimq,
    output logic       swap,
    output logic [7:0] applied,
    output logic [7:0] trip0,
    output logic [7:0] trip1,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       cal_end,
    output logic       cal_end_fail,
    output logic [3:0][4:0] duty,     // I, Ib, Q, Qb
    output logic [4:0] sense,
    output logic [4:0] calstat
);

    localparam logic [8:0] DECIDE_AT      = 9'(DECISION_CYCLES);
    localparam logic [8:0] DUTY_DECIDE_AT = 9'(DUTY_DECISION_CYCLES);
    localparam logic [2:0] DUTY_END       = 3'd5;
    localparam logic [4:0] DUTY_MIDDLE    = 5'd16;
    localparam logic [4:0] SENSE_PHASE    = 5'b00001;
    localparam logic [4:0] SENSE_I        = 5'b00010;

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
    logic       phase_out;

    logic       duty_busy;
    logic [1:0] duty_index;       // I, Ib, Q, Qb
    logic [2:0] duty_step;        // 0 to 4 trial bits from the MSB, 5 the end decision
    logic [4:0] duty_result;
    logic [4:0] duty_trip0;
    logic [4:0] duty_present;
    logic [4:0] duty_kept;
    logic [4:0] duty_next_trial;
    logic [4:0] duty_mean;
    logic [3:0] duty_out;
    logic       duty_order0_out;
    logic       duty_out_of_range;
    logic       duty_decide;
    logic       duty_stop;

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
    assign cal_end_fail = order0_out || out_of_range || |duty_out;
    assign calstat      = {duty_out, phase_out};

    // DUTY SEARCH STEP
    // The searched output is on the comparator's positive input, so d = 1 reads its duty as too long
    assign duty_present      = duty[duty_index];
    assign duty_decide       = count == DUTY_DECIDE_AT - 9'd1;
    assign duty_stop         = !calibrating || freeze || freeze_duty;
    assign duty_kept         = decision ? duty_result : duty_present;
    assign duty_next_trial   = (duty_step < 3'd4) ? (duty_kept | (5'h10 >> (duty_step + 3'd1))) : duty_kept;
    assign duty_out_of_range = (duty_result == 5'h1f && !decision) || (duty_result == 5'h00 && decision);
    assign duty_mean         = 5'(({1'b0, duty_trip0} + {1'b0, duty_result} + 6'd1) >> 1);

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
            phase_out  <= 1'b0;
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
                trimq     <= 8'd128;
                applied   <= 8'd128;
                swap      <= 1'b0;
                order     <= 1'b0;
                step      <= '0;
                count     <= '0;
                result    <= '0;
                phase_out <= 1'b0;
                cal_done  <= 1'b0;
                cal_fail  <= 1'b0;
            end else if (duty_busy && calibrating) begin
                // The duty search shares the decision timer and the comparator order
                if (freeze_duty) begin
                    count <= '0;
                    order <= 1'b0;
                    swap  <= 1'b0;
                end else if (!duty_decide) begin
                    count <= count + 9'd1;
                end else begin
                    count <= '0;
                    if (duty_step == DUTY_END) begin
                        order <= !order;
                        swap  <= !order;
                    end
                end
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
                    trip1     <= result;
                    trimq     <= mean;
                    applied   <= mean;
                    phase_out <= order0_out || out_of_range;
                    cal_done  <= 1'b1;
                    cal_fail  <= cal_end_fail;
                    order     <= 1'b0;
                    swap      <= 1'b0;
                    count     <= '0;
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

    // DUTY SEARCH
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            duty            <= {4{DUTY_MIDDLE}};
            sense           <= SENSE_PHASE;
            duty_busy       <= 1'b0;
            duty_index      <= '0;
            duty_step       <= '0;
            duty_result     <= '0;
            duty_trip0      <= '0;
            duty_order0_out <= 1'b0;
            duty_out        <= '0;
        end else begin
            if (start) begin
                duty_busy   <= !freeze_duty;
                sense       <= freeze_duty ? SENSE_PHASE : SENSE_I;
                duty_index  <= '0;
                duty_step   <= '0;
                duty_result <= '0;
                duty_out    <= '0;
                if (!freeze_duty)
                    duty[0] <= DUTY_MIDDLE;
            end else if (duty_busy && duty_stop) begin
                // Leaving CAL or a freeze ends the search on the present codes
                duty_busy <= 1'b0;
                sense     <= SENSE_PHASE;
            end else if (duty_busy && duty_decide) begin
                if (duty_step != DUTY_END) begin
                    duty_result      <= duty_kept;
                    duty[duty_index] <= duty_next_trial;
                    duty_step        <= duty_step + 3'd1;
                end else if (!order) begin
                    duty_trip0       <= duty_result;
                    duty_order0_out  <= duty_out_of_range;
                    duty_step        <= '0;
                    duty_result      <= '0;
                    duty[duty_index] <= DUTY_MIDDLE;
                end else begin
                    duty[duty_index]     <= duty_mean;
                    duty_out[duty_index] <= duty_order0_out || duty_out_of_range;
                    duty_step            <= '0;
                    duty_result          <= '0;
                    if (duty_index == 2'd3) begin
                        duty_busy <= 1'b0;
                        sense     <= SENSE_PHASE;
                    end else begin
                        duty_index              <= duty_index + 2'd1;
                        duty[duty_index + 2'd1] <= DUTY_MIDDLE;
                        sense                   <= sense << 1;
                    end
                end
            end

            for (int output_index = 0; output_index < 4; output_index++)
                if (duty_write[output_index])
                    duty[output_index] <= duty_wdata;
        end

endmodule
