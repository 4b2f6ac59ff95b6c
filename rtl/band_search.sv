// Band search with fine at mid-code and the PFD off. Each step counts clk_fb over 128 reference
// cycles, and the band bits are decided from the top down, keeping a bit while the ring is still
// fast. The result and both its neighbours are then counted again, the nearest to 128 is kept
// and the local band step is taken from the same counts. The search fails when that step is not
// positive, or when the target lies beyond an end band by more than the fine code left from
// mid-code can reach, converted to counts with the local step, plus one count.

module band_search #(
    parameter int SETTLE_CYCLES      = 8,
    parameter int FINE_PER_BAND_STEP = 53
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [9:0] fb_count,
    output logic [3:0] band,
    output logic [7:0] step,
    output logic       done,
    output logic       fail
);

    localparam logic [9:0] TARGET = 10'd128;
    localparam logic [2:0] LOW    = 3'd4;
    localparam logic [2:0] MIDDLE = 3'd5;
    localparam logic [2:0] HIGH   = 3'd6;

    logic       busy;
    logic       counting;
    logic [6:0] cycles;
    logic [2:0] phase;
    logic [3:0] result;
    logic [9:0] window_start;
    logic [9:0] measured;
    logic [9:0] count_low;
    logic [9:0] count_middle;
    logic [9:0] count_high;
    logic       window_end;

    assign measured   = fb_count - window_start;
    assign window_end = busy && counting && cycles == 7'd127;

    // trial band of each phase
    logic [3:0] trial;

    always_comb
        case (phase)
            LOW:     trial = result - 4'd1;
            MIDDLE:  trial = result;
            HIGH:    trial = result + 4'd1;
            default: trial = result | (4'b1000 >> phase);
        endcase

    // successive approximation and the phase after this one
    logic [3:0] result_next;
    logic [2:0] phase_next;
    logic       last_phase;

    always_comb begin
        result_next = result;
        if (phase < LOW && measured > TARGET) result_next = trial;

        phase_next = phase + 3'd1;
        if (phase_next == LOW && result_next == 4'd0)   phase_next = MIDDLE;
        if (phase_next == HIGH && result_next == 4'd15) phase_next = 3'd7;
        last_phase = phase_next == 3'd7;
    end

    // nearest of the last three counts
    logic        have_low;
    logic        have_high;
    logic [9:0]  low_now;
    logic [9:0]  middle_now;
    logic [9:0]  high_now;
    logic [9:0]  miss_low;
    logic [9:0]  miss_middle;
    logic [9:0]  miss_high;
    logic [3:0]  best;
    logic [9:0]  best_count;

    function automatic logic [9:0] distance(input logic [9:0] count);
        distance = count > TARGET ? count - TARGET : TARGET - count;
    endfunction

    assign have_low         = result != 4'd0;
    assign have_high        = result != 4'd15;
    assign low_now          = phase == LOW ? measured : count_low;
    assign middle_now       = phase == MIDDLE ? measured : count_middle;
    assign high_now         = phase == HIGH ? measured : count_high;
    assign miss_low         = distance(low_now);
    assign miss_middle      = distance(middle_now);
    assign miss_high        = distance(high_now);

    always_comb begin
        best       = result;
        best_count = middle_now;
        if (have_low && miss_low < miss_middle) begin
            best       = result - 4'd1;
            best_count = low_now;
        end
        if (have_high && miss_high < miss_middle && !(have_low && miss_low <= miss_high)) begin
            best       = result + 4'd1;
            best_count = high_now;
        end
    end

    // band step and the end-band limit
    // The fine code left is 64 units below mid-code on band 0 and 63 above it on band 15. A band
    // step of s counts spans FINE_PER_BAND_STEP units, so both sides are scaled by that, and one
    // count of slack covers the quantisation of the counts at the slow end.
    localparam int          SCALE = FINE_PER_BAND_STEP;
    localparam logic [17:0] SLACK = 18'(SCALE);

    logic signed [11:0] slope;
    logic [7:0]         step_found;
    logic [9:0]         beyond;
    logic [6:0]         room;
    logic [17:0]        beyond_scaled;
    logic [17:0]        room_scaled;
    logic               beyond_end;
    logic               fail_found;

    always_comb begin
        if (have_low && have_high)
            slope = ($signed({2'b00, low_now}) - $signed({2'b00, high_now})) >>> 1;
        else if (have_high)
            slope = $signed({2'b00, middle_now}) - $signed({2'b00, high_now});
        else
            slope = $signed({2'b00, low_now}) - $signed({2'b00, middle_now});
        step_found = slope > 12'sd255 ? 8'd255 : slope < 12'sd0 ? 8'd0 : slope[7:0];

        beyond = '0;
        room   = 7'd64;
        if (best == 4'd0 && best_count < TARGET) beyond = TARGET - best_count;
        if (best == 4'd15 && best_count > TARGET) begin
            beyond = best_count - TARGET;
            room   = 7'd63;
        end
        beyond_scaled = 18'(beyond) * 18'(SCALE);
        room_scaled   = 18'(room) * 18'(step_found) + SLACK;
        beyond_end    = beyond_scaled > room_scaled;
        fail_found    = step_found == 8'd0 || beyond_end;
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy         <= 1'b0;
            counting     <= 1'b0;
            cycles       <= '0;
            phase        <= '0;
            result       <= '0;
            window_start <= '0;
            count_low    <= '0;
            count_middle <= '0;
            count_high   <= '0;
            band         <= 4'd8;
            step         <= '0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else begin
            done   <= 1'b0;
            cycles <= cycles + 7'd1;

            if (start) begin
                busy     <= 1'b1;
                counting <= 1'b0;
                cycles   <= '0;
                phase    <= '0;
                result   <= '0;
                band     <= 4'b1000;
                fail     <= 1'b0;
            end else if (busy && !counting) begin
                if (cycles == 7'(SETTLE_CYCLES - 1)) begin
                    counting     <= 1'b1;
                    cycles       <= '0;
                    window_start <= fb_count;
                end
            end else if (window_end) begin
                case (phase)
                    LOW:     count_low    <= measured;
                    MIDDLE:  count_middle <= measured;
                    HIGH:    count_high   <= measured;
                    default: ;
                endcase
                result   <= result_next;
                counting <= 1'b0;
                cycles   <= '0;

                if (last_phase) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    band <= best;
                    step <= step_found;
                    fail <= fail_found;
                end else begin
                    phase <= phase_next;
                end
            end

            if (busy && !counting && !start) band <= trial;
        end

endmodule
