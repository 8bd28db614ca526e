// Calibration around the loop model: a known-answer block, a block parked at +FS, then a record
`timescale 1ns/1ps
module dac_cal_model_tb;
    parameter int BLOCK_LOG2 = 16;

    logic               clk = 1'b0;
    logic               logic_clk = 1'b1;
    logic               rst_n;
    logic [7:0]         therm;
    logic [7:0]         sel;
    logic [3:0]         code;
    logic signed [15:0] dout;
    logic [2:0]         est_index = '0;
    logic signed [15:0] est_value;
    logic               est_update, est_skip;

    firsigma_model loop (.clk(clk), .rst_n(rst_n), .sel(sel), .therm(therm));

    dac_cal #(.BLOCK_LOG2(BLOCK_LOG2)) dut (
        .clk(logic_clk), .rst_n(rst_n), .therm(therm), .sel(sel), .code(code), .dout(dout),
        .est_index(est_index), .est_value(est_value), .est_update(est_update), .est_skip(est_skip)
    );

    // model clock: strobe on the rise, phase 2 on the fall; the logic clock a quarter period
    // behind it, inverted, as in model_tb
    always #25 clk = ~clk;

    initial begin
        #12.5;
        forever #25 logic_clk = ~logic_clk;
    end

    integer record;
    string  record_path;
    real    amplitude_fs;
    integer settle_clocks, record_clocks;
    longint clock = 0;
    logic [7:0] therm_sampled, sel_sampled;

    // sel may change only at a falling edge of the logic clock, once, to the count held there
    realtime    last_fall = -1.0, last_change = -1.0;
    logic [7:0] therm_at_fall;
    integer     select_changes = 0, select_errors = 0;

    function automatic integer ones(input logic [7:0] word);
        ones = 0;
        for (int i = 0; i < 8; i++) ones += word[i];
    endfunction

    always @(negedge logic_clk) begin
        last_fall = $realtime;
        therm_at_fall = therm;
        select_changes = 0;
        #1 if (rst_n === 1'b1 && ones(sel) != ones(therm_at_fall)) select_errors++;
    end

    always @(sel)
        if (rst_n === 1'b1 && $realtime != last_change) begin
            last_change = $realtime;
            select_changes++;
            if ($realtime != last_fall || select_changes > 1) select_errors++;
        end

    task automatic write_estimates;
        for (int i = 0; i < 8; i++) begin
            est_index = 3'(i);
            #0.1 $fwrite(record, "E %0d %0d\n", i, est_value);
        end
    endtask

    // one line a clock: the conversion sampled at this edge and the outputs it gave
    always @(posedge logic_clk) begin
        therm_sampled = therm;
        sel_sampled = sel;
        #1;
        if (record != 0 && rst_n === 1'b1) begin
            $fwrite(record, "%h %h %0d %0d %0d %0d\n", therm_sampled, sel_sampled, code, dout, est_update, est_skip);
            if (est_update || est_skip) write_estimates();
        end
        clock++;
    end

    initial begin
        record = 0;
        if (!$value$plusargs("record=%s", record_path) || !$value$plusargs("settle_clocks=%d", settle_clocks)
            || !$value$plusargs("record_clocks=%d", record_clocks)) begin
            $display("error: +record=, +settle_clocks= and +record_clocks= are needed");
            $finish_and_return(2);
        end
        record = $fopen(record_path, "w");
        if (record == 0) begin
            $display("error: cannot open %s", record_path);
            $finish_and_return(2);
        end

        #1 rst_n = 1'b0;
        #150 rst_n = 1'b1;
        amplitude_fs = loop.amplitude_fs;

        // Block one ends at the 2^BLOCK_LOG2-th edge after reset. The input parks at +FS
        // there, inside the solve, so that block two holds no transition. The model's input
        // changes just after its own strobe.
        repeat (1 << BLOCK_LOG2) @(posedge logic_clk);
        @(posedge clk) #2;
        loop.vin_fs = 1.0;
        loop.amplitude_fs = 0.0;
        do @(posedge logic_clk); while (!est_update);

        // the sine again once block two is over, then the record
        do @(posedge logic_clk); while (!(est_update || est_skip));
        @(posedge clk) #2;
        loop.vin_fs = 0.0;
        loop.amplitude_fs = amplitude_fs;
        repeat (settle_clocks) @(posedge logic_clk);
        #2 $fwrite(record, "# record\n");
        repeat (record_clocks) @(posedge logic_clk);
        #2;
        $fclose(record);
        record = 0;
        $display("clocks = %0d", clock);
        $display("select_errors = %0d", select_errors);
        $finish;
    end
endmodule
