// Background calibration of the feedback DAC's unit-element errors, after Wang's
// dissertation, chapter 4. Each clock the element selection goes through an 8-point
// Walsh-Hadamard transform, ETF and the high-pass 1 - z^-1, and every Walsh component is
// correlated with the high-passed code and summed in energy. Because the butterfly's
// cross-correlation depends only on the XOR of two element indices, these sums are the
// transformed XOR-class sums and the solve after each block of 2^BLOCK_LOG2 clocks is
// seven divisions and an inverse transform. DOUT adds ETF of each conversion's estimated
// error back to its code.
`timescale 1ns / 1ps

module dac_cal #(
    parameter int          BLOCK_LOG2 = 22,
    parameter logic [30:0] LFSR_SEED  = 31'h2A5F_0C3B
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [7:0]         therm,
    output logic [7:0]         sel,
    output logic [3:0]         code,
    output logic signed [15:0] dout,

    // estimate read port
    input  logic [2:0]         est_index,
    output logic signed [15:0] est_value,    // 2^-16 of an element
    output logic               est_update,   // one clock, new estimates
    output logic               est_skip      // one clock, block skipped and estimates kept
);

    // word widths
    localparam int XW = BLOCK_LOG2 + 9;    // |dv * hpf| <= 8 * 24 = 192 < 2^8 a clock, signed
    localparam int YW = BLOCK_LOG2 + 10;   // hpf^2 <= 576 < 2^10 a clock
    localparam int TW = YW + 3;            // seven energy sums
    localparam int QW = 17;                // |quotient| * 2^16, 2^16 when saturated
    localparam int AW = 20;                // seven quotients, 7 * 2^16 < 2^19, signed
    localparam int EW = 13;                // estimate in 2^-16 of an element, +-2621 fits
    localparam int SW = 18;                // sum of est * (8 b - c), 32 * 4095 < 2^17, signed
    localparam int CW = SW + 2;            // 2 S(k-1) - S(k-2)

    localparam logic signed [AW-1:0] LIMIT = AW'(2621);  // 4 % of an element
    // A DC input beyond about 0.79 FS overloads the quantizer, so the loop no longer answers an
    // element error through ETF and the block's estimates shrink toward zero. Its r(0) falls
    // below 1.25 K there (3.4 K at mid-scale, 1.66 K for a full-scale sine), and such a block
    // keeps the old estimates.
    localparam logic [TW-1:0] MIN_ENERGY = TW'(80) << BLOCK_LOG2;

    scrambler #(.LFSR_SEED(LFSR_SEED)) scrambler (
        .clk  (clk),
        .rst_n(rst_n),
        .therm(therm),
        .sel  (sel)
    );

    function automatic logic [3:0] ones(input logic [7:0] word);
        logic [3:0] count;
        count = '0;
        for (int i = 0; i < 8; i++) count += {3'b0, word[i]};
        return count;
    endfunction

    function automatic logic parity(input logic [2:0] w, input logic [2:0] i);
        return ^(w & i);
    endfunction

    // input registers
    // code, sel_held: the conversion sampled at the last rising edge, whose sel the scrambler
    // registered at the falling edge before it; code_prev: the one before
    logic [3:0] code_prev;
    logic [7:0] sel_held;
    logic [3:0] code_now;

    assign code_now = ones(therm);

    // Walsh-Hadamard transform of the selection
    // Decorrelation (8 b_i - c) only changes component 0, which is dropped, so the
    // selection bits go into the transform as they are.
    logic signed [3:0] walsh [1:7];        // |.| <= 4 once component 0 is gone

    always_comb begin : walsh_transform
        logic signed [4:0] point [0:7];    // component 0 reaches 8
        for (int i = 0; i < 8; i++) point[i] = {4'b0, sel_held[i]};
        for (int stage = 0; stage < 3; stage++)
            for (int i = 0; i < 8; i++)
                if ((i & (1 << stage)) == 0) begin
                    logic signed [4:0] low;
                    low = point[i];
                    point[i] = low + point[i + (1 << stage)];
                    point[i + (1 << stage)] = low - point[i + (1 << stage)];
                end
        for (int w = 1; w < 8; w++) walsh[w] = 4'(point[w]);
    end

    // block accumulators
    // They hold while the solver reads them, about 190 clocks, and then start the next
    // block empty, so a block is 2^BLOCK_LOG2 clocks of products followed by its solve.
    logic [BLOCK_LOG2-1:0] clock_count;
    logic                  accumulating;
    logic                  block_end;
    logic                  block_clear;
    logic signed [XW-1:0]  corr_sum [1:7];
    logic [YW-1:0]         energy_sum [1:7];

    logic [3:0]            dv_magnitude;       // |v(k) - v(k-1)| <= 8
    logic                  dv_negative;

    assign dv_negative  = code < code_prev;
    assign dv_magnitude = dv_negative ? code_prev - code : code - code_prev;

    // ETF, high-pass, products and sums of each Walsh component
    for (genvar w = 1; w < 8; w++) begin : g_component
        logic signed [3:0] walsh_1;        // one clock back
        logic signed [3:0] walsh_2;        // two clocks back
        logic signed [4:0] etf_prev;       // |2 * 4 + 4| <= 12
        logic signed [4:0] etf;
        logic signed [5:0] hpf;            // |.| <= 24
        logic [4:0]        hpf_magnitude;
        logic [7:0]        corr_magnitude;
        logic signed [8:0] corr_term;
        logic [9:0]        energy_term;

        // products in sign and magnitude, which halves the multipliers
        assign etf            = 5'(2 * walsh_1) - 5'(walsh_2);
        assign hpf            = 6'(etf) - 6'(etf_prev);
        assign hpf_magnitude  = 5'(hpf[5] ? -hpf : hpf);
        assign corr_magnitude = 8'(dv_magnitude) * 8'(hpf_magnitude);
        assign corr_term      = (dv_negative ^ hpf[5]) ? -9'(corr_magnitude) : 9'(corr_magnitude);
        assign energy_term    = 10'(hpf_magnitude) * 10'(hpf_magnitude);

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) begin
                walsh_1       <= '0;
                walsh_2       <= '0;
                etf_prev      <= '0;
                corr_sum[w]   <= '0;
                energy_sum[w] <= '0;
            end else begin
                walsh_1  <= walsh[w];
                walsh_2  <= walsh_1;
                etf_prev <= etf;
                if (accumulating) begin
                    corr_sum[w]   <= corr_sum[w] + XW'(corr_term);
                    energy_sum[w] <= energy_sum[w] + YW'(energy_term);
                end else if (block_clear) begin
                    corr_sum[w]   <= '0;
                    energy_sum[w] <= '0;
                end
            end
    end

    // solver
    typedef enum logic [2:0] {IDLE, TOTAL, CHECK, LOAD, DIVIDE, ACCUMULATE, COMMIT} state_t;
    state_t                 state;
    logic [2:0]             component;       // Walsh index under division, or summed in TOTAL
    logic [2:0]             element;         // element at the head of the ring of sums
    logic [TW-1:0]          energy_total;
    logic [YW-1:0]          remainder;
    logic [QW-1:0]          quotient;
    logic [4:0]             steps_left;      // QW division steps
    logic                   negative;
    logic signed [AW-1:0]   error_sum [0:7];
    logic signed [EW-1:0]   estimate [0:7];

    logic signed [XW-1:0]   corr_read;
    logic [YW-1:0]          energy_read;
    logic [YW:0]            remainder_doubled;
    logic [XW-1:0]          magnitude;
    logic [QW-1:0]          rounded;
    logic signed [AW-1:0]   step_value;
    logic signed [AW-1:0]   head_next;
    logic                   est_update_next;
    logic                   est_skip_next;

    assign accumulating = state == IDLE;
    assign block_end    = accumulating && &clock_count;
    assign block_clear  = est_update_next || est_skip_next;

    always_comb begin
        corr_read   = corr_sum[1];
        energy_read = energy_sum[1];
        for (int w = 2; w < 8; w++)
            if (component == 3'(w)) begin
                corr_read   = corr_sum[w];
                energy_read = energy_sum[w];
            end
    end

    assign remainder_doubled = {remainder, 1'b0};
    assign magnitude = corr_read[XW-1] ? XW'(-corr_read) : corr_read;
    assign rounded = QW'((18'(quotient) + 18'd1) >> 1);

    // The DAC error reaches v through -ETF, so a positive correlation is a negative error.
    assign step_value = negative ? AW'(rounded) : -AW'(rounded);
    assign head_next = parity(component, element) ? error_sum[0] - step_value : error_sum[0] + step_value;

    function automatic logic signed [EW-1:0] clamp(input logic signed [AW-1:0] value);
        if (value > LIMIT) return EW'(LIMIT);
        if (value < -LIMIT) return EW'(-LIMIT);
        return EW'(value);
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code_prev   <= 4'd4;
            sel_held    <= '0;
            clock_count <= '0;
        end else begin
            code_prev <= code;
            sel_held  <= sel;
            if (accumulating) clock_count <= clock_count + 1'b1;
        end

    assign est_update_next = state == COMMIT;
    assign est_skip_next   = state == CHECK && energy_total < MIN_ENERGY;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            component    <= '0;
            element      <= '0;
            energy_total <= '0;
            remainder    <= '0;
            quotient     <= '0;
            steps_left   <= '0;
            negative     <= 1'b0;
            est_update   <= 1'b0;
            est_skip     <= 1'b0;
            for (int i = 0; i < 8; i++) begin
                error_sum[i] <= '0;
                estimate[i]  <= '0;
            end
        end else begin
            est_update <= est_update_next;
            est_skip   <= est_skip_next;
            case (state)
                IDLE:
                    if (block_end) begin
                        state        <= TOTAL;
                        component    <= 3'd1;
                        energy_total <= '0;
                    end

                // r(0) is this total / 64, so r(0) < 1.25 K becomes total < 80 K
                TOTAL: begin
                    energy_total <= energy_total + TW'(energy_read);
                    component    <= component + 3'd1;
                    if (component == 3'd7) state <= CHECK;
                end

                CHECK: begin
                    component <= 3'd1;
                    element   <= '0;
                    for (int i = 0; i < 8; i++) error_sum[i] <= '0;
                    if (est_skip_next) state <= IDLE;
                    else state <= LOAD;
                end

                // quotient = round(2^16 |corr| / energy), saturated at 1
                LOAD: begin
                    negative   <= corr_read[XW-1];
                    remainder  <= YW'(magnitude);
                    quotient   <= '0;
                    steps_left <= 5'(QW);
                    if (magnitude == '0) state <= ACCUMULATE;
                    else if ((YW + 1)'(magnitude) >= {1'b0, energy_read}) begin
                        quotient <= '1;
                        state    <= ACCUMULATE;
                    end else
                        state <= DIVIDE;
                end

                DIVIDE: begin
                    if (remainder_doubled >= {1'b0, energy_read}) begin
                        remainder <= YW'(remainder_doubled - {1'b0, energy_read});
                        quotient  <= {quotient[QW-2:0], 1'b1};
                    end else begin
                        remainder <= YW'(remainder_doubled);
                        quotient  <= {quotient[QW-2:0], 1'b0};
                    end
                    steps_left <= steps_left - 5'd1;
                    if (steps_left == 5'd1) state <= ACCUMULATE;
                end

                // inverse transform: the ring of element sums turns once a component,
                // and the last component clamps each sum
                ACCUMULATE: begin
                    for (int i = 0; i < 7; i++) error_sum[i] <= error_sum[i + 1];
                    error_sum[7] <= component == 3'd7 ? AW'(clamp(head_next)) : head_next;
                    element <= element + 3'd1;
                    if (element == 3'd7) begin
                        component <= component + 3'd1;
                        if (component == 3'd7) state <= COMMIT;
                        else state <= LOAD;
                    end
                end

                COMMIT: begin
                    for (int i = 0; i < 8; i++) estimate[i] <= EW'(error_sum[i]);
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end

    // correction
    // S(k) = sum_i est_i (8 b_i - c), in 2^-19 of a code step
    logic signed [EW+2:0] selected_sum;      // eight estimates
    logic signed [EW+2:0] estimate_total;
    logic signed [SW-1:0] error_now;
    logic signed [SW-1:0] error_prev;
    logic signed [CW-1:0] correction_full;
    logic signed [12:0]   correction;        // 2^-12 of a code step, |.| <= 3 * 2^17 / 2^7

    always_comb begin
        selected_sum   = '0;
        estimate_total = '0;
        for (int i = 0; i < 8; i++) begin
            estimate_total += (EW + 3)'(estimate[i]);
            if (sel_held[i]) selected_sum += (EW + 3)'(estimate[i]);
        end
        // either product can wrap in SW bits, their difference cannot
        error_now = SW'(8 * SW'(selected_sum)) - SW'(SW'(signed'({1'b0, code})) * SW'(estimate_total));
        correction_full = CW'(2 * CW'(error_now)) - CW'(error_prev);
        correction = 13'((correction_full + CW'(64)) >>> 7);
    end

    // CODE and DOUT are registered at the rising edge that follows the conversion's decision,
    // half a clock after the scrambler holds the same code. The correction needs only the two
    // conversions before, so DOUT adds no latency to CODE.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code       <= 4'd4;
            dout       <= '0;
            error_prev <= '0;
        end else begin
            code       <= code_now;
            dout       <= {code_now - 4'd4, 12'b0} + 16'(correction);
            error_prev <= error_now;
        end

    assign est_value = 16'(estimate[est_index]);

endmodule
