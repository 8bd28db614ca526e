// DAC element scrambler. A 31-bit LFSR advances twelve steps each clock, so
// its low twelve bits are fresh every cycle, and they steer a three-stage
// butterfly of swap cells that maps the quantizer's thermometer code onto the
// eight DAC elements. The thermometer code and the LFSR are both registered on
// the falling edge of clk, which comes after the decision, so sel changes once a
// clock, right after that edge, and never follows therm directly. Reset holds a
// mid-scale code, four elements. An LFSR at zero would stay there, so a zero state
// steps on from the seed instead: after a reset that no edge reached (RST_N low from
// power-up with no logic-clock fall, in the simulation model whose flops start at
// zero) the first fall gives the same state as after a reset, and an upset on silicon
// cannot stop the scrambling.
`timescale 1ns / 1ps

module scrambler #(
    parameter logic [30:0] LFSR_SEED = 31'h2A5F_0C3B
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] therm,
    output logic [7:0] sel
);

    logic [30:0] lfsr;
    logic [11:0] swap;
    logic [7:0]  therm_held;

    // x^31 + x^28 + 1, twelve steps a clock
    function automatic logic [30:0] lfsr_next(input logic [30:0] state);
        logic [30:0] s;
        s = state;
        for (int step = 0; step < 12; step++)
            s = {s[29:0], s[30] ^ s[27]};
        return s;
    endfunction

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            lfsr       <= LFSR_SEED;
            therm_held <= 8'h0F;
        end else begin
            lfsr       <= lfsr_next(lfsr == '0 ? LFSR_SEED : lfsr);
            therm_held <= therm;
        end

    assign swap = lfsr[11:0];

    // butterfly: distance 4, then 2, then 1
    logic [7:0] stage_a, stage_b;

    always_comb begin
        for (int i = 0; i < 4; i++) begin
            stage_a[i]     = swap[i] ? therm_held[i + 4] : therm_held[i];
            stage_a[i + 4] = swap[i] ? therm_held[i]     : therm_held[i + 4];
        end
        for (int half = 0; half < 2; half++)
            for (int j = 0; j < 2; j++) begin
                stage_b[4*half + j]     = swap[4 + 2*half + j] ? stage_a[4*half + j + 2] : stage_a[4*half + j];
                stage_b[4*half + j + 2] = swap[4 + 2*half + j] ? stage_a[4*half + j]     : stage_a[4*half + j + 2];
            end
        for (int pair = 0; pair < 4; pair++) begin
            sel[2*pair]     = swap[8 + pair] ? stage_b[2*pair + 1] : stage_b[2*pair];
            sel[2*pair + 1] = swap[8 + pair] ? stage_b[2*pair]     : stage_b[2*pair + 1];
        end
    end

endmodule
