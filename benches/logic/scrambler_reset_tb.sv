// Reset test: no output bit may be unknown once reset is asserted
`timescale 1ns/1ps
module scrambler_reset_tb;
    logic       clk = 1'b0;
    logic       rst_n;
    logic [7:0] therm = 8'h0F;
    logic [7:0] sel;
    integer     unknown = 0;
    integer     checks = 0;

    scrambler dut (.clk(clk), .rst_n(rst_n), .therm(therm), .sel(sel));

    always #25 clk = ~clk;

    // rst_n starts unknown, as at power-up, then is asserted
    initial begin
        #3 rst_n = 1'b0;
        #100 rst_n = 1'b1;
    end

    initial begin
        #4;
        repeat (400) begin
            #1.25;
            if ($isunknown(sel)) unknown++;
            checks++;
        end
        // a full code, held by the next falling edge
        @(posedge clk) #21 therm = 8'hFF;
        @(negedge clk) #1 if ($isunknown(sel)) unknown++;
        $display("reset_checks = %0d", checks + 1);
        $display("unknown = %0d", unknown);
        $finish;
    end

    // a new thermometer code 5 ns before each falling clock edge, as from the quantizer
    integer level = 4;
    always @(posedge clk) begin
        #20;
        level = (level + 3) % 9;
        therm = 8'((9'h1 << level) - 1);
    end
endmodule
