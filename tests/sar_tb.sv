// ---------------------------------------------------------------------------
// sar_tb.sv   Self-checking testbench of the SAR control
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_tb;

    parameter int WARMUP = 4;

    localparam longint FRAME_PS = 200000;
    localparam int     MAX_CASES = 256;

    // -----------------------------------------------------------------------
    // Clock, reset and DUT
    // -----------------------------------------------------------------------

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp_p = 1'b0;
    logic       cmp_n = 1'b0;
    logic       rst, eval, smpt, smp, cmc, clkc, valid;
    logic [4:0] dp, dn, code;

    always #12.5 clk = ~clk;

    // SAR_WARMUP_OVERRIDE keeps the DUT at its default warm-up, so a bench
    // built for another WARMUP must report failures.
`ifdef SAR_WARMUP_OVERRIDE
    localparam int DUT_WARMUP = 4;
`else
    localparam int DUT_WARMUP = WARMUP;
`endif

    quacol_sar #(.WARMUP(DUT_WARMUP)) dut (
        .clk(clk), .rst_n(rst_n), .cmp_p(cmp_p), .cmp_n(cmp_n),
        .rst(rst), .eval(eval), .smpt(smpt), .smp(smp), .cmc(cmc),
        .clkc(clkc), .dp(dp), .dn(dn), .code(code), .valid(valid)
    );

    // -----------------------------------------------------------------------
    // Bookkeeping
    // -----------------------------------------------------------------------

    integer failures = 0;
    integer unknowns = 0;
    integer expect_offset = 0;
    string  mode = "function";

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    function automatic longint now_ps();
        now_ps = longint'($realtime * 1000.0 + 0.5);
    endfunction

    // -----------------------------------------------------------------------
    // Cases: input in half-LSB steps, tie kind, expected code
    // -----------------------------------------------------------------------
    // Tie kind 0 gives a tied comparator 0/0, kind 1 gives 1/1, kind 2
    // leaves both outputs unknown for the whole frame.

    integer case_input    [0:MAX_CASES-1];
    integer case_tie      [0:MAX_CASES-1];
    integer case_expected [0:MAX_CASES-1];
    integer case_count = 0;

    task automatic read_cases(input string path);
        integer handle, fields, input_value, tie, expected;
        string  line;
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("FAIL cannot open case file %s", path);
            $display("failures = 1");
            $finish;
        end
        while (!$feof(handle)) begin
            line = "";
            fields = $fgets(line, handle);
            if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
            fields = $sscanf(line, "%d %d %d", input_value, tie, expected);
            if (fields != 3 || input_value < 0 || input_value > 64 ||
                tie < 0 || tie > 2 || expected < 0 || expected > 31) begin
                $display("FAIL garbled case line: %s", line);
                $display("failures = 1");
                $finish;
            end
            case_input[case_count]    = input_value;
            case_tie[case_count]      = tie;
            case_expected[case_count] = expected;
            case_count = case_count + 1;
        end
        $fclose(handle);
        if (case_count == 0) begin
            $display("FAIL case file %s holds no case", path);
            $display("failures = 1");
            $finish;
        end
    endtask

    // -----------------------------------------------------------------------
    // Behavioural comparator
    // -----------------------------------------------------------------------
    // The sample is taken as SMPT falls. Each CLKC rise compares the held
    // input with the DAC trial and the result holds until the next rise.

    integer sample_input = 0;
    integer sample_tie   = 0;
    integer samples      = 0;
    integer published    = 0;
    integer expected_code  [0:1023];
    logic   expected_valid [0:1023];

    always @(negedge smpt) if (rst_n) begin
        sample_input = case_input[samples % case_count];
        sample_tie   = case_tie[samples % case_count];
        expected_code[samples]  = (mode == "reset") ? 0 :
                                  (case_expected[samples % case_count] + expect_offset) % 32;
        expected_valid[samples] = (samples >= WARMUP);
        samples = samples + 1;
    end

    always @(posedge clkc) begin
        #1;
        if (sample_tie == 2) begin
            cmp_p = 1'bx;
            cmp_n = 1'bx;
        end else if (sample_input > 2 * dp) begin
            cmp_p = 1'b1;
            cmp_n = 1'b0;
        end else if (sample_input < 2 * dp) begin
            cmp_p = 1'b0;
            cmp_n = 1'b1;
        end else begin
            cmp_p = (sample_tie == 1);
            cmp_n = (sample_tie == 1);
        end
    end

    // -----------------------------------------------------------------------
    // Frame reference
    // -----------------------------------------------------------------------
    // Every edge is timed from the start of the first frame after the last
    // release, half a cycle ahead of its EVAL rise.

    localparam longint EVAL_DELAY_PS = 12500;

    longint first_ps = -1;
    integer frames   = 0;

    always @(negedge rst_n) first_ps = -1;

    always @(posedge eval) begin
        if (first_ps < 0) first_ps = now_ps() - EVAL_DELAY_PS;
        frames = frames + 1;
    end

    function automatic longint offset_ps();
        offset_ps = (first_ps < 0) ? -1 : (now_ps() - first_ps) % FRAME_PS;
    endfunction

    // Allowed frame offsets of each edge, in ps
    typedef enum {
        EVAL_RISE, EVAL_FALL, SMPT_RISE, SMPT_FALL, SMP_RISE, SMP_FALL,
        RST_RISE, RST_FALL, CLKC_RISE, CLKC_FALL, DAC_CHANGE, CODE_CHANGE
    } edge_kind;

    function automatic bit allowed(input edge_kind kind, input longint offset);
        case (kind)
            EVAL_RISE:   allowed = (offset == 12500);
            EVAL_FALL:   allowed = (offset == 87500);
            SMPT_RISE:   allowed = (offset == 12500);
            SMPT_FALL:   allowed = (offset == 75000);
            SMP_RISE:    allowed = (offset == 12500);
            SMP_FALL:    allowed = (offset == 87500);
            RST_RISE:    allowed = (offset == 87500);
            RST_FALL:    allowed = (offset == 187500);
            CLKC_RISE:   allowed = (offset == 0) || (offset >= 100000 && offset <= 175000 &&
                                                     offset % 25000 == 0);
            CLKC_FALL:   allowed = (offset == 12500) || (offset >= 112500 && offset <= 187500 &&
                                                         offset % 25000 == 12500);
            DAC_CHANGE:  allowed = (offset >= 87500 && offset <= 187500 &&
                                    offset % 25000 == 12500);
            CODE_CHANGE: allowed = (offset == 12500);
            default:     allowed = 0;
        endcase
    endfunction

    task automatic check_time(input string name, input edge_kind kind);
        longint offset;
        offset = offset_ps();
        if (offset < 0 || !rst_n) return;
        if (!allowed(kind, offset)) fail($sformatf("%s at frame offset %0d ps", name, offset));
    endtask

    // -----------------------------------------------------------------------
    // Phase edges
    // -----------------------------------------------------------------------

    always @(posedge eval) check_time("EVAL rise", EVAL_RISE);
    always @(negedge eval) check_time("EVAL fall", EVAL_FALL);
    always @(posedge smpt) check_time("SMPT rise", SMPT_RISE);
    always @(negedge smpt) check_time("SMPT fall", SMPT_FALL);
    always @(posedge smp)  check_time("SMP rise", SMP_RISE);
    always @(negedge smp)  check_time("SMP fall", SMP_FALL);
    always @(posedge rst)  check_time("RST rise", RST_RISE);
    always @(negedge rst)  check_time("RST fall", RST_FALL);
    always @(posedge clkc) check_time("CLKC rise", CLKC_RISE);
    always @(negedge clkc) check_time("CLKC fall", CLKC_FALL);
    always @(dp or dn)     check_time("DP/DN change", DAC_CHANGE);
    always @(code)         check_time("code change", CODE_CHANGE);
    always @(valid)        check_time("valid change", CODE_CHANGE);

    // -----------------------------------------------------------------------
    // Pulse counts and levels
    // -----------------------------------------------------------------------

    integer clkc_pulses = 0;
    integer cmc_pulses  = 0;

    always @(posedge clkc) clkc_pulses = clkc_pulses + 1;
    always @(posedge cmc)  if (!rst) fail("CMC pulse outside reset"); else cmc_pulses = cmc_pulses + 1;

    always @(negedge eval) if (rst_n) begin
        if (clkc_pulses != ((frames > 1) ? 5 : 0))
            fail($sformatf("%0d CLKC pulses in the last frame", clkc_pulses));
        if (frames > 1 && cmc_pulses != 4)
            fail($sformatf("%0d CMC pulses in the last reset phase", cmc_pulses));
        if (frames == 1 && cmc_pulses < 4)
            fail($sformatf("only %0d CMC pulses before the first frame", cmc_pulses));
        clkc_pulses = 0;
        cmc_pulses  = 0;
        #1;
        if (dp !== 5'b10000 || dn !== 5'b01111)
            fail($sformatf("MSB trial dp=%b dn=%b", dp, dn));
    end

    always @(rst or eval or smp) begin
        #1;
        if (rst_n && rst && (eval || smp)) fail("RST high together with EVAL or SMP");
    end

    always @(clk or rst or cmc) begin
        #1;
        if (cmc !== (clk & rst)) fail("CMC differs from clk AND rst");
    end

    always @(dp or dn) begin
        #1;
        if (dn !== ~dp) fail($sformatf("dn %b is not the complement of dp %b", dn, dp));
    end

    always @(clk) if (!rst_n && $realtime > 1.0) begin
        #1;
        if (!rst_n && (rst !== 1'b1 || eval !== 1'b0 || smpt !== 1'b0 || smp !== 1'b0 ||
                       clkc !== 1'b0 || dp !== 5'b00000 || dn !== 5'b11111 || valid !== 1'b0))
            fail("outputs not at their reset state while rst_n is low");
    end

    // -----------------------------------------------------------------------
    // Published codes
    // -----------------------------------------------------------------------

    always @(negedge clk) if (rst_n && first_ps >= 0 && offset_ps() == 12500) begin
        if (samples > published) begin
            #1;
            if (code !== expected_code[published][4:0])
                fail($sformatf("frame %0d code %0d, expected %0d",
                               published, code, expected_code[published]));
            if (valid !== expected_valid[published])
                fail($sformatf("frame %0d valid %b, expected %b",
                               published, valid, expected_valid[published]));
            published = published + 1;
        end
    end

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------

    always @(rst or eval or smpt or smp or cmc or clkc or dp or dn or code or valid or clk)
        if ($realtime > 1.0 &&
            (^{rst, eval, smpt, smp, cmc, clkc, dp, dn, code, valid}) === 1'bx)
            unknowns = unknowns + 1;

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    task automatic run_frames(input integer count);
        integer target;
        target = published + count;
        while (published < target) @(negedge clk);
    endtask

    // Reset in the middle of a conversion, then release and warm up again.
    task automatic restart();
        @(posedge clkc);
        #3 rst_n = 1'b0;
        #1;
        if (valid !== 1'b0 || rst !== 1'b1 || eval !== 1'b0 || clkc !== 1'b0)
            fail("reset assertion not immediate");
        #90 rst_n = 1'b1;
        samples     = 0;
        published   = 0;
        frames      = 0;
        clkc_pulses = 0;
        cmc_pulses  = 0;
    endtask

    initial begin
        string cases;
        if ($value$plusargs("mode=%s", mode)) ;
        if ($value$plusargs("expect_offset=%d", expect_offset)) ;
        if (!$value$plusargs("cases=%s", cases)) cases = "tests/cases/sar_search.txt";
        read_cases(cases);
        #0.5 rst_n = 1'b0;

        if (mode == "reset") begin
            // Comparator unknown throughout, as before the first clock, so
            // every code must read 0.
            force cmp_p = 1'bx;
            force cmp_n = 1'bx;
            #150 rst_n = 1'b1;
            run_frames(WARMUP + 2);
            restart();
            run_frames(WARMUP + 2);
            #20;
            $display("reset_unknowns = %0d", unknowns);
            $display("failures = %0d", failures);
            $finish;
        end

        #150 rst_n = 1'b1;
        run_frames(case_count);

        restart();
        run_frames(WARMUP + 2);
        #20;

        $display("frames = %0d", case_count + WARMUP + 2);
        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1000000;
        $display("FAIL time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
