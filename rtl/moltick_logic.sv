// Top of the moltick logic. The registers, sequencer, band search and lock detector run on
// clk_ref, and the integral path on clk_fb and clk_sd. Signals cross between these clocks only
// through two-flop synchronisers, the integral path's early toggle and Gray-coded counts, which
// carry the clk_fb and clk_sd edges, the decision changes and the integer part of the fine code
// to clk_ref. The proportional weight is taken from the PROP table by band[3:2].

module moltick_logic #(
    parameter logic [2:0] PROP0_RESET = 3'd3,
    parameter logic [2:0] PROP1_RESET = 3'd4,
    parameter logic [2:0] PROP2_RESET = 3'd4,
    parameter logic [2:0] PROP3_RESET = 3'd5,
    parameter int         START_WAIT_CYCLES = 500
) (
    input  logic         clk_ref,
    input  logic         clk_fb,
    input  logic         clk_sd,
    input  logic         rst_n,
    input  logic         early,
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [3:0]   paddr,
    input  logic [15:0]  pwdata,
    output logic [15:0]  prdata,
    output logic         pready,
    output logic         pslverr,
    output logic [127:0] fine,
    output logic [3:0]   band,
    output logic [2:0]   weight,
    output logic [2:0]   div_n,
    output logic         pfd_en,
    output logic         iref_en,
    output logic         hdr_off,
    output logic         hdr_hold,
    output logic         div_rst_n,
    output logic         cnt_rst_n,
    output logic         locked,
    output logic         fail
);

    localparam logic [16:0] MID_CODE = 17'h10000;

    // reset of the clk_ref side
    logic [1:0] ref_reset_sync;
    logic       ref_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) ref_reset_sync <= '0;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    assign ref_rst_n = ref_reset_sync[1];

    // registers
    logic        start;
    logic        standby;
    logic        band_override;
    logic        div_write;
    logic [3:0]  band_register;
    logic [11:0] prop_table;
    logic [2:0]  state;
    logic [6:0]  fine_code;

    // clk_ref gates
    // The registers are clocked only in reset, through an APB access and on the edge after it,
    // which clears the start and DIV write pulses. Once standby has settled, the sequencer and
    // the clk_ref side of the synchronisers stop too, until a write clears standby or starts
    // the loop.
    logic asleep;
    logic clk_regs;
    logic clk_awake;

    clock_gate regs_gate (
        .clk       (clk_ref),
        .enable    (psel || start || div_write || !ref_rst_n),
        .clk_gated (clk_regs)
    );

    clock_gate sleep_gate (
        .clk       (clk_ref),
        .enable    (!asleep || !standby || start),
        .clk_gated (clk_awake)
    );

    regs #(
        .PROP0_RESET (PROP0_RESET),
        .PROP1_RESET (PROP1_RESET),
        .PROP2_RESET (PROP2_RESET),
        .PROP3_RESET (PROP3_RESET)
    ) regs (
        .clk           (clk_regs),
        .rst_n         (ref_rst_n),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .locked        (locked),
        .fail          (fail),
        .state         (state),
        .fine_code     (fine_code),
        .band          (band),
        .start         (start),
        .standby       (standby),
        .band_override (band_override),
        .div_write     (div_write),
        .div_n         (div_n),
        .band_register (band_register),
        .prop_table    (prop_table)
    );

    assign weight = prop_table[3 * band[3:2] +: 3];

    // integral path
    logic         integral_rst_n;
    logic         freeze;
    logic         relock;
    logic [16:0]  acc;
    logic [127:0] fine_raw;
    logic         decision_change;

    /* verilator lint_off PINCONNECTEMPTY */
    integral integral (
        .clk_fb          (clk_fb),
        .clk_sd          (clk_sd),
        .rst_n           (integral_rst_n),
        .early           (early),
        .freeze          (freeze),
        .relock          (relock),
        .relock_rule     (1'b0),
        .preset          (MID_CODE),
        .gear_start      (3'd0),
        .fine            (fine_raw),
        .acc             (acc),
        .gear            (),
        .update          (),
        .decision_change (decision_change)
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // clk_sd side: fine code and decision changes in Gray
    logic [1:0] sd_reset_sync;
    logic       sd_rst_n;
    logic [2:0] fine_ready;
    logic [6:0] code_gray;
    logic [2:0] change_count;
    logic [2:0] change_gray;

    always_ff @(posedge clk_sd or negedge rst_n)
        if (!rst_n) sd_reset_sync <= '0;
        else        sd_reset_sync <= {sd_reset_sync[0], 1'b1};

    assign sd_rst_n = sd_reset_sync[1];

    always_ff @(posedge clk_sd or negedge sd_rst_n)
        if (!sd_rst_n) begin
            fine_ready   <= '0;
            code_gray    <= '0;
            change_count <= '0;
            change_gray  <= '0;
        end else begin
            fine_ready <= {fine_ready[1:0], 1'b1};
            code_gray  <= acc[16:10] ^ (acc[16:10] >> 1);
            if (decision_change) begin
                change_count <= change_count + 3'd1;
                change_gray  <= (change_count + 3'd1) ^ ((change_count + 3'd1) >> 1);
            end
        end

    // The thermometer registers have no reset, so fine is held off until they have been
    // clocked after reset, which keeps the outputs known while the ring is still off.
    assign fine = fine_ready[2] ? fine_raw : '0;

    logic [6:0] code_gray_ref;
    logic [2:0] change_gray_ref;
    logic [2:0] changes;

    synchroniser #(.WIDTH(10)) gray_sync (
        .clk   (clk_awake),
        .rst_n (ref_rst_n),
        .d     ({code_gray, change_gray}),
        .q     ({code_gray_ref, change_gray_ref})
    );

    assign fine_code = gray_to_binary7(code_gray_ref);
    assign changes   = gray_to_binary3(change_gray_ref);

    function automatic logic [6:0] gray_to_binary7(input logic [6:0] gray);
        for (int i = 6; i >= 0; i--) gray_to_binary7[i] = ^(gray >> i);
    endfunction

    function automatic logic [2:0] gray_to_binary3(input logic [2:0] gray);
        for (int i = 2; i >= 0; i--) gray_to_binary3[i] = ^(gray >> i);
    endfunction

    // edge counts of clk_fb and clk_sd
    logic [9:0] fb_count;
    logic [7:0] sd_count;

    gray_count #(.WIDTH(10)) fb_counter (
        .clk        (clk_fb),
        .rst_n      (rst_n),
        .clk_read   (clk_awake),
        .rst_read_n (ref_rst_n),
        .count      (fb_count)
    );

    gray_count #(.WIDTH(8)) sd_counter (
        .clk        (clk_sd),
        .rst_n      (rst_n),
        .clk_read   (clk_awake),
        .rst_read_n (ref_rst_n),
        .count      (sd_count)
    );

    // clk_ref gated in standby for the search and the lock detector
    logic clock_enable;
    logic clk_gated;

    clock_gate clock_gate (
        .clk       (clk_ref),
        .enable    (clock_enable),
        .clk_gated (clk_gated)
    );

    // band search
    logic       search_start;
    logic [3:0] search_band;
    logic [7:0] search_step;
    logic       search_done;
    logic       search_fail;

    band_search band_search (
        .clk      (clk_gated),
        .rst_n    (ref_rst_n),
        .start    (search_start),
        .fb_count (fb_count),
        .band     (search_band),
        .step     (search_step),
        .done     (search_done),
        .fail     (search_fail)
    );

    // lock detector
    logic detect_run;
    logic tracking;
    logic lock;
    logic rail;
    logic lost;

    lock_detect lock_detect (
        .clk       (clk_gated),
        .rst_n     (ref_rst_n),
        .run       (detect_run),
        .tracking  (tracking),
        .fine_code (fine_code),
        .changes   (changes),
        .fb_count  (fb_count),
        .lock      (lock),
        .rail      (rail),
        .lost      (lost)
    );

    // sequencer
    sequencer #(
        .START_WAIT_CYCLES (START_WAIT_CYCLES)
    ) sequencer (
        .clk            (clk_awake),
        .rst_n          (ref_rst_n),
        .start          (start),
        .standby        (standby),
        .band_override  (band_override),
        .div_write      (div_write),
        .band_register  (band_register),
        .div_n          (div_n),
        .sd_count       (sd_count),
        .fine_code      (fine_code),
        .search_start   (search_start),
        .search_done    (search_done),
        .search_fail    (search_fail),
        .search_band    (search_band),
        .search_step    (search_step),
        .lock           (lock),
        .rail           (rail),
        .lost           (lost),
        .detect_run     (detect_run),
        .tracking       (tracking),
        .state          (state),
        .locked         (locked),
        .fail           (fail),
        .band           (band),
        .pfd_en         (pfd_en),
        .iref_en        (iref_en),
        .hdr_off        (hdr_off),
        .hdr_hold       (hdr_hold),
        .div_rst_n      (div_rst_n),
        .cnt_rst_n      (cnt_rst_n),
        .integral_rst_n (integral_rst_n),
        .freeze         (freeze),
        .relock         (relock),
        .clock_enable   (clock_enable),
        .asleep         (asleep)
    );

endmodule


// Two-flop synchroniser
module synchroniser #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= d;
            q    <= meta;
        end

endmodule


// Free-running edge count in Gray code, read as binary in another clock
module gray_count #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             clk_read,
    input  logic             rst_read_n,
    output logic [WIDTH-1:0] count
);

    logic [1:0]       reset_sync;
    logic             counter_rst_n;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_read;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign counter_rst_n = reset_sync[1];
    assign binary_next   = binary + 1'b1;

    always_ff @(posedge clk or negedge counter_rst_n)
        if (!counter_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end

    synchroniser #(.WIDTH(WIDTH)) read_sync (
        .clk   (clk_read),
        .rst_n (rst_read_n),
        .d     (gray),
        .q     (gray_read)
    );

    always_comb
        for (int i = 0; i < WIDTH; i++) count[i] = ^(gray_read >> i);

endmodule


// Latch-based clock gate, enable taken while the clock is low
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic clk_gated
);

    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign clk_gated = clk && enable_latched;

endmodule
