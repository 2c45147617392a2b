module drisa_ctrl (
    input  logic        clks,
    input  logic        rst_n,

    input  logic [2:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    input  logic        re,
    output logic [7:0]  rdata,

    input  logic [11:0] cnt,
    input  logic        slip,

    output logic [4:0]  n,
    output logic [3:0]  band,
    output logic [4:0]  trim,
    output logic [2:0]  preset,
    output logic        fll_en,
    output logic        dz_en,
    output logic        sspd_en,
    output logic        osc,
    output logic        cnt_gate,
    output logic        cnt_sel,
    output logic        cnt_clr,
    output logic        slip_clr,
    output logic        oe,
    output logic        bias_en,
    output logic        div_rstn
);

    // register map
    localparam logic [2:0] ADDR_CTRL   = 3'd0;
    localparam logic [2:0] ADDR_NDIV   = 3'd1;
    localparam logic [2:0] ADDR_BAND   = 3'd2;
    localparam logic [2:0] ADDR_TRIM   = 3'd3;
    localparam logic [2:0] ADDR_STATUS = 3'd4;
    localparam logic [2:0] ADDR_GAIN   = 3'd5;

    localparam logic [4:0] N_LEAST = 5'd16;
    localparam logic [4:0] N_MOST  = 5'd24;
    localparam logic [4:0] N_RESET = 5'd24;

    // preset codes s2 s1 s0, taps at k/14 of vdd; every other code releases the ladder
    localparam logic [2:0] PRESET_OFF = 3'b000;
    localparam logic [2:0] PRESET_TAP5 = 3'b001;
    localparam logic [2:0] PRESET_TAP6 = 3'b010;
    localparam logic [2:0] PRESET_TAP7 = 3'b011;
    localparam logic [2:0] PRESET_TAP8 = 3'b100;
    localparam logic [2:0] PRESET_TAP9 = 3'b101;
    localparam logic [2:0] PRESET_MID = PRESET_TAP7;

    // step lengths in clks cycles, each count read in the first cycle after its window
    localparam int SETTLE_CYCLES = 32;
    localparam int BAND_SETTLE = 8;
    localparam int BAND_WINDOW = 16;
    // a gain window picks its tap in its first cycle, from the count read there
    localparam int GAIN_SETTLE = 16;
    localparam int GAIN_WINDOW = 64;
    localparam int DELAY_SETTLE = 8;
    localparam int DELAY_WINDOW = 32;
    localparam int TRIM_CYCLES = 5;
    localparam int HELPER_CYCLES = 256;
    // the sampling step ends after CLEAN_CYCLES slip-free cycles, or fails at SAMPLE_MOST,
    // which holds the longest path to a lock at 1000 cycles
    localparam int SAMPLE_MOST = 264;
    localparam int CLEAN_CYCLES = 64;
    // slip_clr length, then the synchroniser's two stale edges
    localparam int SLIP_CLEAR_CYCLES = 8;
    localparam int SLIP_STALE = 2;
    localparam int SLIP_BLANK = SLIP_CLEAR_CYCLES + SLIP_STALE;
    localparam int BLANK_BITS = $clog2(SLIP_BLANK + 1);

    // trim: modelled pulse width times local kvco, in ps GHz/V
    localparam int TRIM_TARGET = 420;
    localparam int WIDTH_ORIGIN_PS = 42;
    localparam int REF_PERIOD_PS = 4000;
    localparam int PRESET_STEP_MV = 50;
    localparam int DELAY_CODE_LOW = 8;
    localparam int DELAY_CODE_HIGH = 24;
    localparam int ROOT_FRACTION = 2;

    // expected ranges, outside which trim_fail is set
    localparam int OSC_LEAST = 64;
    localparam int OSC_MOST = 1023;
    localparam int OSC_SPREAD_LEAST = 8;
    localparam int GAIN_SPAN_LEAST = 16;
    localparam int GAIN_MOST = 2047;
    localparam int SQUARE_BITS = 24;

    function automatic longint common_divisor(input longint x, input longint y);
        longint a, b, t;
        a = x;
        b = y;
        for (int i = 0; i < 128; i++) begin
            if (b != 0) begin
                t = a % b;
                a = b;
                b = t;
            end
        end
        return a;
    endfunction

    function automatic int widest(input int x, input int y);
        return x > y ? x : y;
    endfunction

    // the trim code c is the largest with
    // (2c + 1) TRIM_WIDTH (a - b) R + TRIM_ORIGIN a b R <= TRIM_TOP a b,
    // a and b the oscillator counts and R the root, 2^ROOT_FRACTION S
    localparam longint PER_MILLION = 1000000;
    localparam longint CODE_SPAN = longint'(DELAY_CODE_HIGH) - longint'(DELAY_CODE_LOW);
    localparam longint SCALE_WIDTH = longint'(DELAY_WINDOW) * longint'(REF_PERIOD_PS) * PER_MILLION;
    localparam longint SCALE_ORIGIN = 2 * CODE_SPAN * longint'(WIDTH_ORIGIN_PS) * PER_MILLION;
    localparam longint SCALE_TOP = longint'(TRIM_TARGET) * longint'(PRESET_STEP_MV)
                                   * longint'(REF_PERIOD_PS) * (longint'(4) << ROOT_FRACTION)
                                   * CODE_SPAN * longint'(GAIN_WINDOW);
    localparam longint SCALE_COMMON = common_divisor(common_divisor(SCALE_WIDTH, SCALE_ORIGIN),
                                                     SCALE_TOP);
    localparam longint TRIM_WIDTH = SCALE_WIDTH / SCALE_COMMON;
    localparam longint TRIM_ORIGIN = SCALE_ORIGIN / SCALE_COMMON;
    localparam longint TRIM_TOP = SCALE_TOP / SCALE_COMMON;

    localparam int COUNT_BITS = $clog2(GAIN_MOST + 1);
    localparam int TARGET_BITS = $clog2(31 * GAIN_WINDOW + 1);
    localparam int DISTANCE_BITS = widest(COUNT_BITS, TARGET_BITS);
    localparam int DISCRIMINANT_BITS = COUNT_BITS + DISTANCE_BITS + 6;
    localparam int ROOT_BITS = SQUARE_BITS / 2 + ROOT_FRACTION;
    localparam int RADICAND_BITS = 2 * ROOT_BITS;
    localparam int OSC_BITS = $clog2(OSC_MOST + 1);
    localparam int AB_BITS = 2 * OSC_BITS;
    localparam int MULTIPLIER_A = widest(AB_BITS, COUNT_BITS + 2) + 1;
    localparam int MULTIPLIER_B = widest(ROOT_BITS, DISTANCE_BITS + 1) + 1;
    localparam int PRODUCT_BITS = widest(AB_BITS + ROOT_BITS, DISCRIMINANT_BITS);
    localparam int SPREAD_BITS = OSC_BITS + ROOT_BITS;
    localparam int AB_ROOT_BITS = AB_BITS + ROOT_BITS;
    localparam int TOP_BITS = AB_BITS + $clog2(TRIM_TOP + 1);
    localparam int WIDTH_BITS = SPREAD_BITS + $clog2(TRIM_WIDTH + 1);
    localparam int ORIGIN_BITS = AB_ROOT_BITS + $clog2(TRIM_ORIGIN + 1);
    localparam int CODE_BITS = 5;
    localparam int STEP_BITS = WIDTH_BITS + CODE_BITS;
    localparam int REST_BITS = widest(widest(TOP_BITS, ORIGIN_BITS), STEP_BITS) + 2;
    localparam logic signed [DISCRIMINANT_BITS-1:0] SQUARE_LIMIT = 1 << SQUARE_BITS;

    typedef enum logic [3:0] {
        IDLE, SETTLE, BAND_SEARCH, GAIN, DELAY, TRIM, HELPER, SAMPLE, RUN
    } step_t;

    // reset: asserted at once, released on clks
    logic reset_meta, reset_n;
    always_ff @(posedge clks or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end
    end

    // slip synchroniser
    logic slip_meta, slip_seen;
    always_ff @(posedge clks or negedge reset_n) begin
        if (!reset_n) begin
            slip_meta <= 1'b0;
            slip_seen <= 1'b0;
        end else begin
            slip_meta <= slip;
            slip_seen <= slip_meta;
        end
    end

    step_t step, step_next;
    logic [8:0] timer, timer_next;
    logic [2:0] measure, measure_next;

    logic [4:0] ndiv_shadow;
    logic [3:0] band_shadow;
    logic [4:0] trim_shadow;
    logic relock_mode, manual_mode;
    logic applying, powered, locked, lost, band_fail, trim_fail, bad_n, lock_fail;
    // one sampling failure since the calibration, and a relock's calibration running
    logic sample_failed, relocking;
    logic [7:0] gain_count;
    logic [BLANK_BITS-1:0] slip_blank;
    logic [6:0] clean;

    logic [11:0] count_known;
    logic [3:0] band_known;
    logic [11:0] count_centre, count_side;
    logic side_up, centred;
    logic [11:0] count_low, count_middle, count_high;
    logic [11:0] osc_low, osc_high;
    logic gain_bad;

    logic signed [MULTIPLIER_A-1:0] multiplier_a;
    logic signed [MULTIPLIER_B-1:0] multiplier_b;
    logic signed [PRODUCT_BITS-1:0] product;
    logic signed [DISCRIMINANT_BITS-1:0] square, discriminant;
    logic [RADICAND_BITS-1:0] root_input;
    logic [ROOT_BITS+1:0] root_rest;
    logic [ROOT_BITS-1:0] root;
    logic [AB_BITS-1:0] osc_product;
    logic [SPREAD_BITS-1:0] spread_root;
    logic [AB_ROOT_BITS-1:0] osc_product_root;
    logic [TOP_BITS-1:0] trim_top_sum;
    logic [WIDTH_BITS-1:0] trim_width_sum;
    logic [REST_BITS-1:0] search_rest;
    logic [STEP_BITS-1:0] search_step;
    logic [CODE_BITS-1:0] trim_code;
    logic trim_below, helper_retry;

    // bus decode
    logic start, write_status, write_mode;
    assign start = we && addr == ADDR_CTRL && wdata[0];
    assign write_mode = we && addr == ADDR_CTRL && !wdata[0];
    assign write_status = we && addr == ADDR_STATUS;

    // sequence timing
    logic last_cycle;
    always_comb begin
        case (step)
            SETTLE:      last_cycle = timer == 9'(SETTLE_CYCLES - 1);
            BAND_SEARCH: last_cycle = timer == 9'(BAND_SETTLE + BAND_WINDOW - 1) && measure == 3'd4;
            GAIN:        last_cycle = timer == 9'(GAIN_SETTLE + GAIN_WINDOW) && measure == 3'd2;
            DELAY:       last_cycle = timer == 9'(DELAY_SETTLE + DELAY_WINDOW - 1) && measure == 3'd1;
            TRIM:        last_cycle = timer == 9'(TRIM_CYCLES - 1);
            HELPER:      last_cycle = timer == 9'(HELPER_CYCLES - 1);
            SAMPLE:      last_cycle = clean >= 7'(CLEAN_CYCLES) || timer == 9'(SAMPLE_MOST - 1);
            default:     last_cycle = 1'b0;
        endcase
    end

    logic measure_end;
    always_comb begin
        case (step)
            BAND_SEARCH: measure_end = timer == 9'(BAND_SETTLE + BAND_WINDOW - 1);
            GAIN:        measure_end = timer == 9'(GAIN_SETTLE + GAIN_WINDOW);
            DELAY:       measure_end = timer == 9'(DELAY_SETTLE + DELAY_WINDOW - 1);
            default:     measure_end = 1'b0;
        endcase
    end

    // band search arithmetic
    logic [11:0] band_target;
    logic [11:0] band_distance_known, band_distance_other, band_distance;
    logic band_keep_other;
    assign band_target = {3'b0, n, 4'b0};
    always_comb begin
        band_distance_known = count_known > band_target ? count_known - band_target
                                                        : band_target - count_known;
        band_distance_other = cnt > band_target ? cnt - band_target : band_target - cnt;
        band_keep_other = band_distance_other < band_distance_known;
        band_distance = band_keep_other ? band_distance_other : band_distance_known;
    end

    // gain step: the side tap towards the target count, then the other neighbour when the
    // target lies nearer the centre tap, else the outer tap
    logic [11:0] gain_target, centre_distance, side_distance;
    logic side_up_now, centred_now, outer_miss;
    logic [2:0] side_tap, third_tap;
    assign gain_target = 12'(TARGET_BITS'(n) * TARGET_BITS'(GAIN_WINDOW));
    always_comb begin
        centre_distance = gain_target > count_centre ? gain_target - count_centre
                                                     : count_centre - gain_target;
        side_distance = gain_target > cnt ? gain_target - cnt : cnt - gain_target;
        side_up_now = step == GAIN && measure == 3'd1 && timer == 9'd0 ? gain_target > cnt
                                                                        : side_up;
        centred_now = step == GAIN && measure == 3'd2 && timer == 9'd0
                      ? centre_distance < side_distance : centred;
        side_tap = side_up_now ? PRESET_TAP8 : PRESET_TAP6;
        third_tap = centred_now ? (side_up ? PRESET_TAP6 : PRESET_TAP8)
                                : (side_up ? PRESET_TAP9 : PRESET_TAP5);
    end
    // the target beyond the outer tap's count
    assign outer_miss = !centred && (side_up ? gain_target > count_high : gain_target < count_low);

    // square root, two radicand bits a cycle
    logic [ROOT_BITS+3:0] root_remainder, root_trial;
    assign root_remainder = {root_rest, root_input[RADICAND_BITS-1 -: 2]};
    assign root_trial = {2'b0, root, 2'b01};

    // shared multiplier
    logic signed [MULTIPLIER_A-1:0] span_a, curve_a, osc_a, spread_a, osc_product_a;
    logic signed [MULTIPLIER_B-1:0] span_b, offset_b, osc_b, root_b;
    assign span_a = MULTIPLIER_A'(count_high[COUNT_BITS-1:0])
                    - MULTIPLIER_A'(count_low[COUNT_BITS-1:0]);
    assign span_b = MULTIPLIER_B'(count_high[COUNT_BITS-1:0])
                    - MULTIPLIER_B'(count_low[COUNT_BITS-1:0]);
    assign curve_a = MULTIPLIER_A'(count_high[COUNT_BITS-1:0])
                     - (MULTIPLIER_A'(count_middle[COUNT_BITS-1:0]) << 1)
                     + MULTIPLIER_A'(count_low[COUNT_BITS-1:0]);
    assign offset_b = MULTIPLIER_B'(gain_target[TARGET_BITS-1:0])
                      - MULTIPLIER_B'(count_middle[COUNT_BITS-1:0]);
    assign osc_a = MULTIPLIER_A'(osc_low[OSC_BITS-1:0]);
    assign osc_b = MULTIPLIER_B'(osc_high[OSC_BITS-1:0]);
    assign spread_a = MULTIPLIER_A'(osc_low[OSC_BITS-1:0]) - MULTIPLIER_A'(osc_high[OSC_BITS-1:0]);
    assign osc_product_a = MULTIPLIER_A'(osc_product);
    assign root_b = MULTIPLIER_B'(root);
    // operand choice, registered from the next step so that no decode reaches the multiplier
    logic use_span, use_curve, use_osc, use_spread, use_osc_root;
    always_comb begin
        multiplier_a = '0;
        multiplier_b = '0;
        if (use_span) begin
            multiplier_a = span_a;
            multiplier_b = span_b;
        end else if (use_curve) begin
            multiplier_a = curve_a;
            multiplier_b = offset_b;
        end else if (use_osc) begin
            multiplier_a = osc_a;
            multiplier_b = osc_b;
        end else if (use_spread) begin
            multiplier_a = spread_a;
            multiplier_b = root_b;
        end else if (use_osc_root) begin
            multiplier_a = osc_product_a;
            multiplier_b = root_b;
        end
    end
    assign product = multiplier_a * multiplier_b;

    // trim search, one code bit a cycle from the top; it ends in the helper's first cycles,
    // since the trim matters only once the sampling pump is on
    localparam int SEARCH_END = CODE_BITS;
    logic searching, search_end;
    logic [REST_BITS-1:0] search_start;
    logic [REST_BITS-1:0] search_difference;
    logic search_fits;
    assign searching = step == HELPER && timer < 9'(SEARCH_END) && !manual_mode && !helper_retry;
    assign search_end = step == HELPER && timer == 9'(SEARCH_END) && !manual_mode && !helper_retry;
    assign search_start = REST_BITS'(trim_top_sum)
                          - REST_BITS'(osc_product_root) * REST_BITS'(TRIM_ORIGIN)
                          - REST_BITS'(trim_width_sum);
    assign search_fits = !search_rest[REST_BITS-1] && search_rest >= REST_BITS'(search_step);
    assign search_difference = search_rest - REST_BITS'(search_step);

    // a sampling step begins, or a slip is seen after the blank
    logic slip_trigger;
    assign slip_trigger = (step_next == SAMPLE && step != SAMPLE)
                          || ((step == SAMPLE || step == RUN) && slip_blank == 0 && slip_seen);

    logic osc_bad;
    assign osc_bad = osc_low < 12'(OSC_LEAST) || osc_low > 12'(OSC_MOST)
                     || osc_high < 12'(OSC_LEAST) || osc_high > 12'(OSC_MOST)
                     || osc_low < osc_high + 12'(OSC_SPREAD_LEAST);

    // next step
    always_comb begin
        step_next = step;
        timer_next = timer + 9'd1;
        measure_next = measure;
        if (measure_end) begin
            timer_next = '0;
            measure_next = measure + 3'd1;
        end
        if (last_cycle) begin
            timer_next = '0;
            measure_next = '0;
            case (step)
                SETTLE: begin
                    if (manual_mode) step_next = HELPER;
                    else if (relocking) step_next = GAIN;
                    else step_next = BAND_SEARCH;
                end
                BAND_SEARCH: step_next = GAIN;
                GAIN:        step_next = DELAY;
                DELAY:       step_next = TRIM;
                TRIM:        step_next = HELPER;
                HELPER:      step_next = SAMPLE;
                SAMPLE:      step_next = RUN;
                default:     step_next = step;
            endcase
        end
        if (step == IDLE || step == RUN) timer_next = timer;

        // failures end the sequence, and in a relock run the whole calibration
        if (step == GAIN && measure == 3'd0 && timer == 9'd0 && !relocking
            && band_distance > {7'b0, n}) begin
            step_next = IDLE;
        end
        if (step == DELAY && measure == 3'd0 && timer == 9'd1 && outer_miss) begin
            if (relocking) step_next = SETTLE; else step_next = IDLE;
            timer_next = '0;
            measure_next = '0;
        end
        if (search_end && (gain_bad || osc_bad || trim_below || search_fits)) begin
            if (relocking) step_next = SETTLE; else step_next = IDLE;
            timer_next = '0;
        end
        if (step == SAMPLE && last_cycle && clean < 7'(CLEAN_CYCLES)) begin
            if (relocking) step_next = SETTLE;
            else if (sample_failed) step_next = IDLE;
            else step_next = HELPER;
        end
        if (step == RUN && locked && relock_mode && slip_seen && slip_blank == 0) begin
            if (manual_mode) step_next = HELPER; else step_next = SETTLE;
            timer_next = '0;
            measure_next = '0;
        end
        if (start) begin
            step_next = SETTLE;
            timer_next = '0;
            measure_next = '0;
        end
    end

    // outputs, registered from the next step so that no decode glitch reaches the blocks
    logic [2:0] preset_next;
    logic cnt_gate_next, cnt_clr_next, osc_next, cnt_sel_next;
    always_comb begin
        preset_next = PRESET_OFF;
        cnt_gate_next = 1'b0;
        cnt_clr_next = 1'b0;
        osc_next = 1'b0;
        cnt_sel_next = 1'b0;
        case (step_next)
            IDLE: preset_next = powered ? PRESET_MID : PRESET_OFF;
            SETTLE: begin
                preset_next = PRESET_MID;
                cnt_clr_next = 1'b1;
            end
            BAND_SEARCH: begin
                preset_next = PRESET_MID;
                cnt_clr_next = timer_next != 0 && timer_next < 9'(BAND_SETTLE);
                cnt_gate_next = timer_next >= 9'(BAND_SETTLE);
            end
            GAIN: begin
                // the last tap held in the cycle that reads its count
                if (measure_next == 3'd0) preset_next = PRESET_MID;
                else if (measure_next == 3'd1) preset_next = timer_next == 0 ? PRESET_MID : side_tap;
                else preset_next = timer_next == 0 ? side_tap : third_tap;
                cnt_clr_next = timer_next != 0 && timer_next <= 9'(GAIN_SETTLE);
                cnt_gate_next = timer_next > 9'(GAIN_SETTLE);
            end
            DELAY: begin
                preset_next = PRESET_MID;
                osc_next = 1'b1;
                cnt_sel_next = 1'b1;
                cnt_clr_next = timer_next != 0 && timer_next < 9'(DELAY_SETTLE);
                cnt_gate_next = timer_next >= 9'(DELAY_SETTLE);
            end
            TRIM: preset_next = PRESET_MID;
            default: preset_next = PRESET_OFF;
        endcase
    end

    always_ff @(posedge clks or negedge reset_n) begin
        if (!reset_n) begin
            step <= IDLE;
            timer <= '0;
            measure <= '0;
            ndiv_shadow <= N_RESET;
            band_shadow <= 4'd8;
            trim_shadow <= 5'd16;
            relock_mode <= 1'b1;
            manual_mode <= 1'b0;
            n <= N_RESET;
            band <= 4'd8;
            trim <= 5'd16;
            applying <= 1'b0;
            powered <= 1'b0;
            locked <= 1'b0;
            lost <= 1'b0;
            band_fail <= 1'b0;
            trim_fail <= 1'b0;
            bad_n <= 1'b0;
            lock_fail <= 1'b0;
            sample_failed <= 1'b0;
            relocking <= 1'b0;
            gain_count <= '0;
            slip_blank <= '0;
            clean <= '0;
            count_known <= '0;
            band_known <= '0;
            count_centre <= '0;
            count_side <= '0;
            side_up <= 1'b0;
            centred <= 1'b0;
            count_low <= '0;
            count_middle <= '0;
            count_high <= '0;
            osc_low <= '0;
            osc_high <= '0;
            gain_bad <= 1'b0;
            square <= '0;
            discriminant <= '0;
            root_input <= '0;
            root_rest <= '0;
            root <= '0;
            use_span <= 1'b0;
            use_curve <= 1'b0;
            use_osc <= 1'b0;
            use_spread <= 1'b0;
            use_osc_root <= 1'b0;
            osc_product <= '0;
            spread_root <= '0;
            osc_product_root <= '0;
            trim_top_sum <= '0;
            trim_width_sum <= '0;
            search_rest <= '0;
            search_step <= '0;
            trim_code <= '0;
            trim_below <= 1'b0;
            helper_retry <= 1'b0;
            rdata <= '0;
            preset <= PRESET_OFF;
            fll_en <= 1'b0;
            dz_en <= 1'b0;
            sspd_en <= 1'b0;
            osc <= 1'b0;
            cnt_gate <= 1'b0;
            cnt_sel <= 1'b0;
            cnt_clr <= 1'b0;
            slip_clr <= 1'b0;
            oe <= 1'b0;
            bias_en <= 1'b0;
            div_rstn <= 1'b0;
        end else begin
            step <= step_next;
            timer <= timer_next;
            measure <= measure_next;
            use_span <= step_next == DELAY && measure_next == 3'd0 && timer_next == 9'd1;
            use_curve <= step_next == DELAY && measure_next == 3'd0 && timer_next == 9'd2;
            use_osc <= step_next == TRIM && timer_next == 9'd1;
            use_spread <= step_next == TRIM && timer_next == 9'd2;
            use_osc_root <= step_next == TRIM && timer_next == 9'd3;

            // register writes
            if (we) begin
                case (addr)
                    // a start takes its mode, and leaves relock as it is
                    ADDR_CTRL: begin
                        if (write_mode) relock_mode <= wdata[1];
                        if (start) manual_mode <= wdata[2];
                    end
                    ADDR_NDIV: begin
                        if (wdata >= {3'b0, N_LEAST} && wdata <= {3'b0, N_MOST}) begin
                            ndiv_shadow <= wdata[4:0];
                            bad_n <= 1'b0;
                        end else begin
                            bad_n <= 1'b1;
                        end
                    end
                    ADDR_BAND: band_shadow <= wdata[3:0];
                    ADDR_TRIM: trim_shadow <= wdata[4:0];
                    default: ;
                endcase
            end
            if (write_status && wdata[2]) lost <= 1'b0;
            if (write_status && wdata[5]) bad_n <= 1'b0;

            // register reads
            if (re) begin
                case (addr)
                    ADDR_CTRL:   rdata <= {5'b0, manual_mode, relock_mode, 1'b0};
                    ADDR_NDIV:   rdata <= {3'b0, ndiv_shadow};
                    ADDR_BAND:   rdata <= {4'b0, band};
                    ADDR_TRIM:   rdata <= {3'b0, trim};
                    ADDR_STATUS: rdata <= {1'b0, lock_fail, bad_n, trim_fail, band_fail, lost,
                                           locked, step != IDLE && step != RUN};
                    ADDR_GAIN:   rdata <= gain_count;
                    default:     rdata <= '0;
                endcase
            end

            // start: the output closes in the first settle cycle, the shadows apply after it
            if (start) begin
                locked <= 1'b0;
                powered <= 1'b1;
                applying <= 1'b1;
                band_fail <= 1'b0;
                trim_fail <= 1'b0;
                lock_fail <= 1'b0;
                sample_failed <= 1'b0;
                relocking <= 1'b0;
            end
            if (step == SETTLE && timer == 9'd0) begin
                applying <= 1'b0;
                if (applying) n <= ndiv_shadow;
                if (!manual_mode) begin
                    if (!relocking) band <= 4'd8;
                end else if (applying) begin
                    band <= band_shadow;
                    trim <= trim_shadow;
                end
            end

            // band search: binary on bits 3 to 0, then the neighbour of the last trial
            if (step == BAND_SEARCH && timer == 9'd0 && measure != 3'd0) begin
                if (measure != 3'd4) begin
                    if (cnt > band_target) band[2'(3'd4 - measure)] <= 1'b0;
                    band[2'(3'd3 - measure)] <= 1'b1;
                end else if (cnt > band_target) begin
                    band_known <= band;
                    count_known <= cnt;
                    band <= band - 4'd1;
                end else begin
                    band_known <= band;
                    count_known <= cnt;
                    band <= band == 4'd15 ? band : band + 4'd1;
                end
            end
            if (step == GAIN && measure == 3'd0 && timer == 9'd0 && !relocking) begin
                band <= band_keep_other ? band : band_known;
                if (band_distance > {7'b0, n}) band_fail <= 1'b1;
            end

            // gain counts: the centre tap, the side tap, then the third tap, kept as a triple
            if (step == GAIN && timer == 9'd0 && measure == 3'd1) begin
                count_centre <= cnt;
                side_up <= side_up_now;
            end
            if (step == GAIN && timer == 9'd0 && measure == 3'd2) begin
                count_side <= cnt;
                centred <= centred_now;
            end
            if (step == DELAY && timer == 9'd0 && measure == 3'd0) begin
                if (centred) begin
                    count_low <= side_up ? cnt : count_side;
                    count_middle <= count_centre;
                    count_high <= side_up ? count_side : cnt;
                end else begin
                    count_low <= side_up ? count_centre : cnt;
                    count_middle <= count_side;
                    count_high <= side_up ? cnt : count_centre;
                end
            end

            // slope of the quadratic at the target count, S^2 = span^2 + 8 curve (target - mid)
            if (step == DELAY && measure == 3'd0) begin
                if (timer == 9'd1) begin
                    square <= DISCRIMINANT_BITS'(product);
                    gain_count <= count_high - count_low > 12'd255 ? 8'd255
                                                                   : 8'(count_high - count_low);
                    gain_bad <= !(count_low < count_middle && count_middle < count_high)
                                || count_high > 12'(GAIN_MOST)
                                || count_high - count_low < 12'(GAIN_SPAN_LEAST);
                    if (outer_miss && !relocking) band_fail <= 1'b1;
                end
                if (timer == 9'd2) discriminant <= square + DISCRIMINANT_BITS'(product) * 8;
                if (timer == 9'd3) begin
                    if (discriminant <= 0 || discriminant >= SQUARE_LIMIT) gain_bad <= 1'b1;
                    root_input <= {discriminant[SQUARE_BITS-1:0], (2 * ROOT_FRACTION)'(0)};
                    root_rest <= '0;
                    root <= '0;
                end
                if (timer >= 9'd4 && timer < 9'(4 + ROOT_BITS)) begin
                    root_input <= root_input << 2;
                    if (root_remainder >= root_trial) begin
                        root_rest <= (ROOT_BITS + 2)'(root_remainder - root_trial);
                        root <= {root[ROOT_BITS-2:0], 1'b1};
                    end else begin
                        root_rest <= (ROOT_BITS + 2)'(root_remainder);
                        root <= {root[ROOT_BITS-2:0], 1'b0};
                    end
                end
            end

            // pulser oscillator at two codes
            if (step_next == DELAY && step != DELAY) trim <= 5'(DELAY_CODE_LOW);
            if (step == DELAY && measure == 3'd1 && timer == 9'd0) begin
                osc_low <= cnt;
                trim <= 5'(DELAY_CODE_HIGH);
            end
            if (step == TRIM && timer == 9'd0) osc_high <= cnt;
            // a b, then (a - b) R and a b R, each also times its constant
            if (step == TRIM && timer == 9'd1) osc_product <= AB_BITS'(product);
            if (step == TRIM && timer == 9'd2) begin
                spread_root <= SPREAD_BITS'(product);
                trim_top_sum <= TOP_BITS'(osc_product) * TOP_BITS'(TRIM_TOP);
            end
            if (step == TRIM && timer == 9'd3) begin
                osc_product_root <= AB_ROOT_BITS'(product);
                trim_width_sum <= WIDTH_BITS'(spread_root) * WIDTH_BITS'(TRIM_WIDTH);
            end
            if (step == TRIM && timer == 9'd4) begin
                search_rest <= search_start;
                trim_below <= search_start[REST_BITS-1];
                search_step <= {trim_width_sum, CODE_BITS'(0)};
                trim_code <= '0;
            end
            if (searching) begin
                if (search_fits) begin
                    search_rest <= search_difference;
                    trim_code[3'(CODE_BITS - 1) - timer[2:0]] <= 1'b1;
                end
                if (timer < 9'(SEARCH_END - 1)) search_step <= search_step >> 1;
            end
            if (step_next == HELPER && step != HELPER) helper_retry <= step != TRIM;
            // past code 31 when the rest still holds the step to code 32
            if (search_end) begin
                if (!(gain_bad || osc_bad || trim_below || search_fits)) trim <= trim_code;
                else if (!relocking) trim_fail <= 1'b1;
            end

            // sampling loop and lock
            if (step_next == SAMPLE && step != SAMPLE) begin
                clean <= '0;
            end else if ((step == SAMPLE || step == RUN) && slip_blank == 0) begin
                if (slip_seen) clean <= '0;
                else if (clean != 7'(CLEAN_CYCLES)) clean <= clean + 7'd1;
            end
            // a relock that fails runs the whole calibration, which may fail twice
            if (step == SAMPLE && last_cycle) begin
                if (clean >= 7'(CLEAN_CYCLES)) begin
                    locked <= 1'b1;
                    sample_failed <= 1'b0;
                    relocking <= 1'b0;
                end else if (relocking) begin
                    relocking <= 1'b0;
                end else if (sample_failed) begin
                    lock_fail <= 1'b1;
                end else begin
                    sample_failed <= 1'b1;
                end
            end
            if (step == RUN && locked && slip_seen && slip_blank == 0) begin
                locked <= 1'b0;
                lost <= 1'b1;
                if (relock_mode) sample_failed <= 1'b0;
            end
            if (start) locked <= 1'b0;
            // a relock enters settle from run, a fall back or a start from any other step
            if (step_next == SETTLE && (step != SETTLE || start)) relocking <= step == RUN && !start;

            // slip clear, held SLIP_CLEAR_CYCLES, and the blank that outlasts it
            if (slip_trigger) slip_blank <= BLANK_BITS'(SLIP_BLANK);
            else if (slip_blank != 0) slip_blank <= slip_blank - 1'b1;
            slip_clr <= slip_trigger || (slip_blank != 0
                                         && BLANK_BITS'(slip_blank - 1'b1) > BLANK_BITS'(SLIP_STALE));

            // outputs
            if (step == SETTLE && timer == 9'd0) begin
                bias_en <= 1'b1;
            end
            if (start) begin
                oe <= 1'b0;
            end else begin
                preset <= preset_next;
                cnt_gate <= cnt_gate_next;
                cnt_clr <= cnt_clr_next;
                osc <= osc_next;
                cnt_sel <= cnt_sel_next;
                fll_en <= step_next == HELPER || step_next == SAMPLE || step_next == RUN;
                dz_en <= step_next == SAMPLE || step_next == RUN;
                sspd_en <= step_next == SAMPLE || step_next == RUN;
                div_rstn <= (step_next == HELPER && timer_next != 0) || step_next == SAMPLE
                            || step_next == RUN;
                oe <= step_next == RUN && (step == SAMPLE ? clean >= 7'(CLEAN_CYCLES)
                                                          : locked && !(slip_seen && slip_blank == 0));
            end
        end
    end

endmodule
