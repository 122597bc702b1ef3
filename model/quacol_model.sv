// ---------------------------------------------------------------------------
// quacol_model.sv   Real-number model of the quacol column
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module quacol_model #(
    parameter real VREF             = 0.8,
    parameter real CU               = 20.0e-15,
    parameter real CF               = 340.0e-15,
    parameter real AMP_GAIN_DB      = 1000.0,
    parameter real AMP_BETA         = 0.5,
    parameter real AMP_OFFSET       = 0.0,
    parameter real AMP_RESET_OFFSET = 0.0,
    parameter real CDAC_GAIN        = 1.0,
    parameter real CDAC_OFFSET      = 0.0,
    parameter real CDAC_WEIGHT4     = 0.8,
    parameter real CDAC_WEIGHT3     = 0.4,
    parameter real CDAC_WEIGHT2     = 0.2,
    parameter real CDAC_WEIGHT1     = 0.1,
    parameter real CDAC_WEIGHT0     = 0.05,
    parameter real COMP_OFFSET      = 0.0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] weight,
    input  logic [15:0] act,
    output logic        rst, eval, smpt, smp, cmc, clkc,
    output logic [4:0]  dp, dn,
    output logic        cmp_p, cmp_n,
    output logic [4:0]  code,
    output logic        valid
);

    // -----------------------------------------------------------------------
    // Parameters in use
    // -----------------------------------------------------------------------
    // Each starts from its module parameter, and a line of the file named by
    // +model_params=FILE replaces it.

    real vref, cu, cf, amp_gain_db, amp_beta, amp_offset, amp_reset_offset;
    real cdac_gain, cdac_offset, comp_offset;
    real cdac_weight [5];

    event loaded;

    // Icarus mishandles a case statement on a string, so names are compared
    // one by one.
    function automatic bit set_parameter(string name, real value);
        if      (name == "vref")             vref             = value;
        else if (name == "cu")               cu               = value;
        else if (name == "cf")               cf               = value;
        else if (name == "amp_gain_db")      amp_gain_db      = value;
        else if (name == "amp_beta")         amp_beta         = value;
        else if (name == "amp_offset")       amp_offset       = value;
        else if (name == "amp_reset_offset") amp_reset_offset = value;
        else if (name == "cdac_gain")        cdac_gain        = value;
        else if (name == "cdac_offset")      cdac_offset      = value;
        else if (name == "cdac_weight4")     cdac_weight[4]   = value;
        else if (name == "cdac_weight3")     cdac_weight[3]   = value;
        else if (name == "cdac_weight2")     cdac_weight[2]   = value;
        else if (name == "cdac_weight1")     cdac_weight[1]   = value;
        else if (name == "cdac_weight0")     cdac_weight[0]   = value;
        else if (name == "comp_offset")      comp_offset      = value;
        else                                 return 1'b0;
        return 1'b1;
    endfunction

    task automatic fail(string message);
        $display("quacol_model: %s", message);
        $fatal(1);
    endtask

    task automatic read_parameters(string path);
        int    file;
        int    number;
        int    count;
        string line;
        string name;
        string extra;
        real   value;

        file = $fopen(path, "r");
        if (file == 0) fail($sformatf("cannot open %s", path));
        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            name = "";
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count <= 0 || name.len() == 0 || name[0] == "#") continue;
            if (count != 2 || value != value)
                fail($sformatf("%s:%0d: not a name and a number: %s", path, number, line));
            if (!set_parameter(name, value))
                fail($sformatf("%s:%0d: unknown parameter %s", path, number, name));
        end
        $fclose(file);
    endtask

    initial begin
        string path;

        vref             = VREF;
        cu               = CU;
        cf               = CF;
        amp_gain_db      = AMP_GAIN_DB;
        amp_beta         = AMP_BETA;
        amp_offset       = AMP_OFFSET;
        amp_reset_offset = AMP_RESET_OFFSET;
        cdac_gain        = CDAC_GAIN;
        cdac_offset      = CDAC_OFFSET;
        cdac_weight[4]   = CDAC_WEIGHT4;
        cdac_weight[3]   = CDAC_WEIGHT3;
        cdac_weight[2]   = CDAC_WEIGHT2;
        cdac_weight[1]   = CDAC_WEIGHT1;
        cdac_weight[0]   = CDAC_WEIGHT0;
        comp_offset      = COMP_OFFSET;
        if ($value$plusargs("model_params=%s", path)) read_parameters(path);
        -> loaded;
    end

    // -----------------------------------------------------------------------
    // SAR control
    // -----------------------------------------------------------------------

    quacol_sar sar (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp_p (cmp_p),
        .cmp_n (cmp_n),
        .rst   (rst),
        .eval  (eval),
        .smpt  (smpt),
        .smp   (smp),
        .cmc   (cmc),
        .clkc  (clkc),
        .dp    (dp),
        .dn    (dn),
        .code  (code),
        .valid (valid)
    );

    // -----------------------------------------------------------------------
    // Charge amplifier
    // -----------------------------------------------------------------------
    // Vod = 2 Cu VREF (k - 8) / Cf * A beta / (1 + A beta), plus the output
    // offset. The output holds its last level while neither RST nor EVAL is
    // high.

    real vod;
    real loop_gain;
    int  k;

    // Icarus 13 miscounts $countones(weight & act), so the loop counts.
    always_comb begin
        k = 0;
        for (int i = 0; i < 16; i++) k += (weight[i] & act[i]) === 1'b1;
    end

    always @(rst or eval or k or loaded) begin
        loop_gain = 10.0 ** (amp_gain_db / 20.0) * amp_beta;
        if (rst)
            vod = amp_reset_offset;
        else if (eval)
            vod = amp_offset + 2.0 * cu * vref * (k - 8) / cf * loop_gain / (1.0 + loop_gain);
    end

    // -----------------------------------------------------------------------
    // CDAC
    // -----------------------------------------------------------------------
    // vcompare is the comparator's input, TOPN - TOPP. Each half of a bit
    // carries half its weight, and the MSB trial (DP = 10000) is the level
    // at which the sample meets the DAC with no offset.

    real vsample;
    real vcompare;

    initial vsample = 0.0;

    always @(negedge smpt) vsample = vod;

    function automatic real dac_level(logic [4:0] p, logic [4:0] n);
        real level;
        level = -cdac_weight[4];
        for (int i = 0; i < 5; i++)
            level += cdac_weight[i] * ((p[i] === 1'b1 ? 1.0 : 0.0) + (n[i] === 1'b0 ? 1.0 : 0.0)) / 2.0;
        return level;
    endfunction

    always @(vsample or dp or dn or loaded)
        vcompare = cdac_gain * vsample + cdac_offset - dac_level(dp, dn);

    // -----------------------------------------------------------------------
    // Comparator
    // -----------------------------------------------------------------------
    // The StrongARM decides on the rising clock edge and its NOR latch holds
    // the decision through the low phase. At a tie both halves of the latch
    // are set, so both outputs are high until the next decision.

    initial begin
        cmp_p = 1'b0;
        cmp_n = 1'b1;
    end

    always @(posedge clkc) begin
        if (vcompare - comp_offset > 0.0) begin
            cmp_p = 1'b1;
            cmp_n = 1'b0;
        end else if (vcompare - comp_offset < 0.0) begin
            cmp_p = 1'b0;
            cmp_n = 1'b1;
        end else begin
            cmp_p = 1'b1;
            cmp_n = 1'b1;
        end
    end

endmodule
