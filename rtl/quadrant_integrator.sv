// Quadrature integrator: phase and duty trim searches in both comparator input orders, then tracking of the phase.

module quadrant_integrator #(
    parameter int DECISION_CYCLES = 12  // trip code moved to tracking decision
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_out,
    input  logic       start,         // entry to CAL from ACQUIRE
    input  logic       rerun,         // duty search again at a written trim code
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
    output logic       busy,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       trim_good,     // last phase search ended in range
    output logic       duty_good,     // last duty search ended in range on all four outputs
    output logic [3:0][4:0] duty,     // I, Ib, Q, Qb
    output logic [4:0] sense,
    output logic [4:0] calstat
);

    localparam logic [8:0] DECIDE_AT      = 9'(DECISION_CYCLES);
    localparam logic [2:0] DUTY_END       = 3'd5;
    localparam logic [4:0] DUTY_MIDDLE    = 5'd16;
    localparam logic [4:0] SENSE_PHASE    = 5'b00001;
    localparam logic [4:0] SENSE_I        = 5'b00010;

    typedef enum logic [1:0] {
        IDLE,
        PHASE,
        DUTY
    } part_t;

    part_t      part;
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
    logic       phase_last;
    logic       phase_stop;
    logic       phase_fail;

    logic [1:0] duty_index;       // I, Ib, Q, Qb
    logic [2:0] duty_step;        // 0 to 4 trial bits from the MSB, 5 the end decision
    logic [4:0] duty_result;
    logic [4:0] duty_trip0;
    logic [4:0] duty_present;
    logic [4:0] duty_kept;
    logic [4:0] duty_next_trial;
    logic [4:0] duty_mean;
    logic [3:0] duty_out;
    logic [3:0] duty_out_next;
    logic       duty_order0_out;
    logic       duty_out_of_range;
    logic       duty_decide;
    logic       duty_last;
    logic       duty_stop;
    logic       duty_begin;
    logic       abort;
    logic       finish;

    function automatic logic [7:0] average(input logic [7:0] first, input logic [7:0] second);
        return 8'(({1'b0, first} + {1'b0, second} + 9'd1) >> 1);
    endfunction

    // SETTLING
    // Cycles from the code step before each decision until the comparator's input stays within a quarter code of
    // its final value, rounded up (settling measured at ss on the schematic, development run)
    function automatic logic [8:0] phase_settle(input logic [3:0] trial);
        case (trial)
            4'd0:    return 9'd14;  // back to 128 from the other order's trip, up to 128 codes
            4'd1:    return 9'd13;  // 64 codes
            4'd2:    return 9'd11;  // 32
            4'd3:    return 9'd10;  // 16
            4'd4:    return 9'd8;   // 8
            4'd5:    return 9'd7;   // 4
            4'd6:    return 9'd6;   // 2
            default: return 9'd4;   // 1, and the end decision
        endcase
    endfunction

    function automatic logic [8:0] duty_settle(input logic [2:0] trial);
        case (trial)
            3'd0:    return 9'd10;  // back to 16 from the applied code or the other order's trip, up to 16 codes
            3'd1:    return 9'd8;   // 8 codes
            3'd2:    return 9'd7;   // 4
            3'd3:    return 9'd6;   // 2
            default: return 9'd4;   // 1, and the end decision
        endcase
    endfunction

    // DECISION
    // d = 1 reads Q late, so the code goes down. The comparator latches its input on the edge that ends the
    // settling, and cmp_out is read one edge later, so every search decision takes its settling plus one cycle.
    assign decision = cmp_out ^ swap;
    assign decide   = count == phase_settle(step);
    assign tracking = locked_state && trim_good && !freeze;
    assign busy     = part != IDLE;

    // SEARCH STEP
    assign kept         = decision ? result : trimq;
    assign next_trial   = (step < 4'd7) ? (kept | (8'h80 >> (step + 4'd1))) : kept;
    assign out_of_range = (result == 8'hff && !decision) || (result == 8'h00 && decision);
    assign phase_fail   = order0_out || out_of_range;
    assign phase_last   = decide && step == 4'd8 && order;
    assign calstat      = {duty_out, phase_out};

    // DUTY SEARCH STEP
    // The searched output is on the comparator's positive input, so d = 1 reads its duty as too long
    assign duty_present      = duty[duty_index];
    assign duty_decide       = count == duty_settle(duty_step);
    assign duty_kept         = decision ? duty_result : duty_present;
    assign duty_next_trial   = (duty_step < 3'd4) ? (duty_kept | (5'h10 >> (duty_step + 3'd1))) : duty_kept;
    assign duty_out_of_range = (duty_result == 5'h1f && !decision) || (duty_result == 5'h00 && decision);
    assign duty_mean         = 5'(({1'b0, duty_trip0} + {1'b0, duty_result} + 6'd1) >> 1);
    assign duty_last         = duty_decide && duty_step == DUTY_END && order;

    always_comb begin
        duty_out_next = duty_out;
        if (part == DUTY && duty_last && !freeze_duty)
            duty_out_next[duty_index] = duty_order0_out || duty_out_of_range;
    end

    // PARTS OF THE CALIBRATION
    // The phase is searched first and the duty at the phase code that it leaves. freeze ends the phase search on
    // its present code and freeze_duty ends the duty search on its present codes.
    assign phase_stop = part == PHASE && calibrating && (freeze || phase_last);
    assign duty_stop  = part == DUTY && calibrating && (freeze_duty || (duty_last && duty_index == 2'd3));
    assign abort      = busy && !calibrating;
    assign duty_begin = !freeze_duty && (rerun || (start && freeze) || phase_stop);
    assign finish     = !rerun && (start ? freeze && freeze_duty : (phase_stop && freeze_duty) || duty_stop);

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

    // PHASE CODE AND DECISION TIMER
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
        end else begin
            if (start) begin
                swap      <= 1'b0;
                order     <= 1'b0;
                count     <= '0;
                step      <= '0;
                result    <= '0;
                phase_out <= 1'b0;
                if (!freeze) begin
                    trimq   <= 8'd128;
                    applied <= 8'd128;
                end
            end else if (rerun || phase_stop || duty_stop || abort) begin
                // Each part starts its timer and its order afresh
                swap  <= 1'b0;
                order <= 1'b0;
                count <= '0;
                if (phase_stop && !freeze) begin
                    trip1     <= result;
                    trimq     <= mean;
                    applied   <= mean;
                    phase_out <= phase_fail;
                end
            end else if (part == DUTY) begin
                // The duty search shares the decision timer and the comparator order
                if (!duty_decide) begin
                    count <= count + 9'd1;
                end else begin
                    count <= '0;
                    if (duty_step == DUTY_END) begin
                        order <= !order;
                        swap  <= !order;
                    end
                end
            end else if (part == PHASE) begin
                if (!decide) begin
                    count <= count + 9'd1;
                end else if (step != 4'd8) begin
                    result  <= kept;
                    trimq   <= next_trial;
                    applied <= next_trial;
                    step    <= step + 4'd1;
                    count   <= '0;
                end else begin
                    trip0      <= result;
                    order0_out <= out_of_range;
                    order      <= 1'b1;
                    swap       <= 1'b1;
                    step       <= '0;
                    result     <= '0;
                    trimq      <= 8'd128;
                    applied    <= 8'd128;
                    count      <= '0;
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

            // A frozen trim takes host writes only
            if (freeze) begin
                if (trim_write) begin
                    trimq   <= trim_wdata;
                    applied <= trim_wdata;
                end else begin
                    trimq <= applied;
                end
            end
        end

    // DUTY SEARCH
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            duty            <= {4{DUTY_MIDDLE}};
            sense           <= SENSE_PHASE;
            duty_index      <= '0;
            duty_step       <= '0;
            duty_result     <= '0;
            duty_trip0      <= '0;
            duty_order0_out <= 1'b0;
            duty_out        <= '0;
        end else begin
            if (start)
                duty_out <= '0;

            if (duty_begin) begin
                sense       <= SENSE_I;
                duty_index  <= '0;
                duty_step   <= '0;
                duty_result <= '0;
                duty_out    <= '0;
                duty[0]     <= DUTY_MIDDLE;
            end else if (part == DUTY && (abort || freeze_duty)) begin
                // Leaving CAL or a freeze ends the search on the present codes
                sense <= SENSE_PHASE;
            end else if (part == DUTY && duty_decide) begin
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
                    duty[duty_index] <= duty_mean;
                    duty_out         <= duty_out_next;
                    duty_step        <= '0;
                    duty_result      <= '0;
                    if (duty_index == 2'd3) begin
                        sense <= SENSE_PHASE;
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

    // CALIBRATION STATUS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            part      <= IDLE;
            cal_done  <= 1'b0;
            cal_fail  <= 1'b0;
            trim_good <= 1'b0;
            duty_good <= 1'b0;
        end else begin
            if (start || rerun) begin
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end

            if (start && !freeze)
                part <= PHASE;
            else if (duty_begin)
                part <= DUTY;
            else if (finish || abort)
                part <= IDLE;

            if (start && !freeze)
                trim_good <= 1'b0;
            else if (phase_stop && !freeze)
                trim_good <= !phase_fail;

            if (duty_begin)
                duty_good <= 1'b0;
            else if (duty_stop && !freeze_duty)
                duty_good <= duty_out_next == 4'd0;

            if (finish) begin
                cal_done <= 1'b1;
                cal_fail <= !start && (((phase_stop && !freeze) ? phase_fail : phase_out) || |duty_out_next);
            end

            // A code written by the host is vouched for only by its freeze
            if (trim_write)
                trim_good <= 1'b0;
            if (|duty_write)
                duty_good <= 1'b0;

            if (clear) begin
                cal_done  <= 1'b0;
                cal_fail  <= 1'b0;
                trim_good <= 1'b0;
                duty_good <= 1'b0;
            end
        end

endmodule
