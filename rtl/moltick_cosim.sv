// Logic of the moltick deck for d_cosim, on one input and one output vector

// din[0] carries clk_ref, which nothing here uses yet
/* verilator lint_off UNUSEDSIGNAL */
module moltick_cosim (
    input  logic [28:0]  din,
    output logic [151:0] dout
);
/* verilator lint_on UNUSEDSIGNAL */

    logic       clk_fb;
    logic       clk_sd;
    logic       rst_n;
    logic [3:0] band_preset;
    logic [3:0] band;
    logic       gear_msb;

    assign clk_fb = din[1];
    assign clk_sd = din[2];
    assign rst_n  = din[4];
    assign band_preset = din[27:24];

    /* verilator lint_off PINCONNECTEMPTY */
    integral integral (
        .clk_fb          (clk_fb),
        .clk_sd          (clk_sd),
        .rst_n           (rst_n),
        .early           (din[3]),
        .freeze          (din[28]),
        .relock          (1'b0),
        .relock_rule     (1'b0),
        .preset          (din[23:7]),
        .gear_start      ({1'b0, din[6:5]}),
        .fine            (dout[127:0]),
        .acc             (dout[148:132]),
        .gear            ({gear_msb, dout[150:149]}),
        .update          (dout[151]),
        .decision_change ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // BAND register with band override
    always_latch
        if (!rst_n) band = band_preset;

    assign dout[131:128] = band;

endmodule
