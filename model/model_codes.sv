// every code through the sequencer and the model; prints "vout CODE VOLTS", then "codes = N"
`timescale 1ns / 1ps

`ifndef FIT_PARAMETERS
`define FIT_PARAMETERS
`endif

module model_codes;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        load = 1'b0;
    logic [9:0]  code = '0;
    logic [30:0] ctl;
    logic        busy;
    real         vref = 2.0;
    real         vout;
    int          count = 0;

    maecid_seq sequencer (.*);
    maecid_model #(`FIT_PARAMETERS) model (.ctl, .vref, .vout);

    always #50 clk = ~clk;

    // a load waits for the frame that holds its code; 200 clocks is over two frames and a null
    task automatic convert(input logic [9:0] value);
        int clocks;
        @(negedge clk);
        code = value;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        clocks = 0;
        while (busy !== 1'b0 && clocks < 200) begin
            @(negedge clk);
            clocks++;
        end
        if (busy !== 1'b0) $fatal(1, "code %0d still busy after %0d clocks", value, clocks);
        repeat (2) @(negedge clk);
        if (vout != vout || vout > 10.0 || vout < -10.0) $fatal(1, "code %0d: vout is %g", value, vout);
        $display("vout %0d %.9f", value, vout);
        count++;
    endtask

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        for (int value = 0; value < 1024; value++) convert(10'(value));
        $display("codes = %0d", count);
        $finish;
    end
endmodule
