// Register block on the ref_clk write port, with combinational read.

module quadrant_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    input  logic [2:0] state,
    input  logic       locked,
    input  logic       alarm,         // fb_clk domain, no reference edges
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic       dead_ring,
    input  logic       lost_set,
    input  logic [2:0] band,
    input  logic [7:0] trim,
    input  logic [7:0] trip0,
    input  logic [7:0] trip1,
    input  logic [4:0] dutyi,
    input  logic [4:0] dutyib,
    input  logic [4:0] dutyq,
    input  logic [4:0] dutyqb,
    input  logic [6:0] calstat,
    output logic       enable,
    output logic       ratio,
    output logic       freeze_band,
    output logic       freeze_trim,
    output logic       freeze_duty,
    output logic       restart,
    output logic       ratio_change,
    output logic       band_write,
    output logic       trim_write,
    output logic [3:0] duty_write,
    output logic [7:0] write_data,
    output logic [3:0] lock_windows,
    output logic [8:0] window         // cycles
);

    localparam logic [3:0] CTRL    = 4'd0;
    localparam logic [3:0] BAND    = 4'd1;
    localparam logic [3:0] TRIM    = 4'd2;
    localparam logic [3:0] STATUS  = 4'd3;
    localparam logic [3:0] LOCKCFG = 4'd4;
    localparam logic [3:0] TRIP0   = 4'd5;
    localparam logic [3:0] TRIP1   = 4'd6;
    localparam logic [3:0] DUTYI   = 4'd7;
    localparam logic [3:0] DUTYIB  = 4'd8;
    localparam logic [3:0] DUTYQ   = 4'd9;
    localparam logic [3:0] DUTYQB  = 4'd10;
    localparam logic [3:0] CALSTAT = 4'd11;

    logic       lost;
    logic [1:0] window_select;
    logic       ctrl_write;

    // WRITE STROBES
    assign ctrl_write   = reg_we && reg_addr == CTRL;
    assign restart      = ctrl_write && reg_wdata[4] && reg_wdata[0];
    assign ratio_change = ctrl_write && reg_wdata[1] != ratio;
    assign band_write   = reg_we && reg_addr == BAND && freeze_band;
    assign trim_write   = reg_we && reg_addr == TRIM && freeze_trim;
    assign duty_write   = {4{reg_we && freeze_duty}} & {reg_addr == DUTYQB, reg_addr == DUTYQ, reg_addr == DUTYIB,
                                                        reg_addr == DUTYI};
    assign write_data   = reg_wdata;
    assign window       = 9'd32 << window_select;

    // CTRL AND LOCKCFG
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable        <= 1'b1;
            ratio         <= 1'b1;
            freeze_band   <= 1'b0;
            freeze_trim   <= 1'b0;
            freeze_duty   <= 1'b0;
            lock_windows  <= 4'd4;
            window_select <= 2'd1;
        end else if (reg_we) begin
            if (reg_addr == CTRL) begin
                enable      <= reg_wdata[0];
                ratio       <= reg_wdata[1];
                freeze_band <= reg_wdata[2];
                freeze_trim <= reg_wdata[3];
                freeze_duty <= reg_wdata[5];
            end
            if (reg_addr == LOCKCFG) begin
                lock_windows  <= reg_wdata[3:0];
                window_select <= reg_wdata[5:4];
            end
        end

    // STICKY LOST
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            lost <= 1'b0;
        else if (lost_set)
            lost <= 1'b1;
        else if (reg_we && reg_addr == STATUS && reg_wdata[1])
            lost <= 1'b0;

    // READ
    always_comb
        case (reg_addr)
            CTRL:    reg_rdata = {2'd0, freeze_duty, 1'b0, freeze_trim, freeze_band, ratio, enable};
            BAND:    reg_rdata = {5'd0, band};
            TRIM:    reg_rdata = trim;
            STATUS:  reg_rdata = {state, dead_ring, cal_fail, cal_done, lost || alarm, locked};
            LOCKCFG: reg_rdata = {2'd0, window_select, lock_windows};
            TRIP0:   reg_rdata = trip0;
            TRIP1:   reg_rdata = trip1;
            DUTYI:   reg_rdata = {3'd0, dutyi};
            DUTYIB:  reg_rdata = {3'd0, dutyib};
            DUTYQ:   reg_rdata = {3'd0, dutyq};
            DUTYQB:  reg_rdata = {3'd0, dutyqb};
            CALSTAT: reg_rdata = {1'b0, calstat};
            default: reg_rdata = 8'd0;
        endcase

endmodule
