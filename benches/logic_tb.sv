// ---------------------------------------------------------------------------
// logic_tb.sv   Self-checking testbench of the SAR control in the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

    localparam int     WARMUP      = 4;
    localparam longint HALF_PS     = 12500;
    localparam longint FRAME_PS    = 16 * HALF_PS;
    localparam longint TOLERANCE   = 1000;
    localparam real    SAMPLE_TOL  = 1.0e-3;
    localparam int     MAX_FRAMES  = 128;

    // -----------------------------------------------------------------------
    // Clock, inputs and model
    // -----------------------------------------------------------------------

    logic        clk    = 1'b0;
    logic        rst_n  = 1'b1;
    logic [15:0] weight = '0;
    logic [15:0] act    = '0;
    logic        rst, eval, smpt, smp, cmc, clkc, cmp_p, cmp_n, valid;
    logic [4:0]  dp, dn, code;

    always #12.5 clk = ~clk;

    quacol_model dut (
        .clk(clk), .rst_n(rst_n), .weight(weight), .act(act),
        .rst(rst), .eval(eval), .smpt(smpt), .smp(smp), .cmc(cmc), .clkc(clkc),
        .dp(dp), .dn(dn), .cmp_p(cmp_p), .cmp_n(cmp_n), .code(code), .valid(valid)
    );

    // -----------------------------------------------------------------------
    // Bookkeeping
    // -----------------------------------------------------------------------

    integer failures = 0;
    integer unknowns = 0;
    integer checked  = 0;
    bit     armed    = 0;

    integer frame_k      [0:MAX_FRAMES-1];
    integer frame_forced [0:MAX_FRAMES-1];
    integer frame_kind   [0:MAX_FRAMES-1];
    integer frame_code   [0:MAX_FRAMES-1];
    integer frame_dac    [0:MAX_FRAMES-1][0:4];
    integer frames_set = 0;
    longint start_ps   = -1;
    longint assert_ps  = -1;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    function automatic longint now_ps();
        now_ps = longint'($realtime * 1000.0 + 0.5);
    endfunction

    // -----------------------------------------------------------------------
    // Reference transfer
    // -----------------------------------------------------------------------
    // Vod(k) = 2 Cu VREF (k - 8) / 17 Cu and the thresholds (j - 16) 50 mV
    // compare exactly as 32 (k - 8) against 17 (j - 16), so no rounding can
    // turn the tie at k = 8 into a decision.

    function automatic bit above(input int k, input int level);
        above = (32 * (k - 8) > 17 * (level - 16));
    endfunction

    function automatic int quantised(input int k);
        quantised = 0;
        for (int level = 1; level <= 31; level++)
            if (above(k, level)) quantised = quantised + 1;
    endfunction

    // Binary search with the decision at bit forced to 0 (-1: none). The
    // DAC word after each of its five steps goes into frame_dac[n].
    task automatic search(input int n, input int k, input int forced);
        int result;
        result          = 0;
        frame_dac[n][0] = 16;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            if (bit_index != forced && above(k, result | (1 << bit_index)))
                result = result | (1 << bit_index);
            if (bit_index > 0) frame_dac[n][5 - bit_index] = result | (1 << (bit_index - 1));
        end
        frame_code[n] = result;
    endtask

    // Icarus 13 miscounts $countones of an expression such as w & a
    function automatic int product(input logic [15:0] w, input logic [15:0] a);
        product = 0;
        for (int index = 0; index < 16; index++)
            if (w[index] && a[index]) product = product + 1;
    endfunction

    function automatic real vod(input int k);
        vod = 2.0 * 0.8 * (k - 8) / 17.0;
    endfunction

    function automatic real position(input int k);
        position = 16.0 + 1.875 * (k - 8);
    endfunction

    // -----------------------------------------------------------------------
    // Frames of the running segment
    // -----------------------------------------------------------------------
    // A segment runs from a release of rst_n to the next assertion. The
    // synchroniser releases on the second rising edge and a whole reset
    // phase of four cycles follows, so the first frame starts on the seventh
    // rising edge after rst_n rises and EVAL rises half a cycle later. Force
    // kinds: 0 tie low, 1 tie high, 2 x, 3 z.

    task automatic set_frame(input int n, input logic [15:0] w, input logic [15:0] a,
                             input int forced, input int kind);
        int k;
        if (n >= MAX_FRAMES) begin
            fail($sformatf("frame %0d beyond the table of the testbench", n));
            return;
        end
        k = product(w, a);
        frame_k[n]      = k;
        frame_forced[n] = forced;
        frame_kind[n]   = kind;
        search(n, k, forced);
        if (forced < 0 && frame_code[n] != quantised(k))
            fail($sformatf("reference search %0d against quantiser %0d at k %0d",
                           frame_code[n], quantised(k), k));
        if (forced >= 0 && frame_code[n] == quantised(k))
            fail($sformatf("forced bit %0d leaves the code of k %0d unchanged", forced, k));
        frames_set = n + 1;
    endtask

    function automatic longint frame_time(input int n);
        frame_time = start_ps + n * FRAME_PS;
    endfunction

    task automatic wait_until(input longint target_ps);
        if (target_ps > now_ps()) #((target_ps - now_ps()) / 1000.0);
    endtask

    // -----------------------------------------------------------------------
    // Expected outputs
    // -----------------------------------------------------------------------
    // The frame position comes from the testbench clock and the last release
    // alone, never from the outputs under test. Rising clock edges fall at
    // 12.5 ns + m 25 ns.

    logic       want_rst, want_eval, want_smpt, want_smp, want_cmc, want_clkc, want_valid;
    logic [4:0] want_dp, want_code;
    bit         want_code_known;

    function automatic int dac_word(input int n, input int half);
        if (half < 7) dac_word = (n == 0) ? 0 : frame_dac[n - 1][4];
        else          dac_word = frame_dac[n][(half - 7) / 2];
    endfunction

    task automatic expect_at(input longint time_ps);
        longint half_index, first_half;
        int     n, half, result;
        bit     clock_high;

        half_index = time_ps / HALF_PS;
        clock_high = (half_index % 2 == 1);
        want_rst        = 1'b1;
        want_eval       = 1'b0;
        want_smpt       = 1'b0;
        want_smp        = 1'b0;
        want_cmc        = clock_high;
        want_clkc       = 1'b0;
        want_dp         = 5'd0;
        want_valid      = 1'b0;
        want_code       = 5'd0;
        want_code_known = 0;
        if (!rst_n || start_ps < 0) return;

        first_half = start_ps / HALF_PS;
        if (half_index < first_half) begin
            want_rst = (half_index != first_half - 1);
            want_cmc = clock_high & want_rst;
            return;
        end

        n    = (half_index - first_half) / 16;
        half = (half_index - first_half) % 16;
        want_rst  = (half >= 7 && half <= 14);
        want_eval = (half >= 1 && half <= 6);
        want_smpt = (half >= 1 && half <= 5);
        want_smp  = (half >= 1 && half <= 6);
        want_cmc  = clock_high & want_rst;
        want_clkc = (half >= 8 && half % 2 == 0) || (half == 0 && n > 0);
        want_dp   = dac_word(n, half);

        // one frame of latency, published 12.5 ns into the next frame
        result = (half >= 1) ? n - 1 : n - 2;
        if (result >= 0) begin
            want_valid      = (result >= WARMUP);
            want_code_known = want_valid;
            want_code       = frame_code[result];
        end
    endtask

    // -----------------------------------------------------------------------
    // Levels in the middle of every half cycle
    // -----------------------------------------------------------------------

    task automatic compare(input string name, input logic seen, input logic wanted);
        if (seen !== wanted) fail($sformatf("%s is %b, expected %b", name, seen, wanted));
    endtask

    task automatic compare_word(input string name, input logic [4:0] seen, input logic [4:0] wanted);
        if (seen !== wanted) fail($sformatf("%s is %b, expected %b", name, seen, wanted));
    endtask

    task automatic check_levels();
        longint half_index;
        int     n, half;
        real    error;

        expect_at(now_ps());
        compare("RST",   rst,   want_rst);
        compare("EVAL",  eval,  want_eval);
        compare("SMPT",  smpt,  want_smpt);
        compare("SMP",   smp,   want_smp);
        compare("CMC",   cmc,   want_cmc);
        compare("CLKC",  clkc,  want_clkc);
        compare_word("DP", dp, want_dp);
        compare_word("DN", dn, ~want_dp);
        compare("valid", valid, want_valid);
        if (want_code_known) compare_word("code", code, want_code);

        if (!rst_n || start_ps < 0 || now_ps() < start_ps) return;
        half_index = (now_ps() - start_ps) / HALF_PS;
        n    = half_index / 16;
        half = half_index % 16;

        // sample held after SMPT falls
        if (half == 6 && n < frames_set &&
            (dut.vsample > vod(frame_k[n]) + SAMPLE_TOL ||
             dut.vsample < vod(frame_k[n]) - SAMPLE_TOL))
            fail($sformatf("frame %0d vsample %0.4f V, expected %0.4f V at k %0d",
                           n, dut.vsample, vod(frame_k[n]), frame_k[n]));

        // transfer of every valid code that no fault touched
        if (half == 2 && n >= 1 && n - 1 >= WARMUP && n - 1 < frames_set) begin
            checked = checked + 1;
            error = code + 0.5 - position(frame_k[n - 1]);
            if (frame_forced[n - 1] < 0 && (error > 1.0 || error < -1.0 || ^code === 1'bx))
                fail($sformatf("frame %0d code %0d is %0.3f LSB from p(%0d)",
                               n - 1, code, error, frame_k[n - 1]));
        end
    endtask

    initial begin
        #6.25;
        forever begin
            if (armed) check_levels();
            #12.5;
        end
    end

    // -----------------------------------------------------------------------
    // Edge times
    // -----------------------------------------------------------------------
    // Every output changes within TOLERANCE after a clock edge, and at most
    // once in a half cycle. TOLERANCE is 1 ns, a twelfth of the 12.5 ns
    // between phase boundaries, to leave room for buffer delays in the model.

    longint last_change [0:9];

    initial for (int index = 0; index < 10; index++) last_change[index] = -1;

    // Outputs may also change within TOLERANCE of an assertion of rst_n
    task automatic check_edge(input int index, input string name);
        longint time_ps, phase;
        if (!armed) return;
        time_ps = now_ps();
        if (assert_ps >= 0 && time_ps >= assert_ps && time_ps - assert_ps <= TOLERANCE) return;
        phase = time_ps % HALF_PS;
        if (phase > TOLERANCE)
            fail($sformatf("%s changed %0d ps after a clock edge", name, phase));
        if (last_change[index] == time_ps / HALF_PS)
            fail($sformatf("%s changed twice in one half cycle", name));
        last_change[index] = time_ps / HALF_PS;
    endtask

    always @(rst)   check_edge(0, "RST");
    always @(eval)  check_edge(1, "EVAL");
    always @(smpt)  check_edge(2, "SMPT");
    always @(smp)   check_edge(3, "SMP");
    always @(clkc)  check_edge(5, "CLKC");
    always @(dp)    check_edge(6, "DP");
    always @(dn)    check_edge(7, "DN");
    always @(code)  check_edge(8, "code");
    always @(valid) check_edge(9, "valid");

    // CMC follows the clock, so it is held to clk AND RST instead
    always @(clk or rst or cmc) if (armed) begin
        #0.5;
        if (cmc !== (clk & rst)) fail("CMC differs from clk AND RST");
    end

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------

    always @(rst or eval or smpt or smp or cmc or clkc or dp or dn or code or valid or clk)
        if (armed && (^{rst, eval, smpt, smp, cmc, clkc, dp, dn, code, valid}) === 1'bx)
            unknowns = unknowns + 1;

    // -----------------------------------------------------------------------
    // Comparator faults
    // -----------------------------------------------------------------------
    // The decision on bit b is taken on the falling edge that ends its CLKC
    // pulse. The fault is held from 2 ns after CLKC rises to 2 ns after that
    // edge, so it covers the read whatever the comparator's own delay.

    always @(posedge clk) if (armed && rst_n && start_ps >= 0 && now_ps() >= start_ps) begin
        longint half_index;
        int     n, half, frame, bit_index;
        half_index = (now_ps() - start_ps) / HALF_PS;
        n    = half_index / 16;
        half = half_index % 16;
        frame     = (half == 0) ? n - 1 : n;
        bit_index = (half == 0) ? 0 : 4 - (half - 8) / 2;
        if ((half == 0 || half >= 8) && frame >= 0 && frame < frames_set &&
            frame_forced[frame] == bit_index) begin
            #2;
            case (frame_kind[frame])
                0:       begin force dut.sar.cmp_p = 1'b0; force dut.sar.cmp_n = 1'b0; end
                1:       begin force dut.sar.cmp_p = 1'b1; force dut.sar.cmp_n = 1'b1; end
                2:       begin force dut.sar.cmp_p = 1'bx; force dut.sar.cmp_n = 1'bx; end
                default: begin force dut.sar.cmp_p = 1'bz; force dut.sar.cmp_n = 1'bz; end
            endcase
            #12.5;
            release dut.sar.cmp_p;
            release dut.sar.cmp_n;
        end
    end

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    logic [15:0] plan_weight [0:MAX_FRAMES-1];
    logic [15:0] plan_act    [0:MAX_FRAMES-1];
    integer      plan_forced [0:MAX_FRAMES-1];
    integer      plan_kind   [0:MAX_FRAMES-1];
    integer      plan_count = 0;

    task automatic plan(input logic [15:0] w, input logic [15:0] a,
                        input int forced = -1, input int kind = 0);
        plan_weight[plan_count] = w;
        plan_act[plan_count]    = a;
        plan_forced[plan_count] = forced;
        plan_kind[plan_count]   = kind;
        plan_count = plan_count + 1;
    endtask

    function automatic logic [15:0] ones(input int count);
        ones = (count >= 16) ? 16'hffff : 16'((1 << count) - 1);
    endfunction

    // k ones shared by weight and activation, the other positions set in at
    // most one of the two, shuffled with a fixed seed
    task automatic plan_random(input int k, inout int seed);
        int          order [0:15];
        int          swap, other;
        logic [15:0] w, a;
        for (int index = 0; index < 16; index++) order[index] = index;
        for (int index = 15; index > 0; index--) begin
            other        = $unsigned($random(seed)) % (index + 1);
            swap         = order[index];
            order[index] = order[other];
            order[other] = swap;
        end
        w = '0;
        a = '0;
        for (int index = 0; index < 16; index++) begin
            if (index < k) begin
                w[order[index]] = 1'b1;
                a[order[index]] = 1'b1;
            end else begin
                case ($unsigned($random(seed)) % 3)
                    0: w[order[index]] = 1'b1;
                    1: a[order[index]] = 1'b1;
                    default: ;
                endcase
            end
        end
        plan(w, a);
    endtask

    // Runs the planned frames from a release at release_ps, moved off the
    // clock edges. With assert_offset at 0 the run ends once the last result
    // is out. Otherwise rst_n falls assert_offset into the second frame after
    // the plan, while the inputs still repeat the last frame.
    task automatic run_segment(input longint release_at, input longint assert_offset);
        longint release_ps, first_rise;
        int     total;

        plan(plan_weight[plan_count - 1], plan_act[plan_count - 1]);
        plan(plan_weight[plan_count - 1], plan_act[plan_count - 1]);
        total      = plan_count;
        release_ps = release_at;

        weight = plan_weight[0];
        act    = plan_act[0];
        set_frame(0, weight, act, plan_forced[0], plan_kind[0]);
        if (release_ps % HALF_PS < 2000 || release_ps % HALF_PS > HALF_PS - 2000)
            release_ps = release_ps + 5000;
        wait_until(release_ps);
        rst_n = 1'b1;
        first_rise = ((release_ps - HALF_PS) / (2 * HALF_PS) + 1) * 2 * HALF_PS + HALF_PS;
        start_ps   = first_rise + 6 * 2 * HALF_PS;

        for (int n = 0; n < total; n++) begin
            if (n > 0) begin
                // inputs change 150 ns into the frame before, inside the
                // window of 100 to 187.5 ns
                wait_until(frame_time(n - 1) + 150000);
                weight = plan_weight[n];
                act    = plan_act[n];
                set_frame(n, weight, act, plan_forced[n], plan_kind[n]);
            end
        end

        if (assert_offset == 0) begin
            wait_until(frame_time(total - 2) + 3 * HALF_PS);
        end else begin
            wait_until(frame_time(total - 1) + assert_offset);
            assert_ps = now_ps();
            rst_n     = 1'b0;
            start_ps  = -1;
            #1;
            if (rst !== 1'b1 || eval !== 1'b0 || smpt !== 1'b0 || smp !== 1'b0 ||
                clkc !== 1'b0 || cmc !== clk || valid !== 1'b0 ||
                dp !== 5'd0 || dn !== 5'h1f)
                fail($sformatf("outputs not at their reset state 1 ns after rst_n fell %0d ps into a frame",
                               assert_offset));
        end
        plan_count = 0;
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    longint phases [0:5] = '{3000, 30000, 80000, 105000, 160700, 190000};

    initial begin
        int          seed, k;
        logic [4:0]  reference;
        seed = 1234;

        #0.5 rst_n = 1'b0;
        #1;
        armed = 1;

        // Every k in three patterns, after WARMUP frames at k = 8
        for (int frame = 0; frame < WARMUP; frame++) plan(16'hffff, 16'h00ff);
        for (k = 0; k <= 16; k++) plan(16'hffff, ones(k));
        for (k = 16; k >= 0; k--) plan(~ones(16 - k), 16'hffff);
        for (int step = 0; step <= 16; step++)
            plan_random((step % 2 == 0) ? step / 2 : 16 - step / 2, seed);

        // Zero products from nonzero words, and full-scale jumps
        plan(16'h0000, 16'hffff);
        plan(16'hffff, 16'h0000);
        plan(16'hffff, 16'hffff);
        plan(16'haaaa, 16'h5555);
        plan(16'haaaa, 16'hffff);
        plan(16'h0000, 16'h0000);

        // Ties at both levels, x and z on every bit, each at a k whose
        // decision on that bit would be 1
        for (int kind = 0; kind < 4; kind++)
            for (int bit_index = 4; bit_index >= 0; bit_index--) begin
                k         = 16 - kind;
                reference = quantised(k);
                while (k > 8 && !reference[bit_index]) begin
                    k         = k - 1;
                    reference = quantised(k);
                end
                plan(16'hffff, ones(k), bit_index, kind);
            end
        run_segment(61300, phases[0]);

        // Reset in mid-frame at several phases, released off the clock edges
        for (int index = 1; index < 6; index++) begin
            for (int frame = 0; frame < WARMUP + 3; frame++)
                plan(16'hffff, ones((5 * index + 3 * frame) % 17));
            run_segment(now_ps() + 20000 + 31700 * index, phases[index]);
        end

        // Last segment, after a reset of many cycles
        for (int frame = 0; frame < WARMUP + 3; frame++) plan(16'hffff, ones(16 - frame));
        run_segment(now_ps() + 480300, 0);

        if (checked < 90) fail($sformatf("only %0d code checks ran", checked));
        $display("code_checks = %0d", checked);
        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #200000;
        fail("time-out");
        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
