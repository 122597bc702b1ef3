// ---------------------------------------------------------------------------
// quacol_sar.sv   Frame sequencer and SAR register of the column
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module quacol_sar #(
    parameter int WARMUP = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_p,
    input  logic       cmp_n,
    output logic       rst,
    output logic       eval,
    output logic       smpt,
    output logic       smp,
    output logic       cmc,
    output logic       clkc,
    output logic [4:0] dp,
    output logic [4:0] dn,
    output logic [4:0] code,
    output logic       valid
);

    localparam int COUNT_WIDTH = (WARMUP < 2) ? 1 : $clog2(WARMUP + 1);

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------
    // Assertion is asynchronous, release follows the second rising edge.

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // -----------------------------------------------------------------------
    // Cycle counter, rising edge
    // -----------------------------------------------------------------------
    // Reset parks the counter in cycle 3, so the four cycles that follow
    // release are a whole reset phase with four CMFB refreshes before the
    // first evaluation. No sample is taken in that partial frame.

    logic [2:0] cycle;
    logic [2:0] cycle_next;
    logic       active;
    logic       active_next;
    logic       eval_rise;
    logic       smpt_rise;

    assign cycle_next  = cycle + 3'd1;
    assign active_next = active | (cycle_next == 3'd0);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cycle     <= 3'd3;
            active    <= 1'b0;
            eval_rise <= 1'b0;
            smpt_rise <= 1'b0;
        end else begin
            cycle     <= cycle_next;
            active    <= active_next;
            eval_rise <= active_next & (cycle_next <= 3'd3);
            smpt_rise <= active_next & (cycle_next <= 3'd2);
        end

    // -----------------------------------------------------------------------
    // Phase registers, falling edge
    // -----------------------------------------------------------------------
    // EVAL rises half a cycle into the frame, after the LSB decision of the
    // previous frame. On the rising edge it would move every cell's plates,
    // and the references with them, while the comparator resolves.

    logic rst_fall;
    logic eval_fall;
    logic smp_fall;
    logic clkc_enable;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            rst_fall    <= 1'b1;
            eval_fall   <= 1'b0;
            smp_fall    <= 1'b0;
            clkc_enable <= 1'b0;
        end else begin
            rst_fall    <= (cycle >= 3'd3) & (cycle <= 3'd6);
            eval_fall   <= cycle <= 3'd2;
            smp_fall    <= active & (cycle <= 3'd2);
            clkc_enable <= active & (cycle >= 3'd3);
        end

    // -----------------------------------------------------------------------
    // Successive approximation, falling edge
    // -----------------------------------------------------------------------
    // Cycle 3 sets the MSB trial, cycles 4 to 7 keep or clear one bit and
    // set the next, and cycle 0 of the following frame takes the LSB into
    // the code alone, so the DAC holds still while sampling starts. A
    // comparator tie or an unknown level reads as 0.

    logic                   decision;
    logic                   pending;
    logic [4:0]             trial;
    logic [4:0]             trial_next;
    logic [COUNT_WIDTH-1:0] frames;

    always_comb begin
        decision = 1'b0;
        if (cmp_p && !cmp_n) decision = 1'b1;
    end

    always_comb begin
        trial_next = trial;
        if (active && cycle == 3'd3) begin
            trial_next = 5'b10000;
        end else if (pending && cycle >= 3'd4) begin
            trial_next[3'd7 - cycle + 3'd1] = decision;
            trial_next[3'd7 - cycle]        = 1'b1;
        end
    end

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            trial   <= 5'b00000;
            dn      <= 5'b11111;
            pending <= 1'b0;
            code    <= 5'b00000;
            valid   <= 1'b0;
            frames  <= '0;
        end else begin
            trial <= trial_next;
            dn    <= ~trial_next;
            if (active && cycle == 3'd3) begin
                pending <= 1'b1;
            end else if (pending && cycle == 3'd0) begin
                pending <= 1'b0;
                code    <= {trial[4:1], decision};
                valid   <= (frames >= COUNT_WIDTH'(WARMUP));
                if (frames < COUNT_WIDTH'(WARMUP)) frames <= frames + 1'b1;
            end
        end

    // -----------------------------------------------------------------------
    // Outputs
    // -----------------------------------------------------------------------
    // Each gated output pairs a rising-edge term with a falling-edge term,
    // so no two inputs of a gate switch at the same instant.

    assign rst  = rst_fall;
    assign eval = eval_rise & eval_fall;
    assign smpt = smpt_rise & smp_fall;
    assign smp  = smp_fall;
    assign cmc  = clk & rst_fall;
    assign clkc = clk & clkc_enable;
    assign dp   = trial;

endmodule
