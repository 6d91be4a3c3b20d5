// Start-up, search, acquisition and calibration sequence, and the mode changes.

module quadrant_sequencer #(
    parameter int BIAS_CYCLES     = 80,
    parameter int CHECK_CYCLES    = 16,
    parameter int ALIVE_COUNT     = 4,
    parameter int KICKS           = 3,
    parameter int SETTLE_CYCLES   = 16,
    parameter int ACQUIRE_WINDOWS = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       ratio_change,
    input  logic       freeze_band,
    input  logic       freeze_trim,
    input  logic       freeze_duty,
    input  logic       trim_write,
    input  logic [9:0] fb_count,
    input  logic       band_done,
    input  logic       window_end,
    input  logic       on_target,
    input  logic       freq_lock,
    input  logic       loss,
    input  logic       missing,       // no reference edges, from the watchdog
    input  logic       cal_busy,
    input  logic       cal_fail,
    input  logic       trim_good,
    input  logic       duty_good,
    output logic [2:0] state_code,
    output logic       preset,
    output logic       kick,
    output logic       locked,
    output logic       watch,         // arms the watchdog
    output logic       dead_ring,
    output logic       bias_start,
    output logic       band_start,
    output logic       lock_start,
    output logic       cal_start,
    output logic       rerun,
    output logic       lost_set,
    output logic       searching,
    output logic       closed,
    output logic       calibrating,
    output logic       locked_state
);

    localparam int COUNT_WIDTH   = $clog2(BIAS_CYCLES + CHECK_CYCLES + SETTLE_CYCLES + 1);
    localparam int KICK_WIDTH    = $clog2(KICKS + 1);
    localparam int WINDOWS_WIDTH = $clog2(ACQUIRE_WINDOWS + 1);

    typedef enum logic [2:0] {
        IDLE     = 3'd0,
        BIAS     = 3'd1,
        SEARCH   = 3'd2,
        ACQUIRE  = 3'd3,
        CAL      = 3'd4,
        LOCKED   = 3'd5,
        CAL_FAIL = 3'd6,
        DEAD     = 3'd7
    } state_t;

    typedef enum logic [1:0] {
        SETTLE,
        CHECK,
        KICK,
        RETRY
    } phase_t;

    state_t                   state, state_next;
    phase_t                   phase, phase_next;
    logic [COUNT_WIDTH-1:0]   count, count_next;
    logic [KICK_WIDTH-1:0]    kicks, kicks_next;
    logic [WINDOWS_WIDTH-1:0] windows, windows_next;
    logic [9:0]               snapshot, snapshot_next;
    logic [9:0]               edges;
    logic                     kick_next;
    logic                     dead_next;
    logic                     closed_next;
    logic                     timeout;
    logic                     lock_lost;

    assign state_code   = state;
    assign searching    = state == SEARCH;
    assign calibrating  = state == CAL;
    assign locked_state = state == LOCKED;
    assign closed       = state == ACQUIRE || state == CAL || state == LOCKED || state == CAL_FAIL;
    assign edges        = fb_count - snapshot;
    assign timeout      = window_end && !freq_lock && windows == WINDOWS_WIDTH'(ACQUIRE_WINDOWS - 1);
    assign closed_next  = state_next == ACQUIRE || state_next == CAL || state_next == LOCKED ||
                          state_next == CAL_FAIL;
    assign lock_lost    = loss || (missing && watch);

    // NEXT STATE
    always_comb begin
        state_next    = state;
        phase_next    = phase;
        count_next    = (state == BIAS) ? count + COUNT_WIDTH'(1) : '0;
        kicks_next    = kicks;
        windows_next  = windows;
        snapshot_next = snapshot;
        kick_next     = 1'b0;
        dead_next     = dead_ring;
        bias_start    = 1'b0;
        band_start    = 1'b0;
        lock_start    = 1'b0;
        cal_start     = 1'b0;
        rerun         = 1'b0;
        lost_set      = 1'b0;

        if (!enable) begin
            state_next = IDLE;
        end else if (restart || state == IDLE) begin
            state_next = BIAS;
            bias_start = 1'b1;
            phase_next = SETTLE;
            count_next = '0;
            kicks_next = '0;
            dead_next  = 1'b0;
        end else begin
            case (state)
                BIAS:
                    case (phase)
                        SETTLE:
                            if (count == COUNT_WIDTH'(BIAS_CYCLES - 1)) begin
                                phase_next    = CHECK;
                                count_next    = '0;
                                snapshot_next = fb_count;
                            end

                        CHECK:
                            if (count == COUNT_WIDTH'(CHECK_CYCLES - 1)) begin
                                count_next = '0;
                                if (edges >= 10'(ALIVE_COUNT)) begin
                                    state_next = SEARCH;
                                end else if (kicks == KICK_WIDTH'(KICKS)) begin
                                    state_next = DEAD;
                                    dead_next  = 1'b1;
                                end else begin
                                    phase_next = KICK;
                                    kick_next  = 1'b1;
                                    kicks_next = kicks + KICK_WIDTH'(1);
                                end
                            end

                        KICK: begin
                            phase_next = RETRY;
                            count_next = '0;
                        end

                        default:
                            if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
                                phase_next    = CHECK;
                                count_next    = '0;
                                snapshot_next = fb_count;
                            end
                    endcase

                SEARCH:
                    if (ratio_change)
                        state_next = SEARCH;
                    else if (band_done)
                        state_next = ACQUIRE;

                // The calibration starts on the first window whose count is within one of its target and runs
                // beside the remaining lock windows, because the I/Q phase and the duty do not depend on the
                // loop's phase. Frequency lock is awaited in CAL.
                ACQUIRE:
                    if (ratio_change) begin
                        state_next = SEARCH;
                    end else if (on_target) begin
                        state_next = CAL;
                    end else if (timeout) begin
                        lost_set   = 1'b1;
                        state_next = SEARCH;
                    end

                CAL:
                    if (lock_lost || timeout) begin
                        lost_set   = 1'b1;
                        state_next = SEARCH;
                    end else if (ratio_change) begin
                        state_next = SEARCH;
                    end else if (trim_write && !freeze_duty) begin
                        rerun = 1'b1;
                    end else if (!cal_busy && freq_lock && cal_fail) begin
                        state_next = CAL_FAIL;
                    end else if (!cal_busy && freq_lock) begin
                        state_next = LOCKED;
                    end

                LOCKED, CAL_FAIL:
                    if (lock_lost) begin
                        lost_set   = 1'b1;
                        state_next = SEARCH;
                    end else if (ratio_change) begin
                        state_next = SEARCH;
                    end else if (trim_write && !freeze_duty) begin
                        rerun      = 1'b1;
                        state_next = CAL;
                    end

                default: ;
            endcase

            // Every return to SEARCH starts a new search, or closes the loop on the frozen band
            if (state_next == SEARCH && (state != SEARCH || ratio_change)) begin
                if (freeze_band) begin
                    state_next = ACQUIRE;
                    lock_start = 1'b1;
                end else begin
                    band_start = 1'b1;
                end
            end

            if (state_next == ACQUIRE && state != ACQUIRE)
                lock_start = 1'b1;
            if (state_next == CAL && state == ACQUIRE)
                cal_start = 1'b1;
        end

        if (lock_start)
            windows_next = '0;
        else if ((state == ACQUIRE || state == CAL) && window_end && !freq_lock)
            windows_next = windows + WINDOWS_WIDTH'(1);
    end

    // STATE
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= BIAS;
            phase     <= SETTLE;
            count     <= '0;
            kicks     <= '0;
            windows   <= '0;
            snapshot  <= '0;
            preset    <= 1'b1;
            kick      <= 1'b0;
            locked    <= 1'b0;
            watch     <= 1'b0;
            dead_ring <= 1'b0;
        end else begin
            state     <= state_next;
            phase     <= phase_next;
            count     <= count_next;
            kicks     <= kicks_next;
            windows   <= windows_next;
            snapshot  <= snapshot_next;
            preset    <= !closed_next;
            kick      <= kick_next;
            dead_ring <= dead_next;

            // The pin falls on the edge that leaves LOCKED or CAL_FAIL. It rises a cycle after the trim and the
            // duty have each been calibrated in range or frozen.
            locked <= freq_lock && (state == LOCKED || state == CAL_FAIL) && state_next == state &&
                      (trim_good || freeze_trim) && (duty_good || freeze_duty);

            // The watchdog is armed only while fb_clk runs at the reference frequency. It is disarmed on the edge
            // that leaves lock, so the samples that it still compares come from lock, whatever a ratio change or a
            // new band then does to fb_clk.
            watch <= freq_lock && (state_next == CAL || state_next == LOCKED || state_next == CAL_FAIL);
        end

endmodule
