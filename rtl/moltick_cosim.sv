// Logic of the moltick deck for d_cosim, on one input and one output vector

// din[0] carries clk_ref, which nothing here uses yet
/* verilator lint_off UNUSEDSIGNAL */
module moltick_cosim (
    input  logic [30:0]  din,
    output logic [152:0] dout
);
/* verilator lint_on UNUSEDSIGNAL */

    logic       clk_fb;
    logic       clk_sd;
    logic       rst_n;
    logic [3:0] band_preset;
    logic [3:0] band;

    assign clk_fb = din[1];
    assign clk_sd = din[2];
    assign rst_n  = din[4];
    assign band_preset = din[28:25];

    // The loop run starts at gear_start and takes the relock rule (2 changes a gear) down to the
    // tracking gear, without the relock's load of its own gear while frozen.
    /* verilator lint_off PINCONNECTEMPTY */
    integral integral (
        .clk_fb          (clk_fb),
        .clk_sd          (clk_sd),
        .rst_n           (rst_n),
        .early           (din[3]),
        .freeze          (din[30]),
        .relock          (1'b0),
        .relock_rule     (din[29]),
        .preset          (din[24:8]),
        .gear_start      (din[7:5]),
        .fine            (dout[127:0]),
        .acc             (dout[148:132]),
        .gear            (dout[151:149]),
        .update          (dout[152]),
        .decision_change ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // BAND register with band override
    always_latch
        if (!rst_n) band = band_preset;

    assign dout[131:128] = band;

endmodule
