// Calibration reset test: no output bit may be unknown once reset is asserted
`timescale 1ns/1ps
module dac_cal_reset_tb;
    localparam int BLOCK_LOG2 = 8;

    logic               clk = 1'b0;
    logic               rst_n;
    logic [7:0]         therm = 8'h0F;
    logic [7:0]         sel;
    logic [3:0]         code;
    logic signed [15:0] dout;
    logic [2:0]         est_index = '0;
    logic signed [15:0] est_value;
    logic               est_update, est_skip;
    integer             unknown = 0;
    integer             checks = 0;
    integer             updates = 0;

    dac_cal #(.BLOCK_LOG2(BLOCK_LOG2)) dut (
        .clk(clk), .rst_n(rst_n), .therm(therm), .sel(sel), .code(code), .dout(dout),
        .est_index(est_index), .est_value(est_value), .est_update(est_update), .est_skip(est_skip)
    );

    always #25 clk = ~clk;

    // rst_n starts unknown, as at power-up, then is asserted
    initial begin
        #3 rst_n = 1'b0;
        #100 rst_n = 1'b1;
    end

    // Long enough for several blocks and their solves, so that estimates have been
    // written from the datapath by the end.
    initial begin
        #4;
        repeat (80000) begin
            #1.25;
            // one call a port: Icarus 13 reports a wide concatenation of known bits as unknown
            if ($isunknown(sel) || $isunknown(code) || $isunknown(dout) || $isunknown(est_value)
                || $isunknown(est_update) || $isunknown(est_skip))
                unknown++;
            checks++;
            est_index = est_index + 3'd1;
        end
        $display("reset_checks = %0d", checks);
        $display("estimate_updates = %0d", updates);
        $display("unknown = %0d", unknown);
        $finish;
    end

    always @(posedge clk) if (est_update) updates++;

    // a new thermometer code 5 ns before each falling clock edge, stepping through every level
    integer level = 4;
    always @(posedge clk) begin
        #20;
        level = (level + 5) % 9;
        therm = 8'((9'h1 << level) - 1);
    end
endmodule
