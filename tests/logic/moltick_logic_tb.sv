// Directed cases of moltick_logic around a behavioural ring, divider and PFD
`timescale 1ps/1fs

module moltick_logic_tb;

    localparam realtime REF_PS     = 4000.0;
    localparam realtime RESTART_PS = 50000.0;
    localparam realtime DECIDE_PS  = 30.0;

    // ring period in ps: base * (1 + BAND_STEP * band + FINE_STEP * fine), so the fine range
    // is 2.25 band steps and band 4 at mid-code gives 4.0 GHz
    localparam real BAND_STEP = 0.22;
    localparam real FINE_STEP = 0.22 * 2.25 / 128;

    // frequency shift per weight unit while UP or DN is high
    localparam real UP_SHIFT  = 0.035;
    localparam real DN_SHIFT  = 0.028;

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
    logic [127:0] fine;
    logic [3:0]   band;
    logic [2:0]   weight;
    logic [2:0]   div_n;
    logic         pfd_en;
    logic         hdr_off;
    logic         cnt_rst_n;
    logic         locked;
    logic         fail;

    moltick_logic dut (.*);

    // results
    int checks = 0;
    int failures = 0;

    task automatic expect_that(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("MISS at %0.0f ns: %s", $realtime / 1000.0, what);
        end
    endtask

    // reference
    always #(REF_PS / 2) clk_ref = !clk_ref;

    // ring
    real     base_ps = 117.5;
    real     drift = 1.0;
    realtime restart_ps = RESTART_PS;
    real     ramp_ps = 0.0;
    realtime started_at = 0.0;
    realtime ref_time = -REF_PS / 2;
    bit      up = 1'b0;
    bit      dn = 1'b0;

    function automatic real ring_period();
        real period = base_ps * drift * (1.0 + BAND_STEP * band + FINE_STEP * $countones(fine));
        if (ramp_ps > 0.0) period = period * (1.0 + $exp((started_at - $realtime) / ramp_ps));
        if (up && !dn) period = period / (1.0 + UP_SHIFT * weight);
        if (dn && !up) period = period / (1.0 - DN_SHIFT * weight);
        return period;
    endfunction

    // The ring advances by phase, so a PFD pulse that starts or ends at a reference edge inside
    // a ring period changes the period from that edge on.
    initial forever begin
        realtime start;
        realtime next_ref;
        real     period;
        real     done;

        if (hdr_off || !rst_n) begin
            wait (!hdr_off && rst_n);
            #(restart_ps);
            started_at = $realtime;
        end

        // one femtosecond for the PFD to take the edge just made
        #0.001;
        start = $realtime;
        period = ring_period();
        next_ref = ref_time + REF_PS;
        if (next_ref + 0.01 < start + period) begin
            #(next_ref + 0.01 - start);
            done = (next_ref + 0.01 - start) / period;
            #((1.0 - done) * ring_period());
        end else begin
            #(period);
        end
        ring_edge();
    end

    // dividers, clk_sd = ring / 4 and clk_fb = ring / N
    int sd_edges = 0;
    int fb_edges = 0;

    task automatic ring_edge();
        sd_edges++;
        if (sd_edges == 2) begin
            sd_edges = 0;
            clk_sd = !clk_sd;
        end
        if (!cnt_rst_n) begin
            fb_edges = 0;
            clk_fb = 1'b0;
        end else begin
            fb_edges++;
            if (fb_edges >= 6 + div_n) begin
                fb_edges = 0;
                clk_fb = !clk_fb;
            end
        end
    endtask

    // PFD with a latched arbiter
    realtime fb_time;
    real     phase_error_ps = 0.0;

    always @(posedge clk_ref) begin
        ref_time = $realtime;
        if (pfd_en) begin
            if (dn) begin
                dn = 1'b0;
                phase_error_ps = fb_time - ref_time;
                early <= #(DECIDE_PS) 1'b1;
            end else begin
                up = 1'b1;
            end
        end
    end

    always @(posedge clk_fb) begin
        fb_time = $realtime;
        if (pfd_en) begin
            if (up) begin
                up = 1'b0;
                phase_error_ps = fb_time - ref_time;
                early <= #(DECIDE_PS) 1'b0;
            end else begin
                dn = 1'b1;
            end
        end
    end

    always @(negedge pfd_en) begin
        up = 1'b0;
        dn = 1'b0;
    end

    // APB
    task automatic apb_write(input logic [3:0] address, input logic [15:0] data);
        @(posedge clk_ref) #1;
        psel = 1'b1;
        pwrite = 1'b1;
        paddr = address;
        pwdata = data;
        @(posedge clk_ref) #1;
        penable = 1'b1;
        @(posedge clk_ref) #1;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [3:0] address, output logic [15:0] data);
        @(posedge clk_ref) #1;
        psel = 1'b1;
        paddr = address;
        @(posedge clk_ref) #1;
        penable = 1'b1;
        #(REF_PS / 2);
        data = prdata;
        @(posedge clk_ref) #1;
        psel = 1'b0;
        penable = 1'b0;
    endtask

    task automatic expect_register(input logic [3:0] address, input logic [15:0] expected,
                                   input string what);
        logic [15:0] data;
        apb_read(address, data);
        expect_that(data === expected, $sformatf("%s: address %0d reads %04h, expected %04h",
                                                 what, address, data, expected));
    endtask

    function automatic int state();
        return int'(dut.state);
    endfunction

    // Wait for a state, at most limit_ns, and return the time taken in ns (-1 on time-out).
    task automatic wait_state(input int wanted, input real limit_ns, output real taken_ns);
        realtime begun = $realtime;
        taken_ns = -1.0;
        while ($realtime - begun < limit_ns * 1000.0) begin
            @(posedge clk_ref);
            if (state() == wanted) begin
                taken_ns = ($realtime - begun) / 1000.0;
                return;
            end
        end
    endtask

    task automatic reset();
        rst_n = 1'b0;
        repeat (4) @(posedge clk_ref);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
    endtask

    // phase error over 20 cycles, 100 cycles after the gear reached 1/64
    task automatic expect_settled(input string what);
        real worst = 0.0;
        int  waited = 0;
        while (dut.integral.gear < 3'd3 && waited < 2000) begin
            @(posedge clk_ref);
            waited++;
        end
        expect_that(dut.integral.gear >= 3'd3, $sformatf("%s: gear %0d after 2000 cycles", what,
                                                         dut.integral.gear));
        repeat (100) @(posedge clk_ref);
        repeat (20) begin
            @(posedge clk_ref);
            #(REF_PS / 2);
            if (phase_error_ps > worst) worst = phase_error_ps;
            if (-phase_error_ps > worst) worst = -phase_error_ps;
        end
        $display("%s: largest phase error of 20 cycles %.1f ps, band %0d, fine %0d, weight %0d",
                 what, worst, band, $countones(fine), weight);
        expect_that(worst < 25.0, $sformatf("%s: phase error %.1f ps", what, worst));
    endtask

    // cases
    task automatic case_registers();
        logic [15:0] data;
        real         taken_ns;

        expect_that(pready === 1'b1, "pready low");
        expect_register(0, 16'h0000, "CTRL reset");
        expect_register(1, 16'h0002, "DIV reset");
        expect_register(2, 16'h0008, "BAND reset");
        expect_register(3, 16'h0003, "PROP0 reset");
        expect_register(4, 16'h0004, "PROP1 reset");
        expect_register(5, 16'h0005, "PROP2 reset");
        expect_register(6, 16'h0006, "PROP3 reset");
        expect_register(7, 16'h0000, "STATUS reset");
        expect_register(9, 16'h0000, "unused address");
        apb_read(8, data);
        expect_that(data[11:8] === 4'd8 && data[15:12] === '0 && data[7] === 1'b0,
                    $sformatf("CODES after reset reads %04h", data));
        expect_that(band === 4'd8 && weight === 3'd5 && div_n === 3'd2 && hdr_off && !pfd_en
                    && !cnt_rst_n && !locked && !fail, "outputs after reset");

        apb_write(1, 16'hfff5);
        apb_write(2, 16'hfff3);
        apb_write(3, 16'hffff);
        apb_write(4, 16'h0001);
        apb_write(5, 16'h0002);
        apb_write(6, 16'h0000);
        apb_write(7, 16'hffff);
        apb_write(8, 16'hffff);
        apb_write(12, 16'hffff);
        expect_register(1, 16'h0005, "DIV written");
        expect_register(2, 16'h0003, "BAND written");
        expect_register(3, 16'h0007, "PROP0 written");
        expect_register(4, 16'h0001, "PROP1 written");
        expect_register(5, 16'h0002, "PROP2 written");
        expect_register(6, 16'h0000, "PROP3 written");
        expect_register(7, 16'h0000, "STATUS after a write");
        expect_register(12, 16'h0000, "unused address after a write");
        expect_that(div_n === 3'd5 && weight === 3'd2, "div_n and weight after writes");

        // band override chooses the weight's table entry
        apb_write(0, 16'h0004);
        expect_register(0, 16'h0004, "CTRL band_ovr");
        for (int entry = 0; entry < 4; entry++) begin
            apb_write(2, 16'(4 * entry + 3));
            apb_write(0, 16'h0005);
            expect_register(0, 16'h0004, "CTRL start reads 0");
            wait_state(3, 2000.0, taken_ns);
            expect_that(band === 4'(4 * entry + 3)
                        && weight === (entry == 0 ? 3'd7 : entry == 3 ? 3'd0 : 3'(entry)),
                        $sformatf("band override %0d: band %0d weight %0d", 4 * entry + 3, band, weight));
        end
        apb_read(8, data);
        expect_that(data[11:8] === 4'd15, $sformatf("CODES band %0d after override 15", data[11:8]));
    endtask

    task automatic cold_start(input string what, output real taken_ns);
        real searched_ns;
        apb_write(0, 16'h0001);
        wait_state(2, 2000.0, searched_ns);
        expect_that(searched_ns >= 0.0, $sformatf("%s: no SEARCH", what));
        wait_state(4, 12000.0, taken_ns);
        expect_that(taken_ns >= 0.0, $sformatf("%s: no lock within 12 us", what));
        taken_ns += searched_ns;
        $display("%s: TRACK %.0f ns after the start, band %0d, step %0d counts, fine %0d",
                 what, taken_ns, band, dut.search_step, $countones(fine));
    endtask

    task automatic case_cold();
        real taken_ns;
        logic [15:0] data;
        cold_start("cold start", taken_ns);
        expect_that(band === 4'd4 && locked && !fail, $sformatf("cold start: band %0d", band));
        expect_settled("cold start");
        apb_read(7, data);
        expect_that(data === 16'h0041, $sformatf("STATUS in TRACK reads %04h", data));
        apb_read(8, data);
        expect_that(data[11:8] === band && (data[6:0] - dut.acc[16:10] + 7'd1) <= 7'd2,
                    $sformatf("CODES reads %04h, band %0d, fine integer %0d", data, band, dut.acc[16:10]));
        repeat (1000) @(posedge clk_ref);
        expect_that(state() == 4, "cold start: lock lost within 4 us of tracking");
    endtask

    task automatic case_standby(input real drift_to);
        real         taken_ns;
        logic [3:0]  held_band;
        logic [16:0] held_acc;
        bit          searched = 1'b0;
        string       what = $sformatf("wake after drift %.3f", drift_to);

        cold_start(what, taken_ns);
        repeat (400) @(posedge clk_ref);
        apb_write(0, 16'h0002);
        wait_state(5, 100.0, taken_ns);
        repeat (8) @(posedge clk_ref);
        expect_that(hdr_off && !pfd_en && !cnt_rst_n && !locked, $sformatf("%s: standby outputs", what));
        held_band = band;
        held_acc = dut.acc;
        drift = drift_to;
        repeat (200) @(posedge clk_ref);
        expect_that(band === held_band && dut.acc === held_acc, $sformatf("%s: codes held", what));
        apb_write(0, 16'h0000);
        fork
            wait_state(4, 3000.0, taken_ns);
            forever begin
                @(posedge clk_ref);
                if (dut.state == 3'd2) searched = 1'b1;
            end
        join_any
        disable fork;
        expect_that(taken_ns >= 0.0 && !searched, $sformatf("%s: no relock from the held codes", what));
        $display("%s: TRACK %.0f ns after the wake request, band %0d, fine %0d from %0d",
                 what, taken_ns, band, dut.acc[16:10], held_acc[16:10]);
        expect_settled(what);
        drift = 1.0;
    endtask

    // A 25% drift in standby is beyond the fine code left, so wake goes straight to SEARCH.
    task automatic case_wake_search();
        real taken_ns;
        int  previous = 0;
        bit  searched = 1'b0;
        bit  acquired = 1'b0;

        cold_start("wake after a large drift", taken_ns);
        repeat (100) @(posedge clk_ref);
        apb_write(0, 16'h0002);
        repeat (100) @(posedge clk_ref);
        drift = 1.25;
        apb_write(0, 16'h0000);
        fork
            wait_state(4, 12000.0, taken_ns);
            forever begin
                @(posedge clk_ref);
                if (state() == 2 && previous == 6) searched = 1'b1;
                if (state() == 3 && !searched) acquired = 1'b1;
                previous = state();
            end
        join_any
        disable fork;
        expect_that(searched && !acquired && locked,
                    $sformatf("wake after a large drift: WAKE to SEARCH %b, ACQUIRE before %b, locked %b",
                              searched, acquired, locked));
        $display("wake after a large drift: TRACK %.0f ns after the wake request, band %0d",
                 taken_ns, band);
        drift = 1.0;
    endtask

    task automatic case_divide();
        real taken_ns;
        cold_start("DIV write", taken_ns);
        repeat (100) @(posedge clk_ref);
        expect_that(weight === 3'd4, $sformatf("weight %0d at band %0d", weight, band));
        apb_write(1, 16'h0000);
        wait_state(2, 100.0, taken_ns);
        expect_that(taken_ns >= 0.0, "DIV write while locked: no new search");

        // a second write restarts the search in progress
        repeat (400) @(posedge clk_ref);
        expect_that(dut.band_search.phase > 3'd1, "DIV write: search not under way");
        apb_write(1, 16'h0004);
        repeat (4) @(posedge clk_ref);
        expect_that(dut.band_search.phase == 3'd0 && dut.band_search.busy,
                    $sformatf("DIV write in SEARCH: search phase %0d", dut.band_search.phase));
        wait_state(4, 12000.0, taken_ns);
        expect_that(locked && band === 4'd2 && weight === 3'd3,
                    $sformatf("DIV write while locked: band %0d weight %0d", band, weight));
        expect_settled("N = 20");
    endtask

    // The ring restarts late and then runs at half speed, recovering with ramp_ps, so the
    // accumulator must stay frozen until the clk_sd counts agree.
    task automatic case_slow_wake();
        real         taken_ns;
        logic [16:0] held_acc;
        bit          moved = 1'b0;
        bit          searched = 1'b0;

        cold_start("slow wake", taken_ns);
        repeat (400) @(posedge clk_ref);
        apb_write(0, 16'h0002);
        wait_state(5, 100.0, taken_ns);
        repeat (20) @(posedge clk_ref);
        held_acc = dut.acc;
        restart_ps = 400000.0;
        ramp_ps = 20000.0;
        apb_write(0, 16'h0000);
        fork
            wait_state(3, 3000.0, taken_ns);
            forever begin
                @(posedge clk_ref);
                if (dut.acc !== held_acc) moved = 1'b1;
                if (dut.state == 3'd2) searched = 1'b1;
            end
        join_any
        disable fork;
        expect_that(taken_ns > 400.0 && !moved && !searched,
                    $sformatf("slow wake: ACQUIRE %.0f ns after the request, codes moved %b, searched %b",
                              taken_ns, moved, searched));
        wait_state(4, 3000.0, taken_ns);
        expect_that(taken_ns >= 0.0, "slow wake: no lock");
        $display("slow wake: ACQUIRE after the ring's restart, then TRACK %.0f ns later", taken_ns);
        expect_settled("slow wake");
        restart_ps = RESTART_PS;
        ramp_ps = 0.0;
    endtask

    // Band override on an end band with the target beyond the fine range drives fine to one
    // rail in ACQUIRE. Only the outward rail (fine full on band 15, empty on band 0) may fail.
    task automatic rail_case(input logic [3:0] end_band, input real scale, input bit outward);
        real   taken_ns;
        bit    searched = 1'b0;
        string what = $sformatf("band %0d, fine at its %s rail", end_band, outward ? "outward" : "inward");

        reset();
        base_ps = 117.5 * scale;
        apb_write(2, 16'(end_band));
        apb_write(0, 16'h0005);
        wait_state(3, 2000.0, taken_ns);
        fork
            wait_state(7, 3000.0, taken_ns);
            forever begin
                @(posedge clk_ref);
                if (dut.state == 3'd2) searched = 1'b1;
            end
        join_any
        disable fork;
        if (outward)
            expect_that(fail && taken_ns >= 0.0 && (fine === '0 || fine === '1),
                        $sformatf("%s: no fail (state %0d)", what, state()));
        else
            expect_that(!fail && searched, $sformatf("%s: fail %b, searched %b", what, fail, searched));
        $display("%s: fail %b, searched again %b, fine %0d", what, fail, searched, $countones(fine));
        base_ps = 117.5;
    endtask

    task automatic case_rails();
        rail_case(4'd15, 0.4, 1'b1);
        rail_case(4'd15, 0.6, 1'b0);
        rail_case(4'd0, 2.4, 1'b1);
        rail_case(4'd0, 1.2, 1'b0);
    endtask

    // A target half a band step beyond an end band is reached with fine, one step beyond fails.
    task automatic end_band_case(input real base, input bit expect_fail, input string what);
        real taken_ns;
        reset();
        base_ps = base;
        apb_write(0, 16'h0001);
        wait_state(expect_fail ? 7 : 4, 12000.0, taken_ns);
        expect_that(taken_ns >= 0.0 && fail == expect_fail,
                    $sformatf("%s: fail %b, state %0d", what, fail, state()));
        $display("%s: band %0d, step %0d counts, fail %b, fine %0d", what, band, dut.search_step, fail,
                 $countones(fine));
        base_ps = 117.5;
    endtask

    task automatic case_end_bands();
        // base for 250 ps at mid-code on a band that does not exist
        end_band_case(250.0 / (1.0 - 0.5 * BAND_STEP + 64 * FINE_STEP), 1'b0, "half a step beyond band 0");
        end_band_case(250.0 / (1.0 - 1.0 * BAND_STEP + 64 * FINE_STEP), 1'b1, "a step beyond band 0");
        end_band_case(250.0 / (1.0 + 15.5 * BAND_STEP + 64 * FINE_STEP), 1'b0, "half a step beyond band 15");
        end_band_case(250.0 / (1.0 + 16.0 * BAND_STEP + 64 * FINE_STEP), 1'b1, "a step beyond band 15");
    endtask

    // A 10% step of the ring in TRACK slips cycles, so the lock is lost and found again.
    task automatic case_loss();
        real taken_ns;
        cold_start("loss of lock", taken_ns);
        repeat (200) @(posedge clk_ref);
        drift = 0.90;
        wait_state(2, 2000.0, taken_ns);
        expect_that(taken_ns >= 0.0 && !fail, "loss of lock: no new search");
        $display("loss of lock: SEARCH %.0f ns after a 10%% step", taken_ns);
        wait_state(4, 12000.0, taken_ns);
        expect_that(taken_ns >= 0.0 && locked, "loss of lock: no relock");
        expect_settled("loss of lock");
        drift = 1.0;
    endtask

    task automatic case_fail(input real scale, input string what);
        real taken_ns;
        base_ps = 117.5 * scale;
        apb_write(0, 16'h0001);
        wait_state(7, 12000.0, taken_ns);
        expect_that(fail && !locked && taken_ns >= 0.0, $sformatf("%s: no fail", what));
        $display("%s: FAIL %.0f ns after start, band %0d", what, taken_ns, band);
        base_ps = 117.5;
    endtask

    initial begin
        string name;

        if (!$value$plusargs("case=%s", name)) name = "registers";
        reset();
        if (name == "registers") begin
            case_registers();
        end else if (name == "cold") begin
            case_cold();
        end else if (name == "wake") begin
            case_standby(1.02);
            case_standby(0.98);
        end else if (name == "wake_n12") begin
            apb_write(1, 16'h0000);
            case_standby(1.02);
            case_standby(0.98);
        end else if (name == "slow_wake") begin
            case_slow_wake();
        end else if (name == "rails") begin
            case_rails();
        end else if (name == "end_bands") begin
            case_end_bands();
        end else if (name == "loss") begin
            case_loss();
        end else if (name == "wake_search") begin
            case_wake_search();
        end else if (name == "divide") begin
            case_divide();
        end else if (name == "fail") begin
            case_fail(0.3, "ring too fast");
            reset();
            case_fail(2.5, "ring too slow");
        end else begin
            expect_that(1'b0, {"unknown case ", name});
        end
        $display("moltick_logic_tb %s: checks=%0d failures=%0d", name, checks, failures);
        $finish;
    end

endmodule
