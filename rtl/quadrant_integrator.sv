// Quadrature integrator: phase and duty trim searches in both comparator input orders, then tracking of the phase.

module quadrant_integrator (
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
    input  logic       freeze_duty,
    input  logic [3:0] duty_write,
    input  logic [4:0] duty_wdata,
    output logic [7:0] trimq,
    output logic [5:0] thr,           // threshold DAC, 32 for no shift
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
    output logic [6:0] calstat
);

    localparam logic [2:0] DUTY_END       = 3'd5;
    localparam logic [3:0] THR_END        = 4'd6;
    localparam logic [5:0] THR_MIDDLE     = 6'd32;
    localparam logic [6:0] BALANCE_LOW    = 7'd61;  // the sum of the two orders' codes is 63 at balance
    localparam logic [6:0] BALANCE_HIGH   = 7'd65;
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
    logic [3:0] step;            // 0 to 7 trial bits from the MSB, 8 the end decision (6 for the threshold)
    logic [8:0] count;
    logic [7:0] result;
    logic [7:0] kept;
    logic [7:0] next_trial;
    logic [7:0] mean;
    logic       order0_out;
    logic       out_of_range;
    logic       decision;
    logic       decide;
    logic       tracking;
    logic       phase_out;
    logic       phase_last;
    logic       phase_stop;
    logic       phase_fail;

    logic [5:0] thr_trip0;
    logic [5:0] thr_kept;
    logic [5:0] thr_next_trial;
    logic [6:0] balance;
    logic       thr_decide;
    logic       thr_out_of_range;
    logic       round_end;
    logic       blind;
    logic       move_down;
    logic       move_up;
    logic       at_end;
    logic       track_end;        // a move would have left the trim's range
    logic       track_out;        // an order's threshold search left the DAC's range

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

    function automatic logic [8:0] thr_settle(input logic [3:0] trial);
        case (trial)
            4'd0:    return 9'd10;  // back to 32 from the other order's result, up to 32 codes
            4'd1:    return 9'd8;   // 16 codes
            4'd2:    return 9'd7;   // 8
            4'd3:    return 9'd6;   // 4
            4'd4:    return 9'd4;   // 2
            default: return 9'd3;   // 1, and the end decision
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
    assign calstat      = {track_out, track_end, duty_out, phase_out};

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
    // Q stays on the applied code while the threshold is searched in each order, as the phase is. A late Q lowers
    // both orders' codes, so their sum sits below its balance of 63 and the applied code goes down.
    assign thr_decide       = count == thr_settle(step);
    assign thr_kept         = decision ? result[5:0] : thr;
    assign thr_next_trial   = (step < 4'd5) ? (thr_kept | (6'h20 >> (step + 4'd1))) : thr_kept;
    assign thr_out_of_range = (result[5:0] == 6'h3f && !decision) || (result[5:0] == 6'h00 && decision);
    assign round_end        = tracking && thr_decide && step == THR_END && order;
    assign balance          = {1'b0, thr_trip0} + {1'b0, result[5:0]};
    assign blind            = order0_out || thr_out_of_range;
    assign move_down        = !blind && balance <= BALANCE_LOW;
    assign move_up          = !blind && balance >= BALANCE_HIGH;
    assign at_end           = (move_down && applied == 8'h00) || (move_up && applied == 8'hff);

    // MEAN
    assign mean = average(trip0, result);

    // PHASE CODE AND DECISION TIMER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trimq      <= 8'd128;
            applied    <= 8'd128;
            thr        <= THR_MIDDLE;
            thr_trip0  <= '0;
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
                // Each part starts its timer and its order afresh. A TRIM write on the edge after the one that sets
                // freeze_trim reruns before the last branch below has returned the threshold, so it returns here too.
                swap  <= 1'b0;
                order <= 1'b0;
                count <= '0;
                thr   <= THR_MIDDLE;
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
                if (!thr_decide) begin
                    count <= count + 9'd1;
                end else if (step != THR_END) begin
                    result <= {2'b00, thr_kept};
                    thr    <= thr_next_trial;
                    step   <= step + 4'd1;
                    count  <= '0;
                end else begin
                    if (!order) begin
                        thr_trip0  <= result[5:0];
                        order0_out <= thr_out_of_range;
                    end else if (move_down && !at_end) begin
                        trimq   <= applied - 8'd1;
                        applied <= applied - 8'd1;
                    end else if (move_up && !at_end) begin
                        trimq   <= applied + 8'd1;
                        applied <= applied + 8'd1;
                    end
                    order  <= !order;
                    swap   <= !order;
                    step   <= '0;
                    result <= '0;
                    thr    <= THR_MIDDLE;
                    count  <= '0;
                end
            end else begin
                // Every round starts afresh from order 0 at the middle threshold
                trimq  <= applied;
                thr    <= THR_MIDDLE;
                swap   <= 1'b0;
                order  <= 1'b0;
                step   <= '0;
                result <= '0;
                count  <= '0;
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
            track_end <= 1'b0;
            track_out <= 1'b0;
        end else begin
            if (start || rerun) begin
                cal_done  <= 1'b0;
                cal_fail  <= 1'b0;
                track_end <= 1'b0;
                track_out <= 1'b0;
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

            // Tracking keeps the lock and its last code, and flags a move it could not make
            if (round_end && blind) begin
                track_out <= 1'b1;
                cal_fail  <= 1'b1;
            end
            if (round_end && at_end) begin
                track_end <= 1'b1;
                cal_fail  <= 1'b1;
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
