// Self-checking scrambler testbench: reference vectors, ones count, select timing, equal use
`timescale 1ns/1ps
module scrambler_tb;
    logic       clk = 1'b1;
    logic       rst_n;          // unknown until the first vector asserts reset
    logic [7:0] therm = 8'h00;
    logic [7:0] sel;

    scrambler dut (.clk(clk), .rst_n(rst_n), .therm(therm), .sel(sel));

    integer vectors, status, cycle, failures, mismatches, count_errors, timing_errors, uses_errors;
    integer vec_rst, vec_therm, vec_sel;
    integer uses [0:7];
    integer total_ones;
    string  path;

    function automatic integer ones(input logic [7:0] word);
        ones = 0;
        for (int i = 0; i < 8; i++) ones += word[i];
    endfunction

    // sel may change only at a falling clock edge, and at most once a clock
    realtime    last_fall = -1.0, last_change = -1.0;
    logic [7:0] therm_at_fall = 8'h0F;
    integer     changes = 0;

    always @(negedge clk) begin
        last_fall = $realtime;
        therm_at_fall = rst_n === 1'b1 ? therm : 8'h0F;
        changes = 0;
    end

    always @(sel)
        if (rst_n === 1'b1 && $realtime != last_change) begin
            last_change = $realtime;
            changes++;
            if ($realtime != last_fall || changes > 1) begin
                if (timing_errors < 10)
                    $display("sel changed at %0t ns, last falling edge at %0t ns", $realtime, last_fall);
                timing_errors++;
            end
        end

    initial begin
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("error: no +vectors= file");
            $finish_and_return(2);
        end
        vectors = $fopen(path, "r");
        if (vectors == 0) begin
            $display("error: cannot open %s", path);
            $finish_and_return(2);
        end

        mismatches = 0; count_errors = 0; timing_errors = 0; uses_errors = 0; cycle = 0; total_ones = 0;
        for (int i = 0; i < 8; i++) uses[i] = 0;

        // One vector a clock: the decision, the falling edge 5 ns later, the check 15 ns
        // after that and the rising edge at 30 ns. The thermometer code changes at the start
        // of each clock, so a sel that followed it directly would move before the edge.
        while (!$feof(vectors)) begin
            status = $fscanf(vectors, "%d %h %h\n", vec_rst, vec_therm, vec_sel);
            if (status != 3) begin
                $display("error: unreadable vector after cycle %0d", cycle);
                $finish_and_return(2);
            end
            rst_n = vec_rst[0];
            therm = vec_therm[7:0];
            #5 clk = 1'b0;
            #15;
            if (sel !== vec_sel[7:0]) begin
                if (mismatches < 10)
                    $display("mismatch cycle %0d: therm %h sel %h expected %h", cycle, therm, sel, vec_sel[7:0]);
                mismatches++;
            end
            if (ones(sel) != ones(therm_at_fall)) count_errors++;
            if (rst_n) begin
                for (int i = 0; i < 8; i++) uses[i] += sel[i];
                total_ones += ones(therm_at_fall);
            end
            #10 clk = 1'b1;
            #20;
            cycle++;
        end

        // every element within 2 % of an equal share
        for (int i = 0; i < 8; i++) begin
            $display("element %0d selected %0d times", i, uses[i]);
            if (8 * uses[i] > total_ones * 102 / 100 || 8 * uses[i] < total_ones * 98 / 100)
                uses_errors++;
        end

        failures = mismatches + count_errors + timing_errors + uses_errors;
        $display("cycles = %0d", cycle);
        $display("mismatches = %0d", mismatches);
        $display("count_errors = %0d", count_errors);
        $display("timing_errors = %0d", timing_errors);
        $display("uses_errors = %0d", uses_errors);
        $display("tb_failures = %0d", failures);
        $finish;
    end
endmodule
