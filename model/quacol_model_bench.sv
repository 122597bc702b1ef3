// ---------------------------------------------------------------------------
// quacol_model_bench.sv   Model on the frames of the transistor comparison
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module quacol_model_bench;

    localparam real RELEASE_NS     = 100.0;
    localparam real FIRST_EVAL_NS  = 275.0;
    localparam real FRAME_NS       = 200.0;
    localparam real ACT_LEAD_NS    = 60.0;
    localparam real SAMPLE_READ_NS = 80.0;
    localparam real CODE_READ_NS   = 220.0;

    logic        clk    = 1'b0;
    logic        rst_n  = 1'b0;
    logic [15:0] weight = 16'hffff;
    logic [15:0] act    = 16'h0000;
    logic        rst, eval, smpt, smp, cmc, clkc;
    logic [4:0]  dp, dn;
    logic        cmp_p, cmp_n;
    logic [4:0]  code;
    logic        valid;

    quacol_model dut (.*);

    // 40 MHz, rising edges at 12.5 ns + n 25 ns
    always #12.5 clk = ~clk;

    // -----------------------------------------------------------------------
    // Frame order
    // -----------------------------------------------------------------------
    // +order=0,16,8,... lists the dot-product value of each frame.

    int order [$];

    function automatic void read_order(string text);
        int value;
        bit digits;
        value  = 0;
        digits = 1'b0;
        for (int i = 0; i <= text.len(); i++) begin
            if (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                value  = 10 * value + (text[i] - "0");
                digits = 1'b1;
            end else if (i == text.len() || text[i] == ",") begin
                if (!digits || value > 16) begin
                    $display("quacol_model_bench: bad +order=%s", text);
                    $fatal(1);
                end
                order.push_back(value);
                value  = 0;
                digits = 1'b0;
            end else begin
                $display("quacol_model_bench: bad +order=%s", text);
                $fatal(1);
            end
        end
    endfunction

    // k active cells, split between rise cells (0 to 7) and fall cells (8 to 15)
    function automatic logic [15:0] activation(int k);
        logic [15:0] word;
        word = '0;
        for (int i = 0; i < (k + 1) / 2; i++) word[i] = 1'b1;
        for (int i = 0; i < k / 2; i++)       word[8 + i] = 1'b1;
        return word;
    endfunction

    // -----------------------------------------------------------------------
    // Frames
    // -----------------------------------------------------------------------
    // The loops below start 1 ns late, once the order has been read.

    initial begin
        string text;
        if (!$value$plusargs("order=%s", text)) begin
            $display("quacol_model_bench: no +order");
            $fatal(1);
        end
        read_order(text);
        act = activation(order[0]);
        #(RELEASE_NS) rst_n = 1'b1;
    end

    initial begin
        #1;
        for (int index = 1; index < order.size(); index++) begin
            #(FIRST_EVAL_NS + FRAME_NS * index - ACT_LEAD_NS - $realtime);
            act = activation(order[index]);
        end
    end

    initial begin
        #1;
        for (int index = 0; index < order.size(); index++) begin
            #(FIRST_EVAL_NS + FRAME_NS * index + CODE_READ_NS - $realtime);
            $display("frame %0d k %0d code %0d valid %0b", index, order[index], code, valid);
        end
        $finish;
    end

    // sampled output of each frame, read after SMPT has fallen
    initial begin
        #1;
        for (int index = 0; index < order.size(); index++) begin
            #(FIRST_EVAL_NS + FRAME_NS * index + SAMPLE_READ_NS - $realtime);
            $display("frame %0d vsample %.6f", index, dut.vsample);
        end
    end

endmodule
