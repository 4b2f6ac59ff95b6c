// Routed moltick_logic from reset into TRACK at 4.0 GHz and N = 16, then either a window of
// tracking or one of standby written to activity.vcd
`timescale 1ps/1ps

module tracking_tb;

    localparam REF_PS    = 4000;
    localparam SD_PS     = 1000;
    localparam WINDOW_PS = 1000000;
    localparam LOCK_LIMIT_PS = 20000000;

    reg         clk_ref = 0;
    reg         clk_fb  = 0;
    reg         clk_sd  = 0;
    reg         rst_n   = 0;
    reg         early   = 0;
    reg         psel    = 0;
    reg         penable = 0;
    reg         pwrite  = 0;
    reg  [3:0]  paddr   = 0;
    reg  [15:0] pwdata  = 0;
    reg         ring_on = 1;
    reg  [6:0]  lfsr    = 7'h5a;
    reg         standby_window;

    wire [15:0]  prdata;
    wire         pready;
    wire         pslverr;
    wire [127:0] fine;
    wire [3:0]   band;
    wire [2:0]   weight;
    wire [2:0]   div_n;
    wire         pfd_en, iref_en, hdr_off, hdr_hold, div_rst_n, cnt_rst_n, locked, fail;

    moltick_logic dut (
        .clk_ref (clk_ref), .clk_fb (clk_fb), .clk_sd (clk_sd), .rst_n (rst_n), .early (early),
        .psel (psel), .penable (penable), .pwrite (pwrite), .paddr (paddr), .pwdata (pwdata),
        .prdata (prdata), .pready (pready), .pslverr (pslverr), .fine (fine), .band (band),
        .weight (weight), .div_n (div_n), .pfd_en (pfd_en), .iref_en (iref_en), .hdr_off (hdr_off),
        .hdr_hold (hdr_hold), .div_rst_n (div_rst_n), .cnt_rst_n (cnt_rst_n), .locked (locked),
        .fail (fail)
    );

    // clocks: clk_fb lands 20 ps after clk_ref, as in lock
    always #(REF_PS / 2) clk_ref = ~clk_ref;

    initial begin
        #20;
        forever begin
            #(REF_PS / 2) clk_fb = ring_on ? ~clk_fb : 1'b0;
        end
    end

    always #(SD_PS / 2) clk_sd = ring_on ? ~clk_sd : 1'b0;

    // The decision flips on most clk_fb cycles and holds on about one in four, as near lock.
    always @(posedge clk_fb) begin
        lfsr <= {lfsr[5:0], lfsr[6] ^ lfsr[5]};
        early <= #50 (lfsr[0] & lfsr[3]) ? early : ~early;
    end

    task apb_write(input [3:0] address, input [15:0] data);
        begin
            @(posedge clk_ref) #200;
            psel = 1; pwrite = 1; paddr = address; pwdata = data;
            @(posedge clk_ref) #200;
            penable = 1;
            @(posedge clk_ref) #200;
            psel = 0; penable = 0; pwrite = 0;
        end
    endtask

    initial begin
        standby_window = $test$plusargs("standby");
        #(10 * REF_PS) rst_n = 1;
        #(4 * REF_PS);

        // band 8 held, start
        apb_write(4'd2, 16'd8);
        apb_write(4'd0, 16'h0005);

        fork : wait_lock
            begin
                wait (locked === 1'b1);
                disable wait_lock;
            end
            begin
                #(LOCK_LIMIT_PS);
                $display("tracking_tb: no lock within %0d ns", LOCK_LIMIT_PS / 1000);
                $fatal(1);
            end
        join
        $display("tracking_tb: locked at %0d ns", $time / 1000);
        if (fail !== 1'b0) begin
            $display("tracking_tb: fail asserted");
            $fatal(1);
        end
        #(50 * REF_PS);

        // Standby stops the ring once the header is off, and clk_ref runs on into the clock gate.
        if (standby_window) begin
            apb_write(4'd0, 16'h0006);
            #(20 * REF_PS);
            if (hdr_off !== 1'b1 || pfd_en !== 1'b0) begin
                $display("tracking_tb: standby not entered");
                $fatal(1);
            end
            ring_on = 0;
            #(10 * REF_PS);
        end

        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        #(WINDOW_PS);
        if (standby_window) $display("tracking_tb: standby window of %0d ns done", WINDOW_PS / 1000);
        else                $display("tracking_tb: tracking window of %0d ns done", WINDOW_PS / 1000);
        $finish;
    end

endmodule
