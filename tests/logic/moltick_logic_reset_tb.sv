// Reset test of moltick_logic: no output may be unknown in reset or just after it
`timescale 1ps/1ps

module moltick_logic_reset_tb;

    logic         clk_ref = 1'b0;
    logic         clk_fb = 1'b0;
    logic         clk_sd = 1'b0;
    // rst_n starts unknown so that its first low is an edge for the asynchronous resets
    logic         rst_n;
    logic         early = 1'b0;
    logic         psel = 1'b0;
    logic         penable = 1'b0;
    logic         pwrite = 1'b0;
    logic [3:0]   paddr = '0;
    logic [15:0]  pwdata = '0;
    logic [15:0]  prdata;
    logic         pready;
    logic         pslverr;
    logic [127:0] fine;
    logic [3:0]   band;
    logic [2:0]   weight;
    logic [2:0]   div_n;
    logic         pfd_en;
    logic         iref_en;
    logic         hdr_off;
    logic         hdr_hold;
    logic         div_rst_n;
    logic         cnt_rst_n;
    logic         locked;
    logic         fail;

    moltick_logic dut (.*);

    always #2000 clk_ref = !clk_ref;
    always #500  clk_fb = !clk_fb;
    always #300  clk_sd = !clk_sd;

    int unknowns = 0;

    task automatic check(input bit unknown, input string name, input string when);
        if (unknown) begin
            unknowns++;
            $display("unknown %s %s", name, when);
        end
    endtask

    // Icarus 13 can flag a concatenation of nets as unknown, so each output is tested alone.
    task automatic check_outputs(input string when);
        check($isunknown(prdata), "prdata", when);
        check($isunknown(pready), "pready", when);
        check($isunknown(pslverr), "pslverr", when);
        check($isunknown(fine), "fine", when);
        check($isunknown(band), "band", when);
        check($isunknown(weight), "weight", when);
        check($isunknown(div_n), "div_n", when);
        check($isunknown(pfd_en), "pfd_en", when);
        check($isunknown(iref_en), "iref_en", when);
        check($isunknown(hdr_off), "hdr_off", when);
        check($isunknown(hdr_hold), "hdr_hold", when);
        check($isunknown(div_rst_n), "div_rst_n", when);
        check($isunknown(cnt_rst_n), "cnt_rst_n", when);
        check($isunknown(locked), "locked", when);
        check($isunknown(fail), "fail", when);
    endtask

    initial begin
        #100 rst_n = 1'b0;
        #1000 check_outputs("at the reset edge");
        #40000 check_outputs("in reset with the clocks running");
        rst_n = 1'b1;
        #40000 check_outputs("after reset");
        psel = 1'b1;
        for (int address = 0; address < 16; address++) begin
            paddr = 4'(address);
            #1000 check($isunknown(prdata), $sformatf("prdata of address %0d", address), "after reset");
        end
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
