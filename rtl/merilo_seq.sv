// Start-up, search, tracking and failure sequence on the reference clock.
module merilo_seq (
    input  logic       refclk,
    input  logic       rst_n,              // codes and flags that outlive a lost reference
    input  logic       run_rst_n,          // sequence, cleared by a lost reference

    // REGISTERS
    input  logic [2:0] n,
    input  logic       warm,
    input  logic [2:0] band_preset,
    input  logic [7:0] dac_preset,
    input  logic [3:0] dac_fraction,
    input  logic       band_override_en,
    input  logic [2:0] band_override,

    // COUNTS AND TRACKING
    input  logic       done,
    input  logic [7:0] count,
    input  logic [6:0] beats,
    input  logic       locked,
    input  logic       two_wrong,
    input  logic       one_sided,
    input  logic       saturated,
    input  logic       saturated_high,

    // CONTROLS
    output logic       clear,
    output logic       active,
    output logic       decide,
    output logic       load,
    output logic [7:0] load_code,
    output logic [3:0] load_fraction,      // integrator bits below load_code
    output logic       inject,
    output logic [2:0] band,
    output logic       loaded,

    // STATUS
    output logic       lol,
    output logic       fail
);

    localparam logic [7:0] TARGET        = 8'd64;
    localparam logic [7:0] TOLERANCE     = 8'd1;
    localparam logic [2:0] START_LAST    = 3'd3;
    localparam logic [2:0] SETTLE_LAST   = 3'd7;
    localparam logic [2:0] TRACK_DECIDE  = 3'd2;
    localparam logic [2:0] MID_BAND      = 3'd4;
    localparam logic [7:0] MID_CODE      = 8'd128;
    localparam logic [2:0] DAC_LAST_BIT  = 3'd3;
    localparam logic [7:0] DAC_STEP      = 8'd8;
    localparam logic [7:0] DAC_TOP       = 8'd248;
    localparam logic [7:0] FINE_SPAN     = 8'd12;
    localparam logic [5:0] FINE_MOST     = 6'd24;
    localparam logic [2:0] N_TOP         = 3'd4;     // n of N = 12, the highest N accepted

    // The DAC's bias and the ring's tail take up to 2.5 us to settle after power-up,
    // so a cold start waits this many reference cycles from reset before its band
    // search. A warm start keeps its four cycles, because it serves restarts with
    // the supplies and bias already up, and the closed-loop transistor runs use it.
    localparam int         STARTUP_CYCLES = 384;
    localparam int         STARTUP_BITS   = $clog2(STARTUP_CYCLES + 1);

    typedef enum logic [2:0] {
        START,
        SETTLE,
        MEASURE,
        DIVIDE,
        ARM,
        TRACK,
        FAILED
    } state_t;

    function automatic logic [7:0] distance(input logic [7:0] value);
        return value >= TARGET ? value - TARGET : TARGET - value;
    endfunction

    function automatic logic right(input logic [7:0] value);
        return distance(value) <= TOLERANCE;
    endfunction

    // SEQUENCE STATE
    state_t     state, state_next;
    logic [2:0] timer, timer_next;
    logic       inject_next;
    logic       fresh, fresh_next;            // tracking follows a search
    logic       band_phase, band_phase_next;
    logic       bottom, bottom_next;          // measuring band 0 or code 0
    logic [2:0] bit_index, bit_next;
    logic [7:0] trial, trial_next;
    logic [7:0] best, best_next;
    logic [7:0] count_low, low_next;          // count at best
    logic [7:0] count_high, high_next;        // count one step above best
    logic       low_valid, low_valid_next;
    logic       fine_phase, fine_phase_next;  // beat counts around the coarse code
    logic [1:0] point, point_next;
    logic [7:0] centre, centre_next;
    logic [6:0] beats_low, beats_low_next;
    logic [6:0] beats_mid, beats_mid_next;
    logic       below, below_next;            // the low side beats less, so the code moves down
    logic       flat, flat_next;              // no slope to divide by
    logic [7:0] slope, slope_next;
    logic [12:0] shifted, shifted_next;       // divisor at the current quotient bit
    logic [12:0] remainder, remainder_next;
    logic [5:0] quotient, quotient_next;
    logic [7:0] sar_best;
    logic [7:0] sar_low;
    logic [7:0] sar_high;
    logic       sar_valid;

    // HELD STATE
    logic [2:0] band_next;
    logic       loaded_next;
    logic       fail_next;
    logic       lol_next;
    logic       trimmed, trimmed_next;        // codes came out of tracking
    logic       repeated, repeated_next;      // the last tracking ended saturated
    logic       settled, settled_next;        // locked since injection came on
    logic       stepped, stepped_next;        // band stepped since the last band search
    logic [2:0] applied_n, applied_n_next;
    logic       applied_en, applied_en_next;
    logic [2:0] applied_band, applied_band_next;
    logic [STARTUP_BITS-1:0] startup;          // reference cycles since reset, saturating

    logic       changed;
    logic       started;
    logic [2:0] start_band;
    logic [7:0] start_code;
    logic       slow;
    logic       take_low;
    logic [7:0] top;
    logic [7:0] pick;
    logic [7:0] pick_count;
    logic       upper_nearer;
    logic       rail_high;
    logic       rail_low;
    logic       can_up;
    logic       can_down;
    logic       go_full;
    logic       go_dac;
    logic       go_step;
    logic       step_up;
    logic       go_arm;
    logic       go_fail;
    logic       go_lost;
    logic       go_fine;
    logic [2:0] last_bit;
    logic [7:0] neighbour;
    logic       below_now;
    logic [6:0] beats_far;
    logic [12:0] numerator;
    logic        borrow;
    logic [12:0] reduced;
    logic [7:0] fine_centre;
    logic [5:0] fine_step;
    logic [8:0] fine_sum;
    logic [7:0] fine_code;

    assign changed = n != applied_n || band_override_en != applied_en
                  || (band_override_en && band_override != applied_band);

    assign started = startup == STARTUP_BITS'(STARTUP_CYCLES);

    assign start_band = band_override_en ? band_override
                      : warm             ? band_preset
                      :                    MID_BAND;
    assign start_code = warm ? dac_preset : MID_CODE;

    assign can_up   = !band_override_en && !stepped && band != 3'd7;
    assign can_down = !band_override_en && !stepped && band != 3'd0;

    // SEARCH STEP
    // Every count at or above the target clears the trial bit, so after the last
    // bit the previous dropped trial is exactly best plus the last step and both
    // neighbours have been counted. Only best = 0 needs a count of its own. The
    // DAC search stops at steps of 8 codes, below which one count is too coarse
    // to decide, and leaves the rest to the fine step.
    assign slow      = count < TARGET;
    assign take_low  = bottom || slow;
    assign top       = band_phase ? 8'd7 : DAC_TOP;
    assign last_bit  = band_phase ? 3'd0 : DAC_LAST_BIT;
    assign neighbour = band_phase ? 8'd1 : DAC_STEP;

    always_comb begin
        sar_best     = slow && !bottom ? trial : best;
        sar_low      = take_low ? count : count_low;
        sar_high     = take_low ? count_high : count;
        sar_valid    = low_valid || take_low;
        upper_nearer = distance(sar_high) < distance(sar_low);
        pick         = sar_best == top ? sar_best
                     : upper_nearer    ? sar_best + neighbour
                     :                   sar_best;
        pick_count   = pick == sar_best ? sar_low : sar_high;
        rail_high    = pick == DAC_TOP;
        rail_low     = pick == 8'd0;
    end

    // FINE STEP
    // The beat count is V-shaped in code around the target, so the side with fewer
    // beats tells the sign. The outer point on the other side lies on the same arm
    // as the centre, and their difference gives the slope that scales the centre's
    // beats into codes. The quotient is rounded and held to twice the span. The
    // slope is taken as the last count arrives, and the divisor is shifted one
    // bit a cycle, to keep both off the same cycle as the division.
    always_comb begin
        fine_centre = pick < FINE_SPAN          ? FINE_SPAN
                    : pick > 8'd255 - FINE_SPAN ? 8'd255 - FINE_SPAN
                    :                             pick;
        below_now   = beats_low < beats;
        beats_far   = below_now ? beats : beats_low;
        numerator   = 13'(2 * FINE_SPAN) * 13'(beats_mid) + 13'(slope);
        {borrow, reduced} = {1'b0, remainder} - {1'b0, shifted};
        fine_step   = quotient > FINE_MOST ? FINE_MOST : quotient;
    end

    assign fine_sum  = below ? {1'b0, centre} - {3'd0, fine_step} : {1'b0, centre} + {3'd0, fine_step};
    assign fine_code = fine_sum > 9'd255 ? (below ? 8'd0 : 8'd255) : fine_sum[7:0];

    // NEXT STATE
    always_comb begin
        state_next        = state;
        timer_next        = timer == 3'd7 ? timer : timer + 3'd1;
        inject_next       = inject;
        fresh_next        = fresh;
        band_phase_next   = band_phase;
        bottom_next       = bottom;
        bit_next          = bit_index;
        trial_next        = trial;
        best_next         = best;
        low_next          = count_low;
        high_next         = count_high;
        low_valid_next    = low_valid;
        band_next         = band;
        loaded_next       = loaded;
        fail_next         = fail;
        lol_next          = lol;
        trimmed_next      = trimmed;
        repeated_next     = repeated;
        stepped_next      = stepped;
        applied_n_next    = applied_n;
        applied_en_next   = applied_en;
        applied_band_next = applied_band;
        fine_phase_next   = fine_phase;
        point_next        = point;
        centre_next       = centre;
        beats_low_next    = beats_low;
        beats_mid_next    = beats_mid;
        below_next        = below;
        flat_next         = flat;
        slope_next        = slope;
        shifted_next      = shifted;
        remainder_next    = remainder;
        quotient_next     = quotient;
        settled_next      = settled;

        clear     = 1'b1;
        active    = 1'b0;
        decide    = 1'b0;
        load      = 1'b0;
        load_code = start_code;
        load_fraction = 4'b1000;

        go_full = 1'b0;
        go_dac  = 1'b0;
        go_step = 1'b0;
        step_up = 1'b0;
        go_arm  = 1'b0;
        go_fail = 1'b0;
        go_lost = 1'b0;
        go_fine = 1'b0;

        case (state)
            START: begin
                if (timer == START_LAST) begin
                    if (fail && !changed) begin
                        state_next = FAILED;
                    end else if (trimmed && !changed) begin
                        fresh_next = 1'b0;
                        go_arm     = 1'b1;
                    end else if (n > N_TOP) begin
                        // An N above 12 would drive the spine past its range, so it is
                        // refused with injection off and the codes held where they are.
                        applied_n_next    = n;
                        applied_en_next   = band_override_en;
                        applied_band_next = band_override_en ? band_override : 3'd0;
                        lol_next          = 1'b0;
                        trimmed_next      = 1'b0;
                        go_fail           = 1'b1;
                        if (!loaded) begin
                            band_next   = start_band;
                            load        = 1'b1;
                            loaded_next = 1'b1;
                        end
                    end else if (!warm && !started) begin
                        timer_next = timer;
                    end else begin
                        applied_n_next    = n;
                        applied_en_next   = band_override_en;
                        applied_band_next = band_override_en ? band_override : 3'd0;
                        fail_next         = 1'b0;
                        lol_next          = 1'b0;
                        repeated_next     = 1'b0;
                        band_next         = start_band;
                        load              = 1'b1;
                        loaded_next       = 1'b1;
                        if (warm) begin
                            load_fraction = dac_fraction;
                            trimmed_next = 1'b0;
                            stepped_next = 1'b0;
                            fresh_next   = 1'b0;
                            go_arm       = 1'b1;
                        end else begin
                            go_full = 1'b1;
                        end
                    end
                end
            end

            SETTLE: begin
                if (timer == SETTLE_LAST) state_next = MEASURE;
            end

            MEASURE: begin
                clear = 1'b0;
                if (done && fine_phase) begin
                    state_next = SETTLE;
                    timer_next = 3'd0;
                    point_next = point + 2'd1;
                    load       = 1'b1;
                    case (point)
                        2'd0: begin
                            beats_low_next = beats;
                            load_code      = centre;
                        end
                        2'd1: begin
                            beats_mid_next = beats;
                            load_code      = centre + FINE_SPAN;
                        end
                        default: begin
                            below_next      = below_now;
                            flat_next       = beats_low == beats || beats_far <= beats_mid;
                            slope_next      = {1'b0, beats_far} - {1'b0, beats_mid};
                            load            = 1'b0;
                            state_next      = DIVIDE;
                            bit_next        = 3'd6;
                        end
                    endcase
                end else if (done) begin
                    best_next      = sar_best;
                    low_next       = sar_low;
                    high_next      = sar_high;
                    low_valid_next = sar_valid;
                    if (bit_index != last_bit) begin
                        bit_next   = bit_index - 3'd1;
                        trial_next = sar_best | (8'd1 << (bit_index - 3'd1));
                        state_next = SETTLE;
                        timer_next = 3'd0;
                        if (band_phase) begin
                            band_next = 3'(trial_next);
                        end else begin
                            load      = 1'b1;
                            load_code = trial_next;
                        end
                    end else if (!sar_valid) begin
                        bottom_next = 1'b1;
                        state_next  = SETTLE;
                        timer_next  = 3'd0;
                        if (band_phase) begin
                            band_next = 3'd0;
                        end else begin
                            load      = 1'b1;
                            load_code = 8'd0;
                        end
                    end else if (band_phase) begin
                        band_next = 3'(pick);
                        go_dac    = 1'b1;
                    end else if (rail_high && can_up) begin
                        go_step = 1'b1;
                        step_up = 1'b1;
                    end else if (rail_low && can_down) begin
                        go_step = 1'b1;
                    end else if ((rail_high || rail_low) && !right(pick_count)) begin
                        load      = 1'b1;
                        load_code = rail_high ? 8'd255 : 8'd0;
                        go_fail   = 1'b1;
                    end else begin
                        go_fine = 1'b1;
                    end
                end
            end

            // Restoring division of the centre's beats by twice the slope, one quotient
            // bit a cycle from bit 5 down. A slope that is not positive leaves the centre.
            DIVIDE: begin
                if (bit_index == 3'd6) begin
                    remainder_next = numerator;
                    shifted_next   = 13'(slope) << 6;
                    quotient_next  = '0;
                    bit_next       = flat ? 3'd7 : 3'd5;
                end else if (bit_index != 3'd7) begin
                    if (!borrow) begin
                        remainder_next = reduced;
                        quotient_next  = quotient | 6'(1 << bit_index);
                    end
                    shifted_next = shifted >> 1;
                    bit_next     = bit_index == 3'd0 ? 3'd7 : bit_index - 3'd1;
                end else begin
                    fine_phase_next = 1'b0;
                    load            = 1'b1;
                    load_code       = fine_code;
                    fresh_next      = 1'b1;
                    go_arm          = 1'b1;
                end
            end

            ARM: begin
                inject_next  = 1'b1;
                settled_next = 1'b0;
                trimmed_next = 1'b1;
                state_next   = TRACK;
                timer_next   = 3'd0;
            end

            TRACK: begin
                clear  = timer == 3'd0;
                active = 1'b1;
                decide = timer >= TRACK_DECIDE;
                if (locked) begin
                    lol_next     = 1'b0;
                    settled_next = 1'b1;
                end

                // A second saturation after a fresh search gets one band step
                // toward the rail, because the count cannot see a target that
                // sits just past the rail of the band it picked.
                if (saturated) begin
                    if (!repeated) begin
                        repeated_next = 1'b1;
                        go_lost       = 1'b1;
                        go_full       = 1'b1;
                    end else if (saturated_high ? can_up : can_down) begin
                        go_lost = 1'b1;
                        go_step = 1'b1;
                        step_up = saturated_high;
                    end else begin
                        go_fail = 1'b1;
                    end
                end else if (two_wrong) begin
                    if (fresh && !settled) begin
                        go_fail = 1'b1;
                    end else begin
                        repeated_next = 1'b0;
                        go_lost       = 1'b1;
                        go_full       = 1'b1;
                    end
                end else if (one_sided) begin
                    repeated_next = 1'b0;
                    go_lost       = 1'b1;
                    go_full       = 1'b1;
                end
            end

            FAILED: fail_next = 1'b1;

            default: state_next = START;
        endcase

        // ACTIONS
        if (go_lost && (locked || settled)) lol_next = 1'b1;

        if (go_fine) begin
            fine_phase_next = 1'b1;
            point_next      = 2'd0;
            centre_next     = fine_centre;
            load            = 1'b1;
            load_code       = fine_centre - FINE_SPAN;
            state_next      = SETTLE;
            timer_next      = 3'd0;
        end

        if (go_step) begin
            band_next    = step_up ? band + 3'd1 : band - 3'd1;
            stepped_next = 1'b1;
            go_dac       = 1'b1;
        end

        if (go_full) begin
            stepped_next = 1'b0;
            if (band_override_en) begin
                band_next = band_override;
                go_dac    = 1'b1;
            end else begin
                band_phase_next = 1'b1;
                bottom_next     = 1'b0;
                bit_next        = 3'd2;
                trial_next      = {5'd0, MID_BAND};
                best_next       = '0;
                low_valid_next  = 1'b0;
                band_next       = MID_BAND;
                load            = 1'b1;
                load_code       = MID_CODE;
            end
        end

        if (go_dac) begin
            band_phase_next = 1'b0;
            bottom_next     = 1'b0;
            bit_next        = 3'd7;
            trial_next      = MID_CODE;
            best_next       = '0;
            low_valid_next  = 1'b0;
            load            = 1'b1;
            load_code       = MID_CODE;
        end

        if (go_full || go_dac) begin
            fine_phase_next = 1'b0;
            inject_next  = 1'b0;
            trimmed_next = 1'b0;
            state_next   = SETTLE;
            timer_next   = 3'd0;
        end

        if (go_arm) begin
            state_next = ARM;
            timer_next = 3'd0;
        end

        // A code loaded on the way to FAILED reaches the DAC a cycle later, so the
        // flag waits for it and rises with the held codes.
        if (go_fail) begin
            fail_next  = !load;
            state_next = FAILED;
        end

        // A new N or a changed override starts over from reset.
        if (state != START && changed) begin
            inject_next = 1'b0;
            state_next  = START;
            timer_next  = 3'd0;
        end
    end

    // SEQUENCE REGISTERS
    always_ff @(posedge refclk or negedge run_rst_n) begin
        if (!run_rst_n) begin
            state      <= START;
            timer      <= '0;
            inject     <= 1'b0;
            fresh      <= 1'b0;
            band_phase <= 1'b0;
            bottom     <= 1'b0;
            bit_index  <= '0;
            trial      <= '0;
            best       <= '0;
            count_low  <= '0;
            count_high <= '0;
            low_valid  <= 1'b0;
            fine_phase <= 1'b0;
            point      <= '0;
            centre     <= '0;
            beats_low  <= '0;
            beats_mid  <= '0;
            below      <= 1'b0;
            flat       <= 1'b0;
            slope      <= '0;
            shifted    <= '0;
            remainder  <= '0;
            quotient   <= '0;
            settled    <= 1'b0;
        end else begin
            state      <= state_next;
            timer      <= timer_next;
            inject     <= inject_next;
            fresh      <= fresh_next;
            band_phase <= band_phase_next;
            bottom     <= bottom_next;
            bit_index  <= bit_next;
            trial      <= trial_next;
            best       <= best_next;
            count_low  <= low_next;
            count_high <= high_next;
            low_valid  <= low_valid_next;
            fine_phase <= fine_phase_next;
            point      <= point_next;
            centre     <= centre_next;
            beats_low  <= beats_low_next;
            beats_mid  <= beats_mid_next;
            below      <= below_next;
            flat       <= flat_next;
            slope      <= slope_next;
            shifted    <= shifted_next;
            remainder  <= remainder_next;
            quotient   <= quotient_next;
            settled    <= settled_next;
        end
    end

    // HELD REGISTERS
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            band         <= '0;
            loaded       <= 1'b0;
            fail         <= 1'b0;
            lol          <= 1'b0;
            trimmed      <= 1'b0;
            repeated     <= 1'b0;
            stepped      <= 1'b0;
            applied_n    <= '0;
            applied_en   <= 1'b0;
            applied_band <= '0;
            startup      <= '0;
        end else begin
            band         <= band_next;
            loaded       <= loaded_next;
            fail         <= fail_next;
            lol          <= lol_next;
            trimmed      <= trimmed_next;
            repeated     <= repeated_next;
            stepped      <= stepped_next;
            applied_n    <= applied_n_next;
            applied_en   <= applied_en_next;
            applied_band <= applied_band_next;
            if (!started) startup <= startup + 1'b1;
        end
    end

endmodule
