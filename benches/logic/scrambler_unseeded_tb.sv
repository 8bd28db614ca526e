// Start that no reset edge reaches: every flop at zero, as in the Verilator model behind
// d_cosim, and RST_N low from power-up and released with no clock fall while it was low.
// Each clock's sel is checked against the reference's vector, and the distinct select words
// are counted at the fixed mid-scale code; a scrambler left at zero gives one word.
`timescale 1ns/1ps
module scrambler_unseeded_tb;
    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic [7:0] therm = 8'h0F;
    logic [7:0] sel;

    scrambler dut (.clk(clk), .rst_n(rst_n), .therm(therm), .sel(sel));

    integer vectors, status, cycle, mismatches, words;
    integer vec_therm, vec_sel;
    bit     seen [0:255];
    string  path;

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
        cycle = 0; mismatches = 0; words = 0;
        for (int i = 0; i < 256; i++) seen[i] = 1'b0;

        #1 dut.lfsr = '0;
        dut.therm_held = '0;
        #29 rst_n = 1'b1;

        // the falling edge 5 ns into each clock, the check 15 ns after it
        while (!$feof(vectors)) begin
            status = $fscanf(vectors, "%h %h\n", vec_therm, vec_sel);
            if (status != 2) begin
                $display("error: unreadable vector after cycle %0d", cycle);
                $finish_and_return(2);
            end
            therm = vec_therm[7:0];
            #5 clk = 1'b0;
            #15;
            if (sel !== vec_sel[7:0]) begin
                if (mismatches < 10)
                    $display("mismatch cycle %0d: therm %h sel %h expected %h", cycle, therm, sel, vec_sel[7:0]);
                mismatches++;
            end
            if (!$isunknown(sel) && !seen[sel]) begin
                seen[sel] = 1'b1;
                words++;
            end
            #10 clk = 1'b1;
            #20;
            cycle++;
        end
        $display("cycles = %0d", cycle);
        $display("mismatches = %0d", mismatches);
        $display("words = %0d", words);
        $finish;
    end
endmodule
