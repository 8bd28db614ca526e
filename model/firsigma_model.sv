// Real-number model of the firsigma loop, one conversion a clock. The rising
// edge of clk is the comparator strobe: each of the eight comparators weighs
// u, x1, x2 and its ladder tap through the adder's measured gains, with its own
// offset. The falling edge is phase 2: int1 takes k1 (u - d) from the eight DAC
// elements that sel picks and int2 takes k2 x1, each with the leakage of its
// OTA's finite gain and the residue of its incomplete settling. Seeded white
// sources add the input-referred noise of each kind.
`timescale 1ns / 1ps

module firsigma_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] sel,
    output logic [7:0] therm
);

    localparam real LSB = 0.15;             // differential volts a code
    localparam real FULL_SCALE = 0.6;
    localparam real OSR = 16.0;
    localparam real PI = 3.14159265358979;
    localparam real K1 = 0.5;               // 8 x 125 fF into Cint1 2 pF
    localparam real K2 = 2.0;               // Cs2 0.5 pF into Cint2 0.25 pF
    localparam int  ELEMENTS = 8;
    localparam int  NOISE_KINDS = 3;        // kT/C, OTA1 sampled, in-band rest

    // run-time parameters
    real vin_fs = 0.0, amplitude_fs = 0.0, frequency = 0.0;
    real ota1_gain_db = 200.0, ota2_gain_db = 200.0;
    real settle1_residue = 0.0, settle2_residue = 0.0;
    real adder_u = 1.0 / 7.0, adder_x1 = 4.0 / 7.0, adder_x2 = 1.0 / 7.0, adder_ref = 1.0 / 7.0;
    real offset_v [ELEMENTS];
    real element_error [ELEMENTS];
    real noise_sigma [NOISE_KINDS];
    longint unsigned noise_state [NOISE_KINDS];

    // integrator coefficients
    real leak1, gain1, leak2, gain2;

    // loop state
    real u, x1, x2;
    longint unsigned conversion;

    function automatic real plusarg_real(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    // Delaying SC integrator with gain A: charge on the summing node gives
    // x(n+1) = x(n) (1 + 1/A) / (1 + (1 + k)/A) + k w(n) / (1 + (1 + k)/A).
    function automatic real leakage(input real gain_db, input real k);
        real a;
        a = 10.0 ** (gain_db / 20.0);
        return (1.0 + 1.0 / a) / (1.0 + (1.0 + k) / a);
    endfunction

    function automatic real finite_gain(input real gain_db, input real k);
        real a;
        a = 10.0 ** (gain_db / 20.0);
        return k / (1.0 + (1.0 + k) / a);
    endfunction

    // xorshift64*, then Box-Muller
    function automatic real uniform(input int kind);
        longint unsigned s;
        s = noise_state[kind];
        s = s ^ (s >> 12);
        s = s ^ (s << 25);
        s = s ^ (s >> 27);
        noise_state[kind] = s;
        s = s * 64'h2545_F491_4F6C_DD1D;
        return (real'(s >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    function automatic real gaussian(input int kind);
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform(kind)));
        angle = 2.0 * PI * uniform(kind);
        return radius * $cos(angle);
    endfunction

    function automatic real dac_output(input logic [7:0] select);
        real d;
        d = 0.0;
        for (int i = 0; i < ELEMENTS; i++)
            d += (select[i] ? 0.5 : -0.5) * LSB * (1.0 + element_error[i]);
        return d;
    endfunction

    initial begin
        int seed;
        vin_fs = plusarg_real("vin_fs", vin_fs);
        amplitude_fs = plusarg_real("amplitude_fs", amplitude_fs);
        frequency = plusarg_real("frequency", frequency);
        ota1_gain_db = plusarg_real("ota1_gain_db", ota1_gain_db);
        ota2_gain_db = plusarg_real("ota2_gain_db", ota2_gain_db);
        settle1_residue = plusarg_real("settle1_residue", settle1_residue);
        settle2_residue = plusarg_real("settle2_residue", settle2_residue);
        adder_u = plusarg_real("adder_u", adder_u);
        adder_x1 = plusarg_real("adder_x1", adder_x1);
        adder_x2 = plusarg_real("adder_x2", adder_x2);
        adder_ref = plusarg_real("adder_ref", adder_ref);
        for (int i = 0; i < ELEMENTS; i++) begin
            offset_v[i] = 1e-3 * plusarg_real($sformatf("offset_mv%0d", i), 0.0);
            element_error[i] = 1e-2 * plusarg_real($sformatf("element_error_pct%0d", i), 0.0);
        end

        // white at the input over the whole Nyquist band, so that 1/OSR of it falls in band
        noise_sigma[0] = 1e-6 * $sqrt(OSR) * plusarg_real("noise_ktc_uvrms", 0.0);
        noise_sigma[1] = 1e-6 * $sqrt(OSR) * plusarg_real("noise_ota_uvrms", 0.0);
        noise_sigma[2] = 1e-6 * $sqrt(OSR) * plusarg_real("noise_rest_uvrms", 0.0);
        if (!$value$plusargs("noise_seed=%d", seed))
            seed = 20031;
        for (int kind = 0; kind < NOISE_KINDS; kind++)
            noise_state[kind] = 64'h9E37_79B9_7F4A_7C15 * longint'(seed) + 64'd7919 * longint'(kind) + 64'd7919;

        leak1 = leakage(ota1_gain_db, K1);
        gain1 = finite_gain(ota1_gain_db, K1);
        leak2 = leakage(ota2_gain_db, K2);
        gain2 = finite_gain(ota2_gain_db, K2);
    end

    // strobe: input and its noise, then the nine-level decision
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            u <= 0.0;
            therm <= 8'h0F;
            conversion <= 0;
        end else begin
            real input_now, y;
            input_now = FULL_SCALE * (vin_fs + amplitude_fs * $sin(2.0 * PI * frequency * real'(conversion)));
            for (int kind = 0; kind < NOISE_KINDS; kind++)
                if (noise_sigma[kind] > 0.0)
                    input_now += noise_sigma[kind] * gaussian(kind);
            for (int k = 0; k < ELEMENTS; k++) begin
                y = adder_u * input_now + adder_x1 * x1 + adder_x2 * x2
                    - adder_ref * (real'(k) - 3.5) * LSB + offset_v[k];
                therm[k] <= y > 0.0;
            end
            u <= input_now;
            conversion <= conversion + 1;
        end

    // phase 2: both integrators, int2 on the x1 it sampled in phase 1
    always @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            x1 <= 0.0;
            x2 <= 0.0;
        end else begin
            real x1_final, x2_final;
            x1_final = leak1 * x1 + gain1 * (u - dac_output(sel));
            x2_final = leak2 * x2 + gain2 * x1;
            x1 <= x1_final - settle1_residue * (x1_final - x1);
            x2 <= x2_final - settle2_residue * (x2_final - x2);
        end

endmodule
