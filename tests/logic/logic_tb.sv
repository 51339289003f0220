// Self-checking bench of merilo_ctrl around a behavioural ring that counts right.
`timescale 1ps/1ps

module logic_tb;

    localparam real REF_HALF_PS = 5000.0;
    localparam real BETA        = 0.6;

    // DUT
    logic       refclk = 1'b0;
    logic       divclk = 1'b0;
    logic       rst_n = 1'b0;
    logic       late = 1'b0;
    logic [2:0] n = 3'd2;
    logic       warm = 1'b0;
    logic [2:0] band_preset = 3'd4;
    logic [7:0] dac_preset = 8'd128;
    logic [3:0] dac_fraction = 4'b1000;
    logic       band_override_en = 1'b0;
    logic [2:0] band_override = 3'd0;

    logic       inj_en;
    logic [2:0] b;
    logic [7:0] dac;
    logic [14:0] dac_segments;
    logic [2:0] n_out;
    logic       locked;
    logic       lol;
    logic       lor;
    logic       fail;
    logic [2:0] band;
    logic [7:0] code;

    merilo_ctrl dut (.*);

    // RING MODEL
    // Frequency in GHz over band and code, scaled by drift and by the pull of
    // the injection. One band can be made deaf to the DAC.
    real mid_ghz    = 0.950;    // band 4, code 128
    real band_step  = 1.082;
    real dac_span   = 1.25;
    real scale      = 1.0;
    real pull       = 0.0;
    int  deaf_band  = -1;
    real deaf_ghz   = 0.0;
    real jitter_ps  = 0.0;

    function automatic real ring_ghz(input int band_code, input int dac_code);
        if (band_code == deaf_band) return deaf_ghz * scale;
        return mid_ghz * band_step ** (band_code - 4)
             * dac_span ** ((dac_code - 128) / 255.0) * scale;
    endfunction

    real phase  = 0.37;         // ring cycles
    real t_base = 0.0;
    real rate   = 0.95e-3;      // ring cycles per ps
    int  half   = 0;            // divclk half periods so far
    int  ratio  = 10;

    task automatic rebase;
        phase  = phase + rate * ($realtime - t_base);
        t_base = $realtime;
    endtask

    logic [2:0] pin_band;

    assign pin_band = ~b;

    always @(pin_band or dac or inj_en or scale or pull or deaf_band or mid_ghz) begin
        rebase();
        rate = ring_ghz(pin_band, dac) * (inj_en ? 1.0 + pull : 1.0) * 1.0e-3;
    end

    always @(n_out) begin
        rebase();
        ratio = 8 + n_out;
        half  = $rtoi($floor(2.0 * phase / ratio));
    end

    // The divider toggles each time the phase passes half of N ring cycles.
    // The process wakes at least every 100 ps to see the injection's jumps.
    always begin : divider
        real now_phase;
        real next_edge;
        real wait_ps;
        now_phase = phase + rate * ($realtime - t_base);
        next_edge = (half + 1) * ratio / 2.0;
        if (now_phase >= next_edge) begin
            half   = half + 1;
            divclk = ~divclk;
        end else begin
            wait_ps = (next_edge - now_phase) / rate;
            if (wait_ps > 100.0) wait_ps = 100.0;
            if (wait_ps < 1.0) wait_ps = 1.0;
            #(wait_ps);
        end
    end

    // Injection pulls a share BETA of the error back on every rising reference
    // edge, and the detector reports its sign half a cycle later.
    logic late_next = 1'b0;
    logic align = 1'b0;

    always @(posedge refclk) begin : injection
        real error;
        rebase();
        if (align) begin
            phase = ratio * $floor(phase / ratio + 0.5) + ratio / 2.0;
            half  = $rtoi($floor(2.0 * phase / ratio + 0.5));
            divclk = half[0];
            align = 1'b0;
        end
        error = phase - $floor(phase + 0.5);
        if (inj_en) phase = phase - BETA * error;
        late_next = error < 0.0;
    end

    always @(negedge refclk) late <= late_next;

    // REFERENCE
    logic ref_on = 1'b1;
    int   seed = 11;
    real  ref_next = REF_HALF_PS;
    int   ref_edges = 0;

    always begin : reference
        real offset;
        offset = jitter_ps == 0.0 ? 0.0 : jitter_ps * (($random(seed) % 1000) / 1000.0);
        #(ref_next + offset - $realtime);
        ref_next = ref_next + REF_HALF_PS;
        if (ref_on || refclk) refclk = ~refclk;
    end

    int cycles = 0;
    always @(posedge refclk) cycles = cycles + 1;

    // MONITORS
    int band_while_locked = 0;
    int inj_on_high = 0;
    int off_by_one = 0;
    int windows = 0;
    logic [2:0] last_band = 3'd0;

    always @(posedge refclk) begin
        if (locked && band != last_band) band_while_locked++;
        last_band = band;
    end

    always @(posedge inj_en) if (refclk) inj_on_high++;

    always @(posedge refclk) begin
        if (dut.done && dut.active) begin
            windows++;
            if (dut.count != 8'd64) off_by_one++;
        end
    end

    // SEGMENT LINES
    int segment_errors = 0;

    always @(negedge refclk) begin
        for (int k = 1; k <= 15; k++)
            if (dac_segments[k-1] !== (dac[7:4] >= k)) begin
                segment_errors++;
                break;
            end
    end

    // CHECKS
    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) passed++;
        else    failed++;
        $display("%s %s: %s", ok ? "pass" : "FAIL", name, detail);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge refclk);
    endtask

    // Waits for a level, at most limit reference cycles; returns the cycles taken or -1.
    task automatic wait_locked(input int limit, output int taken);
        int start = cycles;
        taken = -1;
        while (cycles - start < limit) begin
            @(posedge refclk);
            if (locked) begin
                taken = cycles - start;
                return;
            end
        end
    endtask

    task automatic wait_fail(input int limit, output int taken);
        int start = cycles;
        taken = -1;
        while (cycles - start < limit) begin
            @(posedge refclk);
            if (fail) begin
                taken = cycles - start;
                return;
            end
        end
    endtask

    // Code nearest N times the reference, in a band.
    function automatic int nearest_code(input int band_code, input int multiple);
        int best = 0;
        for (int c = 1; c <= 255; c++)
            if ((ring_ghz(band_code, c) - 0.1 * multiple) ** 2 < (ring_ghz(band_code, best) - 0.1 * multiple) ** 2)
                best = c;
        return best;
    endfunction

    // Nearest code on the slow side of N times the reference, in a band.
    function automatic int slow_code(input int band_code, input int multiple);
        for (int c = 255; c >= 0; c--)
            if (ring_ghz(band_code, c) <= 0.1 * multiple) return c;
        return 0;
    endfunction

    task automatic start(input int multiple);
        rst_n = 1'b0;
        n     = 3'(multiple - 8);
        band_while_locked = 0;
        inj_on_high = 0;
        wait_cycles(5);
        rst_n = 1'b1;
        wait_cycles(1);
    endtask

    task automatic defaults;
        mid_ghz   = 0.950;
        scale     = 1.0;
        pull      = 0.0;
        deaf_band = -1;
        jitter_ps = 0.0;
        warm      = 1'b0;
        dac_fraction = 4'b1000;
        band_override_en = 1'b0;
    endtask

    // CASES
    task automatic warm_start;
        int inj_cycle;
        int taken;
        int first_code;
        int low_code;
        int high_code;
        defaults();
        warm        = 1'b1;
        band_preset = 3'd4;
        dac_preset  = 8'(slow_code(4, 10));
        start(10);
        first_code = dac;
        while (!inj_en && cycles < 100000) @(negedge refclk);
        #1;
        inj_cycle = cycles;
        check("warm start without search", band == 3'd4 && int'(dac) == first_code,
              $sformatf("band %0d code %0d at injection, preset code %0d", band, dac, first_code));
        low_code = 255;
        high_code = 0;
        repeat (16) begin
            @(posedge refclk);
            if (dac < low_code) low_code = dac;
            if (dac > high_code) high_code = dac;
        end
        check("warm start at the fine gain", high_code - low_code <= 1,
              $sformatf("codes %0d..%0d in the first 16 cycles", low_code, high_code));
        wait_locked(200 - 16, taken);
        if (taken >= 0) taken = taken + 16;
        check("warm start lock time", taken >= 64 && taken <= 70,
              $sformatf("lock %0d reference cycles after injection", taken));
        low_code = 255;
        high_code = 0;
        wait_cycles(300);
        repeat (300) begin
            @(posedge refclk);
            if (dac < low_code) low_code = dac;
            if (dac > high_code) high_code = dac;
        end
        check("warm start settles to a toggle", locked && !lol && !fail && high_code - low_code <= 1,
              $sformatf("codes %0d..%0d, preset %0d", low_code, high_code, first_code));
        check("injection enabled while refclk low", inj_on_high == 0,
              $sformatf("%0d enables on a high reference", inj_on_high));
    endtask

    // A warm start from the code just below the balance with the fraction one
    // step short of the next code moves the code on its first decision, and
    // from just above with the fraction at zero it moves down.
    task automatic warm_fraction(input bit upward);
        int preset;
        int moved_at;
        defaults();
        warm         = 1'b1;
        band_preset  = 3'd4;
        preset       = upward ? slow_code(4, 10) : slow_code(4, 10) + 1;
        dac_preset   = 8'(preset);
        dac_fraction = upward ? 4'd15 : 4'd0;
        start(10);
        while (!inj_en && cycles < 100000) @(negedge refclk);
        moved_at = -1;
        for (int k = 0; k < 8 && moved_at < 0; k++) begin
            @(posedge refclk);
            #1;
            if (int'(dac) != preset) moved_at = k;
        end
        check($sformatf("warm start carries the fraction %0s", upward ? "up" : "down"),
              moved_at >= 0 && int'(dac) == preset + (upward ? 1 : -1),
              $sformatf("code %0d from preset %0d, moved at cycle %0d of injection", dac, preset, moved_at));
    endtask

    task automatic cold_start(input int multiple);
        int taken;
        int ideal;
        int start_cycle;
        int searched;
        defaults();
        start(multiple);
        start_cycle = cycles;
        searched = -1;
        while (!inj_en && cycles < 100000) begin
            @(negedge refclk);
            if (searched < 0 && (band != 3'd4 || dac != 8'd128)) searched = cycles - start_cycle;
        end
        check($sformatf("bias wait N = %0d", multiple), searched >= 383,
              $sformatf("first code change %0d reference cycles after reset", searched));
        #1;
        ideal = nearest_code(band, multiple);
        check($sformatf("fine step N = %0d", multiple), int'(dac) - ideal <= 2 && ideal - int'(dac) <= 2,
              $sformatf("code %0d at injection, nearest %0d in band %0d", dac, ideal, band));
        wait_locked(2000, taken);
        if (taken >= 0) taken = cycles - start_cycle;
        wait_cycles(200);
        check($sformatf("cold start N = %0d", multiple),
              taken > 0 && locked && !fail && band_while_locked == 0,
              $sformatf("lock after %0d reference cycles (%.2f us), band %0d code %0d, %.4f GHz free-running",
                        taken, taken / 100.0, band, dac, ring_ghz(band, dac)));
    endtask

    task automatic window_edge;
        int taken;
        defaults();
        jitter_ps   = 40.0;
        warm        = 1'b1;
        band_preset = 3'd4;
        dac_preset  = 8'(slow_code(4, 10));
        rst_n = 1'b0;
        n = 3'd2;
        wait_cycles(3);
        @(negedge refclk) align = 1'b1;
        wait_cycles(3);
        rst_n = 1'b1;
        off_by_one = 0;
        windows = 0;
        wait_locked(200, taken);
        wait_cycles(64 * 40);
        check("divclk edge on the window boundary", taken > 0 && locked && !lol && !fail,
              $sformatf("%0d of %0d windows read 63 or 65, lock held", off_by_one, windows));
    endtask

    task automatic rail_step;
        int taken;
        int saw_rail = 0;
        int start_cycle;
        defaults();
        // Band 4 counts 60 or 61 at mid-code and deaf band 5 counts 65 or 66, so
        // the band search picks band 5 whatever phase the wait leaves.
        mid_ghz   = 0.94;
        deaf_band = 5;
        deaf_ghz  = 1.03;
        start(10);
        start_cycle = cycles;
        while (!locked && !fail && cycles - start_cycle < 3000) begin
            @(posedge refclk);
            if (band == 3'd5 && dac == 8'd0) saw_rail = 1;
        end
        taken = cycles - start_cycle;
        wait_cycles(200);
        check("DAC rail steps the band", saw_rail == 1 && locked && !fail && band == 3'd4,
              $sformatf("band 5 ended at code 0, lock in band %0d code %0d after %0d cycles",
                        band, dac, taken));
    endtask

    task automatic reference_loss;
        int taken;
        int held = 1;
        int lor_time = -1;
        logic [2:0] band_before;
        logic [7:0] code_before;
        real t_stop;
        int div_edges;
        defaults();
        warm        = 1'b1;
        band_preset = 3'd4;
        dac_preset  = 8'(slow_code(4, 10));
        start(10);
        wait_locked(200, taken);
        wait_cycles(200);
        #1000;
        band_before = band;
        code_before = dac;
        ref_on = 1'b0;
        t_stop = $realtime;
        div_edges = 0;
        fork
            begin
                #2000000;
            end
            begin
                forever begin
                    @(posedge divclk);
                    div_edges++;
                    if (lor && lor_time < 0) lor_time = int'(($realtime - t_stop) / 1000.0);
                    if (band != band_before || dac != code_before) held = 0;
                end
            end
        join_any
        disable fork;
        check("reference loss detected", lor && !locked && !inj_en && lor_time > 0 && lor_time < 1500,
              $sformatf("lor after %0d ns, %0d divclk edges in 2 us", lor_time, div_edges));
        check("codes held without reference", held == 1 && div_edges > 150,
              $sformatf("band %0d code %0d held", band, dac));
        ref_on = 1'b1;
        inj_on_high = 0;
        wait_locked(300, taken);
        wait_cycles(100);
        check("reference returns", !lor && locked && !fail && inj_on_high == 0
              && band == band_before,
              $sformatf("lock %0d cycles after the return, band %0d code %0d", taken, band, dac));
    endtask

    task automatic override_short;
        int taken;
        logic [7:0] code_at_fail;
        defaults();
        band_override_en = 1'b1;
        band_override    = 3'd0;
        start(12);
        wait_fail(3000, taken);
        code_at_fail = dac;
        wait_cycles(500);
        check("override that cannot reach N fails", taken > 0 && fail && !locked && band == 3'd0
              && dac == code_at_fail,
              $sformatf("fail after %0d cycles, band %0d code %0d held", taken, band, dac));
    endtask

    task automatic override_near_miss;
        int taken;
        logic [7:0] code_at_fail;
        defaults();
        mid_ghz = 1.0 / (1.25 ** (127.0 / 255.0)) * 0.997;
        band_override_en = 1'b1;
        band_override    = 3'd4;
        start(10);
        wait_fail(4000, taken);
        code_at_fail = dac;
        wait_cycles(500);
        check("near-miss override fails", taken > 0 && fail && dac == code_at_fail,
              $sformatf("fail after %0d cycles at code %0d, top of band %.4f GHz", taken, dac,
                        ring_ghz(4, 255)));
    endtask

    task automatic injection_pull;
        int taken;
        defaults();
        pull = 0.06;
        start(10);
        wait_fail(3000, taken);
        check("slipping ring after search fails", taken > 0 && fail && !locked,
              $sformatf("fail after %0d cycles, code %0d", taken, dac));
    endtask

    task automatic drift;
        int taken;
        int lost = 0;
        int start_cycle;
        defaults();
        mid_ghz     = 0.950 * 1.0 / ring_ghz(4, 235);
        warm        = 1'b1;
        band_preset = 3'd4;
        dac_preset  = 8'(slow_code(4, 10));
        start(10);
        wait_locked(200, taken);
        start_cycle = cycles;
        while (cycles - start_cycle < 8000 && !fail) begin
            @(posedge refclk);
            if (scale > 0.96) scale = scale - 0.00001;
            if (lol) lost = 1;
        end
        check("drift to the rail re-searches", lost == 1 && locked && !fail && band == 3'd5
              && band_while_locked == 0,
              $sformatf("band %0d code %0d, scale %.3f", band, dac, scale));
    endtask

    task automatic new_n;
        int taken;
        defaults();
        start(10);
        wait_locked(2000, taken);
        n = 3'd3;
        wait_cycles(10);
        check("new N drops injection", !inj_en && !locked, "");
        wait_locked(2000, taken);
        wait_cycles(100);
        check("new N relocks", locked && !fail,
              $sformatf("lock at N = 11 after %0d cycles, band %0d code %0d", taken, band, dac));
    endtask

    // An N above 12 is refused with fail raised, injection off and the codes held.
    task automatic n_above_range(input int multiple, input bit from_lock);
        int taken;
        int moved = 0;
        int on = 0;
        logic [2:0] band_before;
        logic [7:0] code_before;
        defaults();
        if (from_lock) begin
            start(10);
            wait_locked(2000, taken);
            wait_cycles(100);
            n = 3'(multiple - 8);
        end else begin
            start(multiple);
        end
        wait_fail(20, taken);
        #1;
        band_before = band;
        code_before = dac;
        repeat (500) begin
            @(posedge refclk);
            if (band != band_before || dac != code_before) moved++;
            if (inj_en || locked) on++;
        end
        check($sformatf("N = %0d refused%0s", multiple, from_lock ? " while locked" : ""),
              taken >= 0 && fail && moved == 0 && on == 0,
              $sformatf("fail after %0d cycles, band %0d code %0d, %0d cycles moved, %0d with injection or lock",
                        taken, band, dac, moved, on));
        n = 3'd2;
        wait_locked(2000, taken);
        wait_cycles(100);
        check($sformatf("N = 10 after N = %0d", multiple), taken >= 0 && locked && !fail,
              $sformatf("lock after %0d cycles, band %0d code %0d", taken, band, dac));
    endtask

    initial begin
        warm_start();
        warm_fraction(1'b1);
        warm_fraction(1'b0);
        for (int m = 8; m <= 12; m++) cold_start(m);
        window_edge();
        rail_step();
        reference_loss();
        override_short();
        override_near_miss();
        injection_pull();
        drift();
        new_n();
        n_above_range(13, 1'b0);
        n_above_range(15, 1'b1);
        check("segment lines follow the code", segment_errors == 0,
              $sformatf("%0d half cycles off", segment_errors));
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
