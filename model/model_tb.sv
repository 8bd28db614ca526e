// Top of the model runs: the loop model, the scrambler and the calibration logic
`timescale 1ns / 1ps

module model_tb #(
    parameter int BLOCK_LOG2 = 22
);

    logic              clk = 1'b0;
    logic              logic_clk = 1'b1;
    logic              rst_n = 1'b0;
    logic [7:0]        therm;
    logic [7:0]        sel;
    logic [3:0]        code;
    logic signed [15:0] dout;
    logic [2:0]        est_index = 3'd0;
    logic signed [15:0] est_value;
    logic              est_update;
    logic              est_skip;

    firsigma_model loop (.clk(clk), .rst_n(rst_n), .sel(sel), .therm(therm));

    dac_cal #(.BLOCK_LOG2(BLOCK_LOG2)) calibration (
        .clk(logic_clk), .rst_n(rst_n), .therm(therm), .sel(sel), .code(code), .dout(dout),
        .est_index(est_index), .est_value(est_value), .est_update(est_update), .est_skip(est_skip));

    // The model strobes on its rising edge and runs phase 2 on its falling edge. The logic
    // clock lags it by a quarter period, inverted, so the scrambler holds each decision
    // before phase 2 and dac_cal's rising edge comes after it.
    always #25 clk = ~clk;

    initial begin
        #12.5;
        forever #25 logic_clk = ~logic_clk;
    end

    longint clocks, record_from, clock;
    int     record, estimates;
    string  record_path, estimates_path;

    initial begin
        if (!$value$plusargs("clocks=%d", clocks))
            clocks = 4096;
        if (!$value$plusargs("record_from=%d", record_from))
            record_from = 0;
        record = 0;
        if ($value$plusargs("record=%s", record_path)) begin
            record = $fopen(record_path, "w");
            if (record == 0) begin
                $display("error: cannot open %s", record_path);
                $finish;
            end
        end

        estimates = 0;
        if ($value$plusargs("estimates=%s", estimates_path)) begin
            estimates = $fopen(estimates_path, "w");
            if (estimates == 0) begin
                $display("error: cannot open %s", estimates_path);
                $finish;
            end
        end

        // reset over three clocks, released after a falling edge
        repeat (3) @(negedge clk);
        #5 rst_n = 1'b1;

        for (clock = 0; clock < clocks; clock++) begin
            @(posedge logic_clk);
            #1;
            if (record != 0 && clock >= record_from)
                $fwrite(record, "%0d %0d %0d\n", clock, code, dout);
            if (estimates != 0 && (est_update || est_skip)) begin
                $fwrite(estimates, "%0d %0d %0d", clock, est_update, est_skip);
                for (int i = 0; i < 8; i++) begin
                    est_index = 3'(i);
                    #1 $fwrite(estimates, " %0d", est_value);
                end
                $fwrite(estimates, "\n");
            end
        end
        if (record != 0)
            $fclose(record);
        if (estimates != 0)
            $fclose(estimates);
        $display("clocks_run = %0d", clocks);
        $finish;
    end

endmodule
