// Self-checking testbench of the integral path
`timescale 1ps/1ps

module integral_tb;

    localparam int  FOUT_PS   = 250;
    localparam int  SD_PS     = 4 * FOUT_PS;
    localparam int  REF_PS    = 4000;
    localparam int  DEPTH     = 64;
    localparam int  SD_WINDOW = 32767;
    localparam logic [16:0] FULL = '1;
    localparam logic [2:0]  TRACK_GEAR = 3'd5;

    logic         clk_fb = 1'b0;
    logic         clk_sd = 1'b0;
    // rst_n starts unknown so that its first low is an edge for the asynchronous resets
    logic         rst_n;
    logic         early = 1'b0;
    logic         freeze = 1'b0;
    logic         relock = 1'b0;
    logic         relock_rule = 1'b0;
    logic [16:0]  preset = 17'h10000;
    logic [2:0]   gear_start = 3'd0;
    logic [127:0] fine;
    logic [16:0]  acc;
    logic [2:0]   gear;
    logic         update;
    logic         decision_change;

    integral dut (
        .clk_fb          (clk_fb),
        .clk_sd          (clk_sd),
        .rst_n           (rst_n),
        .early           (early),
        .freeze          (freeze),
        .relock          (relock),
        .relock_rule     (relock_rule),
        .preset          (preset),
        .gear_start      (gear_start),
        .fine            (fine),
        .acc             (acc),
        .gear            (gear),
        .update          (update),
        .decision_change (decision_change)
    );

    // results
    int checks = 0;
    int failures = 0;

    task automatic expect_that(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 40) $display("MISS at %0t ps: %s", $time, what);
        end
    endtask

    // fixed-seed random bits
    int unsigned random_state = 32'h1234_5678;

    function automatic bit random_bit();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state[16];
    endfunction

    function automatic int unsigned random_word();
        void'(random_bit());
        return random_state;
    endfunction

    // reference model, updated at every capture
    logic [16:0] model_acc;
    logic [2:0]  model_gear;
    int          model_toggles;
    int          model_run;
    bit          model_last;
    bit          model_have_last;
    int          model_changes;
    int          changes_seen;

    // expected updates, oldest first
    logic [16:0] expected_acc [DEPTH];
    logic [2:0]  expected_gear [DEPTH];
    int          expected_step [DEPTH];
    longint      expected_rise [DEPTH];
    longint      capture_fall [DEPTH];
    bit          capture_early [DEPTH];
    int          head = 0;
    int          tail = 0;
    int          read_head = 0;

    // case state
    bit          checking = 1'b0;
    bit          recording = 1'b0;
    bit          relock_case = 1'b0;
    bit          rule_case = 1'b0;
    int          late_change = 0;
    int          early_mode = 0;
    int          early_count = 0;
    int          ratio = 16;
    logic [16:0] seen_acc;
    logic [2:0]  seen_gear;
    int          seen_code;
    bit          gear_trace_on = 1'b0;
    int          gear_trace [128];
    int          gear_trace_length = 0;

    // sweep settings
    int          sweep_cases;
    int          gear_cases [6];
    int          ratios [5];
    int          offsets [44];
    logic [2:0]  sweep_gear;
    logic [16:0] sweep_preset;
    int          expected;
    int          early_step;
    int          sweep_total;
    int          late_cases = 0;

    // latency per ratio, index N / 2 - 6
    longint      acc_latency_min [5];
    longint      acc_latency_max [5];
    longint      acc_latency_sum [5];
    int          acc_latency_count [5];
    longint      fine_latency_min [5];
    longint      fine_latency_max [5];
    longint      fine_latency_sum [5];
    int          fine_latency_count [5];
    longint      read_delay_max [5];
    bit          fine_tracking = 1'b0;
    int          fine_expected [DEPTH];
    longint      fine_rise [DEPTH];
    int          fine_head = 0;
    int          fine_tail = 0;

    function automatic int count_ones(input logic [127:0] value);
        return $countones(value);
    endfunction

    // ones from bit 0 up and nothing above, including all zeros and all ones
    function automatic bit is_thermometer(input logic [127:0] value);
        return !$isunknown(value) && ((value + 128'd1) & value) == '0;
    endfunction

    function automatic bit next_early();
        bit value;
        case (early_mode)
            0: value = random_bit();
            1: value = 1'b1;
            2: value = 1'b0;
            3: value = early_count[0];
            4: value = early_count < 6;
            5: value = early_count >= 6;
            default: value = early_count < 50 ? 1'b1 : early_count[0];
        endcase
        early_count++;
        return value;
    endfunction

    task automatic wait_until(input longint moment);
        if (moment > $time) #(moment - $time);
    endtask

    // Apply one capture to the model and queue the update that the DUT must make.
    task automatic capture(input bit decision, input longint rise, input longint fall);
        int step = 1024 >> (2 * model_gear);
        int widened = int'(model_acc);
        bit changed = model_have_last && decision != model_last;

        capture_early[tail % DEPTH] = decision;
        if (freeze) begin
            capture_fall[tail % DEPTH] = fall;
            expected_rise[tail % DEPTH] = -1;
            expected_acc[tail % DEPTH] = model_acc;
            expected_gear[tail % DEPTH] = model_gear;
            expected_step[tail % DEPTH] = 0;
            tail++;
            return;
        end

        widened = decision ? widened + step : widened - step;
        if (widened < 0) widened = 0;
        if (widened > int'(FULL)) widened = int'(FULL);
        if (changed) model_changes++;
        if (changed && model_gear < TRACK_GEAR) begin
            model_toggles++;
            if (model_toggles == (relock_case || rule_case ? 2 : 8)) begin
                model_gear++;
                model_toggles = 0;
            end
        end
        if (!model_have_last || changed) begin
            model_run = 1;
        end else begin
            model_run++;
            if (model_run == 32 && model_gear >= TRACK_GEAR) begin
                model_gear = TRACK_GEAR - 3'd1;
                model_toggles = 0;
                model_run = 1;
            end
        end
        model_last = decision;
        model_have_last = 1'b1;
        model_acc = 17'(widened);

        expected_acc[tail % DEPTH] = model_acc;
        expected_gear[tail % DEPTH] = model_gear;
        expected_step[tail % DEPTH] = step;
        expected_rise[tail % DEPTH] = rise;
        capture_fall[tail % DEPTH] = fall;
        tail++;
        if (fine_tracking) begin
            fine_expected[fine_tail % DEPTH] = int'(model_acc[16:10]);
            fine_rise[fine_tail % DEPTH] = rise;
            fine_tail++;
        end
    endtask

    // Clocks of one case: clk_fb rises at start + k * N * 250 ps and early takes its new
    // value at early_delay from that edge, clk_sd rises at start + offset + m * 1000 ps.
    task automatic run_case(input int n, input int offset, input int early_delay,
                            input logic [16:0] preset_value, input logic [2:0] gear_value,
                            input int mode, input int fb_cycles, input bit frozen);
        longint start = $time + 2000;
        longint period = longint'(n) * FOUT_PS;
        longint high = longint'(n / 4) * 2 * FOUT_PS;
        bit     fb_done = 1'b0;

        ratio = n;
        early_mode = mode;
        early_count = 0;
        checking = 1'b0;
        recording = 1'b0;
        rst_n = 1'b0;
        freeze = frozen || relock_case;
        relock = relock_case;
        relock_rule = rule_case;
        preset = preset_value;
        gear_start = gear_value;
        head = 0;
        tail = 0;
        read_head = 0;
        fine_head = 0;
        fine_tail = 0;
        fine_tracking = !frozen && !relock_case && gear_value == 3'd0 && preset_value[9:0] == 10'd0
                        && mode == 0;
        model_acc = preset_value;
        model_gear = relock_case ? 3'd1 : gear_value;
        model_toggles = 0;
        model_run = 0;
        model_have_last = 1'b0;
        model_changes = 0;
        changes_seen = 0;

        fork
            begin
                longint edge_time = start + offset;
                int drain = 0;
                while (drain < 8) begin
                    wait_until(edge_time);
                    clk_sd = 1'b1;
                    wait_until(edge_time + SD_PS / 2);
                    clk_sd = 1'b0;
                    edge_time += SD_PS;
                    if (fb_done) drain++;
                end
            end
            begin
                for (int k = 0; k < fb_cycles; k++) begin
                    longint rise = start + k * period;
                    if (early_delay < 0) begin
                        wait_until(rise + early_delay);
                        early = next_early();
                    end
                    wait_until(rise);
                    clk_fb = 1'b1;
                    if (k == 0) begin
                        wait_until(rise + 100);
                        rst_n = 1'b1;
                    end
                    if (k == 2) begin
                        expect_that(acc === preset_value && gear === model_gear,
                                    $sformatf("preset %05h gear %0d loaded in reset, got %05h gear %0d",
                                              preset_value, model_gear, acc, gear));
                        if (relock_case) freeze = frozen;
                        seen_acc = acc;
                        seen_gear = gear;
                        seen_code = count_ones(fine);
                        checking = 1'b1;
                        recording = 1'b1;
                    end
                    if (early_delay >= 0) begin
                        wait_until(rise + early_delay);
                        early = next_early();
                    end
                    wait_until(rise + high);
                    clk_fb = 1'b0;
                    if (recording) capture(early, rise, rise + high);
                    if (late_change > 0) begin
                        wait_until(rise + high + late_change);
                        early = !early;
                    end
                end
                fb_done = 1'b1;
            end
        join

        // every capture must have been applied
        while (head < tail && expected_acc[head % DEPTH] === seen_acc
               && expected_gear[head % DEPTH] === seen_gear) head++;
        expect_that(head == tail, $sformatf("N=%0d offset=%0d early at %0d: %0d of %0d updates applied",
                                            n, offset, early_delay, head, tail));
        expect_that(acc === model_acc && gear === model_gear,
                    $sformatf("N=%0d offset=%0d: final acc %05h gear %0d, model %05h gear %0d",
                              n, offset, acc, gear, model_acc, model_gear));
        expect_that(read_head == tail, $sformatf("N=%0d offset=%0d: %0d toggles seen in clk_sd for %0d captures",
                                                 n, offset, read_head, tail));
        expect_that(changes_seen == model_changes,
                    $sformatf("N=%0d offset=%0d: %0d decision changes reported, model %0d",
                              n, offset, changes_seen, model_changes));
        checking = 1'b0;
        recording = 1'b0;
    endtask

    // Alternating early from gear 3, where the gear must step once every 2 toggles from first
    // up to the tracking gear.
    task automatic check_two_change_steps(input int first, input string what);
        int stepped;
        gear_trace_length = 0;
        gear_trace_on = 1'b1;
        run_case(16, 650, 30, 17'h0c000, 3'd3, 3, 14, 1'b0);
        gear_trace_on = 1'b0;
        expect_that(gear_trace_length == 12, $sformatf("%s trace has %0d updates", what, gear_trace_length));
        for (int i = 0; i < gear_trace_length; i++) begin
            stepped = first + i / 2 > 5 ? 5 : first + i / 2;
            expect_that(gear_trace[i] == stepped,
                        $sformatf("%s update %0d of alternating early: gear %0d, expected %0d",
                                  what, i + 1, gear_trace[i], stepped));
        end
    endtask

    // update checker
    task automatic check_update();
        longint edge_time = $time;
        int     slot;
        int     moved;
        int     index;
        longint latency;

        #1;
        // Icarus 13 flags this concatenation of nets as unknown, so each output is tested alone.
        expect_that(!$isunknown(acc) && !$isunknown(gear) && !$isunknown(fine) && !$isunknown(update),
                    "unknown output after reset");
        if (acc === seen_acc && gear === seen_gear) return;

        while (head < tail && expected_acc[head % DEPTH] === seen_acc
               && expected_gear[head % DEPTH] === seen_gear) head++;
        if (head >= tail) begin
            expect_that(1'b0, $sformatf("N=%0d: update with no capture, acc %05h -> %05h",
                                        ratio, seen_acc, acc));
        end else begin
            slot = head % DEPTH;
            moved = int'(acc) - int'(seen_acc);
            expect_that(acc === expected_acc[slot] && gear === expected_gear[slot],
                        $sformatf("N=%0d: acc %05h gear %0d, expected %05h gear %0d",
                                  ratio, acc, gear, expected_acc[slot], expected_gear[slot]));
            expect_that(moved == expected_step[slot] || moved == -expected_step[slot]
                        || acc == FULL || acc == 17'd0,
                        $sformatf("N=%0d: step %0d in gear %0d", ratio, moved, seen_gear));
            index = ratio / 2 - 6;
            latency = edge_time - expected_rise[slot];
            if (expected_rise[slot] < 0) latency = -1;
            else if (acc_latency_count[index] == 0 || latency < acc_latency_min[index])
                acc_latency_min[index] = latency;
            if (latency >= 0) begin
                if (latency > acc_latency_max[index]) acc_latency_max[index] = latency;
                acc_latency_sum[index] += latency;
                acc_latency_count[index]++;
            end
            if (gear_trace_on) begin
                gear_trace[gear_trace_length] = int'(gear);
                gear_trace_length++;
            end
            head++;
        end
        seen_acc = acc;
        seen_gear = gear;
    endtask

    always @(posedge clk_sd) if (checking) check_update();

    // With a zero fraction at gear 0 the fine code is the integer part, so we time it too.
    task automatic check_fine();
        longint edge_time = $time;
        int     code;
        int     index;
        longint latency;

        #1;
        code = count_ones(fine);
        expect_that(is_thermometer(fine), "fine is not a thermometer code");
        if (code == seen_code) return;

        if (fine_head >= fine_tail) begin
            expect_that(1'b0, $sformatf("N=%0d: fine moved to %0d with no capture", ratio, code));
        end else begin
            index = ratio / 2 - 6;
            latency = edge_time - fine_rise[fine_head % DEPTH];
            expect_that(code == fine_expected[fine_head % DEPTH],
                        $sformatf("N=%0d: fine code %0d, expected %0d",
                                  ratio, code, fine_expected[fine_head % DEPTH]));
            if (fine_latency_count[index] == 0 || latency < fine_latency_min[index])
                fine_latency_min[index] = latency;
            if (latency > fine_latency_max[index]) fine_latency_max[index] = latency;
            fine_latency_sum[index] += latency;
            fine_latency_count[index]++;
            fine_head++;
        end
        seen_code = code;
    endtask

    always @(posedge clk_sd) if (checking && fine_tracking) check_fine();

    // Early must be in clk_sd within two clk_sd periods of its capture, on the edge that moves
    // the update toggle. We look at early_sd inside the DUT because a later read gives the same
    // codes in a zero-delay simulation.
    task automatic check_read();
        int     index = ratio / 2 - 6;
        int     slot = read_head % DEPTH;
        longint delay;

        if (read_head >= tail) begin
            expect_that(1'b0, $sformatf("N=%0d: update toggle with no capture", ratio));
            return;
        end
        read_head++;
        delay = $time - capture_fall[slot];
        expect_that(delay > 0 && delay <= 2 * SD_PS,
                    $sformatf("N=%0d: early read %0d ps after its capture", ratio, delay));
        if (delay > read_delay_max[index]) read_delay_max[index] = delay;
        #1;
        expect_that(dut.early_sd === capture_early[slot],
                    $sformatf("N=%0d: early_sd %b with the update toggle, captured %b",
                              ratio, dut.early_sd, capture_early[slot]));
    endtask

    always @(update) if (checking) check_read();

    always @(posedge clk_sd) if (checking && decision_change) changes_seen++;

    // early_sd may only move on the clk_sd edge that moves the update toggle, a whole clk_sd
    // period after the capture. Without the toggle's enable it follows early_fb on the first
    // edge after the capture, which in silicon can sample it as it changes.
    logic last_early_sd;
    logic last_toggle_sync;

    task automatic check_early_hold();
        #1;
        if (checking)
            expect_that(dut.early_sd === last_early_sd || dut.toggle_sync !== last_toggle_sync,
                        $sformatf("N=%0d: early_sd moved without the update toggle", ratio));
        last_early_sd = dut.early_sd;
        last_toggle_sync = dut.toggle_sync;
    endtask

    always @(posedge clk_sd) check_early_hold();

    // sigma-delta average over one dither period, with clk_fb stopped
    task automatic run_sigma_delta(input int integer_part, input int fraction);
        longint total = 0;
        longint expected;
        bit     shape_ok = 1'b1;
        bit     range_ok = 1'b1;

        checking = 1'b0;
        rst_n = 1'b0;
        freeze = 1'b1;
        preset = 17'(integer_part * 1024 + fraction);
        gear_start = 3'd0;
        repeat (2) begin
            #(SD_PS / 2) clk_sd = 1'b1;
            #(SD_PS / 2) clk_sd = 1'b0;
        end
        rst_n = 1'b1;
        repeat (6) begin
            #(SD_PS / 2) clk_sd = 1'b1;
            #(SD_PS / 2) clk_sd = 1'b0;
        end
        for (int cycle = 0; cycle < SD_WINDOW; cycle++) begin
            int code;
            #(SD_PS / 2) clk_sd = 1'b1;
            #1;
            code = count_ones(fine);
            if (!is_thermometer(fine)) shape_ok = 1'b0;
            if (code != integer_part && code != integer_part + 1) range_ok = 1'b0;
            total += code;
            #(SD_PS / 2 - 1) clk_sd = 1'b0;
        end

        // A maximal 15-bit sequence has 16384 ones in its 32767 bits, so the carries over one
        // period add up to (32767 * fraction + 16384) / 1024 within one.
        expected = longint'(SD_WINDOW) * integer_part * 1024 + longint'(SD_WINDOW) * fraction + 16384;
        expect_that(shape_ok, $sformatf("sigma-delta %0d + %0d/1024: fine not a thermometer code",
                                        integer_part, fraction));
        expect_that(range_ok, $sformatf("sigma-delta %0d + %0d/1024: code outside %0d..%0d",
                                        integer_part, fraction, integer_part, integer_part + 1));
        expect_that(total * 1024 >= expected - 1024 && total * 1024 <= expected + 1024,
                    $sformatf("sigma-delta %0d + %0d/1024: sum %0d over %0d cycles",
                              integer_part, fraction, total, SD_WINDOW));
        $display("sigma-delta %3d + %4d/1024: mean fraction %.6f LSB, expected %.6f",
                 integer_part, fraction, real'(total) / SD_WINDOW - integer_part,
                 (fraction + 0.5) / 1024.0);
        freeze = 1'b0;
    endtask

    // thermometer over every integer part
    task automatic run_thermometer();
        bit saw_empty = 1'b0;
        bit saw_full = 1'b0;

        checking = 1'b0;
        freeze = 1'b1;
        gear_start = 3'd0;
        for (int integer_part = 0; integer_part < 128; integer_part++) begin
            for (int fraction = 0; fraction < 1024; fraction += 1023) begin
                rst_n = 1'b0;
                preset = 17'(integer_part * 1024 + fraction);
                repeat (2) begin
                    #(SD_PS / 2) clk_sd = 1'b1;
                    #(SD_PS / 2) clk_sd = 1'b0;
                end
                rst_n = 1'b1;
                repeat (24) begin
                    int code;
                    #(SD_PS / 2) clk_sd = 1'b1;
                    #1;
                    code = count_ones(fine);
                    expect_that(is_thermometer(fine) && (code == integer_part || code == integer_part + 1),
                                $sformatf("integer part %0d: fine has %0d units", integer_part, code));
                    if (fine === '0) saw_empty = 1'b1;
                    if (fine === '1) saw_full = 1'b1;
                    #(SD_PS / 2 - 1) clk_sd = 1'b0;
                end
            end
        end
        expect_that(saw_empty && saw_full, "fine never reached 0 or 128 units");
        freeze = 1'b0;
    endtask

    initial begin
        ratios = '{12, 14, 16, 18, 20};
        for (int i = 0; i < 40; i++) offsets[i] = 25 * i;
        offsets[40] = 1;
        offsets[41] = 499;
        offsets[42] = 501;
        offsets[43] = 999;
        sweep_cases = 0;
        early_step = 10;
        void'($value$plusargs("early_step=%d", early_step));
        sweep_total = 5 * 44 * (200 / early_step + 1);

        // early around the fb edge against every fb-to-sd offset
        for (int r = 0; r < 5; r++) begin
            for (int o = 0; o < 44; o++) begin
                for (int early_delay = -100; early_delay <= 100; early_delay += early_step) begin
                    sweep_gear = 3'(sweep_cases % 6);
                    sweep_preset = 17'h10000;
                    if (sweep_gear != 3'd0) sweep_preset[9:0] = 10'(random_word());
                    run_case(ratios[r], offsets[o], early_delay, sweep_preset, sweep_gear, 0, 10, 1'b0);
                    gear_cases[sweep_gear]++;
                    sweep_cases++;
                end
            end
        end
        $display("sweep: %0d cases of 8 updates at N = 12 to 20, early every %0d ps, %0d %0d %0d %0d %0d %0d in gears 0 to 5",
                 sweep_cases, early_step, gear_cases[0], gear_cases[1], gear_cases[2], gear_cases[3],
                 gear_cases[4], gear_cases[5]);
        expect_that(sweep_cases == sweep_total, "sweep incomplete");

        // saturation at both rails
        run_case(16, 300, 40, FULL - 17'd1500, 3'd0, 4, 7, 1'b0);
        expect_that(acc == FULL - 17'd1024, $sformatf("upper rail: acc %05h after leaving it", acc));
        run_case(16, 300, 40, 17'd1500, 3'd0, 5, 7, 1'b0);
        expect_that(acc == 17'd1024, $sformatf("lower rail: acc %05h after leaving it", acc));
        run_case(12, 0, 0, FULL - 17'd10, 3'd3, 1, 8, 1'b0);
        expect_that(acc == FULL, $sformatf("upper rail at 1/64: acc %05h", acc));
        run_case(12, 0, 0, 17'd10, 3'd3, 2, 8, 1'b0);
        expect_that(acc == 17'd0, $sformatf("lower rail at 1/64: acc %05h", acc));

        // gear steps after 8 toggles in each gear, counted from the second update
        gear_trace_length = 0;
        gear_trace_on = 1'b1;
        run_case(16, 650, 30, 17'h10000, 3'd0, 3, 56, 1'b0);
        gear_trace_on = 1'b0;
        expect_that(gear_trace_length == 54, $sformatf("gear trace has %0d updates", gear_trace_length));
        for (int i = 0; i < gear_trace_length; i++) begin
            expected = i / 8 > 5 ? 5 : i / 8;
            expect_that(gear_trace[i] == expected,
                        $sformatf("update %0d of alternating early: gear %0d, expected %0d",
                                  i + 1, gear_trace[i], expected));
        end
        run_case(16, 650, 30, 17'h10000, 3'd1, 1, 30, 1'b0);
        expect_that(gear == 3'd1, $sformatf("constant early moved the gear to %0d", gear));

        // at the tracking gear the 32nd equal decision in a row raises the gear to 1/256, and 8
        // toggles bring it back
        gear_trace_length = 0;
        gear_trace_on = 1'b1;
        run_case(16, 650, 30, 17'h10000, 3'd5, 6, 62, 1'b0);
        gear_trace_on = 1'b0;
        expect_that(gear_trace_length == 60, $sformatf("step-up trace has %0d updates", gear_trace_length));
        for (int i = 0; i < gear_trace_length; i++) begin
            expected = i < 31 ? 5 : i < 55 ? 4 : 5;
            expect_that(gear_trace[i] == expected,
                        $sformatf("update %0d of 48 equal decisions then alternating: gear %0d, expected %0d",
                                  i + 1, gear_trace[i], expected));
        end
        run_case(18, 100, 30, 17'h10000, 3'd5, 4, 42, 1'b0);
        expect_that(gear == 3'd4, $sformatf("36 equal decisions after a change left gear %0d", gear));
        run_case(18, 100, 30, 17'h10000, 3'd5, 4, 36, 1'b0);
        expect_that(gear == 3'd5, $sformatf("30 equal decisions after a change moved the gear to %0d", gear));

        // relock rule without the relock load: from gear 3, a step after every 2 toggles
        rule_case = 1'b1;
        check_two_change_steps(3, "relock-rule");
        run_case(14, 200, 20, 17'h0c123, 3'd3, 0, 16, 1'b1);
        expect_that(acc == 17'h0c123 && gear == 3'd3,
                    $sformatf("relock rule while frozen: acc %05h gear %0d", acc, gear));
        rule_case = 1'b0;

        // relock: gear 1/4 loaded while frozen, then a step after every 2 toggles
        relock_case = 1'b1;
        check_two_change_steps(1, "relock");
        run_case(12, 300, 30, 17'h0c000, 3'd0, 0, 24, 1'b0);
        relock_case = 1'b0;

        // R20: early changes after its capture on the falling clk_fb edge and before the clk_sd
        // update, so a path that reads early in clk_sd without the captured value fails here.
        // The checker of early_sd above catches a read of the captured value without the
        // toggle's enable, which gives the same codes in a zero-delay simulation.
        for (int r = 3; r < 5; r++) begin
            for (int o = 0; o < 40; o += 8) begin
                for (late_change = 10; late_change < 2 * SD_PS; late_change += 40) begin
                    run_case(ratios[r], offsets[o], 0, 17'h10000, 3'd0, 0, 8, 1'b0);
                    late_cases++;
                end
            end
        end
        late_change = 0;
        $display("late change: %0d cases with early flipped 10 to %0d ps after its capture",
                 late_cases, 2 * SD_PS - 30);

        // freeze holds the accumulator and the gear
        run_case(14, 200, 20, 17'h0c123, 3'd1, 0, 16, 1'b1);
        expect_that(acc == 17'h0c123 && gear == 3'd1,
                    $sformatf("frozen acc %05h gear %0d", acc, gear));

        // sigma-delta and thermometer
        run_sigma_delta(0, 0);
        run_sigma_delta(64, 1);
        run_sigma_delta(64, 256);
        run_sigma_delta(64, 511);
        run_sigma_delta(64, 512);
        run_sigma_delta(64, 768);
        run_sigma_delta(127, 1023);
        run_thermometer();

        for (int r = 0; r < 5; r++) begin
            $display("latency N=%0d: fb edge to acc %0d..%0d ps (mean %.0f, %.3f reference cycles), to fine %0d..%0d ps (mean %.0f, %.3f reference cycles), early read %0d ps after capture at most",
                     ratios[r], acc_latency_min[r], acc_latency_max[r],
                     real'(acc_latency_sum[r]) / acc_latency_count[r],
                     real'(acc_latency_sum[r]) / acc_latency_count[r] / REF_PS,
                     fine_latency_min[r], fine_latency_max[r],
                     real'(fine_latency_sum[r]) / fine_latency_count[r],
                     real'(fine_latency_sum[r]) / fine_latency_count[r] / REF_PS,
                     read_delay_max[r]);
            expect_that(acc_latency_count[r] > 0 && fine_latency_count[r] > 0,
                        $sformatf("no latency measured at N=%0d", ratios[r]));
        end

        $display("integral_tb result: checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
