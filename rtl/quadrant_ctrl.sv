// Control logic of crux-quadrant: sequencer, band search, lock and reference watch, duty and phase trim, registers.

module quadrant_ctrl #(
    parameter int BIAS_CYCLES     = 80,
    parameter int CHECK_CYCLES    = 16,
    parameter int ALIVE_COUNT     = 4,
    parameter int KICKS           = 3,
    parameter int SETTLE_CYCLES   = 16,
    parameter int ACQUIRE_WINDOWS = 16,
    parameter int LOSS_COUNT      = 2,
    parameter int QUIET_CYCLES    = 3
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       cmp_out,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [2:0] band,
    output logic [7:0] trimq,
    output logic [7:0] trimi,
    output logic [5:0] thr,
    output logic [4:0] dutyi,
    output logic [4:0] dutyib,
    output logic [4:0] dutyq,
    output logic [4:0] dutyqb,
    output logic [4:0] sense,
    output logic       ratio,
    output logic       preset,
    output logic       kick,
    output logic       swap,
    output logic       locked,
    output logic       cal_fail
);

    logic [1:0] reset_sync;
    logic       rst_sync_n;

    logic       enable;
    logic       freeze_band;
    logic       freeze_trim;
    logic       freeze_duty;
    logic       restart;
    logic       ratio_change;
    logic       band_write;
    logic       trim_write;
    logic [3:0] duty_write;
    logic [7:0] write_data;
    logic [3:0] lock_windows;
    logic [8:0] window;

    logic [2:0] state_code;
    logic       dead_ring;
    logic       bias_start;
    logic       band_start;
    logic       lock_start;
    logic       cal_start;
    logic       rerun;
    logic       lost_set;
    logic       searching;
    logic       closed;
    logic       calibrating;
    logic       locked_state;
    logic       lock_flag;
    logic       watch;
    logic       alarm;
    logic       missing;

    logic [9:0] fb_count;
    logic       band_done;
    logic       window_end;
    logic       on_target;
    logic       freq_lock;
    logic       loss;

    logic [7:0] applied;
    logic [7:0] trip0;
    logic [7:0] trip1;
    logic       cal_done;
    logic       cal_busy;
    logic       trim_good;
    logic       duty_good;
    logic [3:0][4:0] duty;
    logic [6:0] calstat;

    // RESET SYNCHRONISER
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign rst_sync_n = reset_sync[1];

    // REGISTERS
    // The registers hold their value while reg_we is low, so they leave reset on the pin itself. A CTRL write on
    // the first edge after the release is then kept for the sequencer, which starts two edges later.
    quadrant_regs regs (
        .clk          (ref_clk),
        .rst_n        (rst_n),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_we       (reg_we),
        .reg_rdata    (reg_rdata),
        .state        (state_code),
        .locked       (locked),
        .alarm        (alarm),
        .cal_done     (cal_done),
        .cal_fail     (cal_fail),
        .dead_ring    (dead_ring),
        .lost_set     (lost_set),
        .band         (band),
        .trim         (applied),
        .trip0        (trip0),
        .trip1        (trip1),
        .dutyi        (dutyi),
        .dutyib       (dutyib),
        .dutyq        (dutyq),
        .dutyqb       (dutyqb),
        .calstat      (calstat),
        .enable       (enable),
        .ratio        (ratio),
        .freeze_band  (freeze_band),
        .freeze_trim  (freeze_trim),
        .freeze_duty  (freeze_duty),
        .restart      (restart),
        .ratio_change (ratio_change),
        .band_write   (band_write),
        .trim_write   (trim_write),
        .duty_write   (duty_write),
        .write_data   (write_data),
        .lock_windows (lock_windows),
        .window       (window)
    );

    // SEQUENCER
    quadrant_sequencer #(
        .BIAS_CYCLES     (BIAS_CYCLES),
        .CHECK_CYCLES    (CHECK_CYCLES),
        .ALIVE_COUNT     (ALIVE_COUNT),
        .KICKS           (KICKS),
        .SETTLE_CYCLES   (SETTLE_CYCLES),
        .ACQUIRE_WINDOWS (ACQUIRE_WINDOWS)
    ) sequencer (
        .clk          (ref_clk),
        .rst_n        (rst_sync_n),
        .enable       (enable),
        .restart      (restart),
        .ratio_change (ratio_change),
        .freeze_band  (freeze_band),
        .freeze_trim  (freeze_trim),
        .freeze_duty  (freeze_duty),
        .trim_write   (trim_write),
        .fb_count     (fb_count),
        .band_done    (band_done),
        .window_end   (window_end),
        .on_target    (on_target),
        .freq_lock    (freq_lock),
        .loss         (loss),
        .missing      (missing),
        .cal_busy     (cal_busy),
        .cal_fail     (cal_fail),
        .trim_good    (trim_good),
        .duty_good    (duty_good),
        .state_code   (state_code),
        .preset       (preset),
        .kick         (kick),
        .locked       (lock_flag),
        .watch        (watch),
        .dead_ring    (dead_ring),
        .bias_start   (bias_start),
        .band_start   (band_start),
        .lock_start   (lock_start),
        .cal_start    (cal_start),
        .rerun        (rerun),
        .lost_set     (lost_set),
        .searching    (searching),
        .closed       (closed),
        .calibrating  (calibrating),
        .locked_state (locked_state)
    );

    // FEEDBACK COUNTER
    quadrant_fb_counter fb_counter (
        .fb_clk   (fb_clk),
        .fb_rst_n (rst_n),
        .ref_clk  (ref_clk),
        .rst_n    (rst_sync_n),
        .fb_count (fb_count)
    );

    // REFERENCE WATCHDOG
    quadrant_ref_watchdog #(
        .QUIET_CYCLES (QUIET_CYCLES)
    ) watchdog (
        .ref_clk  (ref_clk),
        .rst_n    (rst_sync_n),
        .fb_clk   (fb_clk),
        .fb_rst_n (rst_n),
        .watch    (watch),
        .alarm    (alarm),
        .missing  (missing)
    );

    // The ref_clk registers cannot act while the reference is missing, so the alarm clears the pin itself
    assign locked = lock_flag && !alarm;

    // BAND SEARCH
    quadrant_band_search #(
        .SETTLE_CYCLES (SETTLE_CYCLES)
    ) band_search (
        .clk        (ref_clk),
        .rst_n      (rst_sync_n),
        .start      (band_start),
        .searching  (searching),
        .freeze     (freeze_band),
        .band_write (band_write),
        .band_wdata (write_data[2:0]),
        .fb_count   (fb_count),
        .window     (window),
        .band       (band),
        .done       (band_done)
    );

    // LOCK DETECTOR
    quadrant_lock_detector #(
        .LOSS_COUNT (LOSS_COUNT)
    ) lock_detector (
        .clk          (ref_clk),
        .rst_n        (rst_sync_n),
        .fb_count     (fb_count),
        .start        (lock_start),
        .closed       (closed),
        .window       (window),
        .lock_windows (lock_windows),
        .window_end   (window_end),
        .on_target    (on_target),
        .freq_lock    (freq_lock),
        .loss         (loss)
    );

    // QUADRATURE INTEGRATOR
    quadrant_integrator integrator (
        .clk          (ref_clk),
        .rst_n        (rst_sync_n),
        .cmp_out      (cmp_out),
        .start        (cal_start),
        .rerun        (rerun),
        .calibrating  (calibrating),
        .locked_state (locked_state),
        .freeze       (freeze_trim),
        .clear        (bias_start),
        .trim_write   (trim_write),
        .trim_wdata   (write_data),
        .freeze_duty  (freeze_duty),
        .duty_write   (duty_write),
        .duty_wdata   (write_data[4:0]),
        .trimq        (trimq),
        .thr          (thr),
        .swap         (swap),
        .applied      (applied),
        .trip0        (trip0),
        .trip1        (trip1),
        .busy         (cal_busy),
        .cal_done     (cal_done),
        .cal_fail     (cal_fail),
        .trim_good    (trim_good),
        .duty_good    (duty_good),
        .duty         (duty),
        .sense        (sense),
        .calstat      (calstat)
    );

    assign trimi  = ~trimq;
    assign dutyi  = duty[0];
    assign dutyib = duty[1];
    assign dutyq  = duty[2];
    assign dutyqb = duty[3];

endmodule
